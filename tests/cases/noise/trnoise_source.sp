* Negative case of scripts/noise/bench_test.py: a noise source of the old kind inserted into an
* instrumented deck; the deck audit must refuse it.
Inz_extra 0 vp dc 0 trnoise(1u 10p 0 0)
