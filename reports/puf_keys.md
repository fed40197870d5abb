# Cost of a 128-bit key from each PUF cell (issue 19 part 5)

**Withdrawn:** every figure of this report is withdrawn until the stability grid issue (issue 25) re-measures reports/stability.json on the device-noise model.  The BER and ones-ratio behind them come from reports/stability.json, which was made with the earlier fixed-g_n trnoise injection (a current source of one assumed conductance on each decision node, unseeded), gone from every bench since.

Made by `make puf-keys` (scripts/keys/puf_keys.py); machine-readable: reports/puf_keys.json.  Inputs: reports/stability.json, macro/mc_report.md, lef/acmira.lef, macro/acmira__arbpuf64.lef, cells/<cell>/figures.tsv.

## Method

- Key generator: code-offset fuzzy extractor (Dodis et al., SIAM J. Comput. 2008; for PUFs Boesch et al., CHES 2008): helper data = raw response XOR a codeword of repetition-r (inner) concatenated with BCH(n, k, t) (outer, narrow-sense primitive, k computed from the cyclotomic cosets), B BCH blocks; the key is a hash of the corrected response to 128 bits.
- Error rate p_e: the upper end of the 95 % Clopper-Pearson interval of the worst grid point's BER (against the enrolment reference, tt 25 C 1.80 V); key failure = 1 - (1 - P(more than t of n repetition outputs wrong))^B, required < 1e-06.
- Bias p1: the likelier value's probability at the far end of the 95 % interval of the ones-ratio.
- Entropy left: B (n h_rep - (n - k)), h_rep the exact average min-entropy of a repetition block's secret bit given its helper bits for bias p1 (Maes et al., CHES 2015 analyse the same leakage), n - k the outer code-offset's syndrome leakage; B is the smallest count with >= 128 bits left.
- Search: r = 1, 3, ..., 63; n = 15 ... 1023; every t; the fewest raw bits wins.  Helper data = raw bits.
- Not used / not included: unstable-bit masking at enrolment (stability.json holds no per-bit flip record; it needs the 100-evaluation record of issue 19 part 3), shortened codes, soft decisions; the decoder, hash and helper storage in area and energy.
- Energy per key = raw bits x the cell's whole-cycle energy per bit (figures.tsv energy_cycle_per_bit: header, discharge, drivers, leakage over the readout cycle; energy_per_bit where a cell has no whole-cycle figure), one reconstruction; enrolment not counted.  The arbiter macro: macro/mc_report.md's evaluation energy, without its 64 challenge drivers.
- The BER at each point comes from one noisy evaluation of 32 instances (stability.json `evals`); the 95 % intervals carry that.

## Results

| cell | worst point | BER incl. invalid readouts (95 % CI, bits) | ones-ratio (95 % CI, bits) | p_e, p1 used | code | raw bits = helper bits | entropy left | key failure | area per key | energy per key |
|---|---|---|---|---|---|---|---|---|---|---|
| srampuf_1 | ff_125C_1.98V | 0.0645 (0.0502-0.0813, 1024) | 0.5703 (0.5393-0.6009, 1024) | 0.0813, 0.6009 | rep 5 + BCH(511,394,t=13) x 1 | 2555 | 162.9 bit | 2.53e-07 | 44923 um^2 | 107.28 pJ |
| cspuf_1 | ss_m40C_1.62V | 0.0146 (0.0082-0.0240, 1024) | 0.4893 (0.4582-0.5204, 1024) | 0.0240, 0.5418 | rep 1 + BCH(255,115,t=21) x 2 | 510 | 171.0 bit | 6.79e-07 | 12228 um^2 | 24.58 pJ |
| arbpuf64 | ss_m40C_1.62V | 0.0859 (0.0437-0.1486, 128) | 0.5059 (0.4840-0.5277, 2048) | 0.1486, 0.5277 | rep 9 + BCH(255,179,t=10) x 1 | 2295 | 132.1 bit | 2.01e-07 | 2455 um^2 | 9260.61 pJ |
| ropuf_1 | ss_m40C_1.62V | 0.0391 (0.0189-0.0707, 256) | 0.5547 (0.4915-0.6166, 256) | 0.0707, 0.6166 | rep 5 + BCH(511,412,t=11) x 1 | 2555 | 152.7 bit | 1.37e-07 | 204196 um^2 | 3763.64 pJ |

## Per cell

### srampuf_1

- BER from reports/stability.json: worst of the 4 evaluated of 16 planned grid points (the key design holds only for the points evaluated; the rest of the grid is unmeasured).
- Worst point ff_125C_1.98V, 66 of 1024 bits flipped and 0 invalid readouts, counted as errors: 0.0645 (95 % CI 0.0502-0.0813).
- Bias from reports/stability.json reference bits (tt 25 C 1.80 V, noise-free): 0.5703 ones over 1024 bits (95 % CI 0.5393-0.6009).
- Area: one acmira__srampuf_1 (5.28 x 3.33 um) a bit; switched-supply header not included. Energy: cells/acmira__srampuf_1/figures.tsv energy_cycle_per_bit: whole readout cycle (5 ns: EN high 3, low 2) per bit, bank of 32 on acmira__hdrtg_1: header, discharge, EN and CLR drivers (acmira__inv_1/_2), leakage over the cycle, hs inv_1 input on Y (fresh.py, tt_mm 25 C).
- Code: repetition 5 (block error 4.74e-03, h_rep 0.5478 bit) + BCH(511, 394, t = 13) x 1 (block failure 2.53e-07); key failure 2.53e-07; raw bits 2555, helper data 2555 bits; entropy left after the helper-data leakage 162.9 bits (>= 128).
- Per 128-bit key: 2555 raw bits, 44923 um^2, 107.28 pJ per reconstruction.

### cspuf_1

- BER from reports/stability.json: worst of the 4 evaluated of 16 planned grid points (the key design holds only for the points evaluated; the rest of the grid is unmeasured).
- Worst point ss_m40C_1.62V, 14 of 1024 bits flipped and 1 invalid readouts, counted as errors: 0.0146 (95 % CI 0.0082-0.0240).
- Bias from reports/stability.json reference bits (tt 25 C 1.80 V, noise-free): 0.4893 ones over 1024 bits (95 % CI 0.4582-0.5204).
- Area: one acmira__cspuf_1 (7.2 x 3.33 um) a bit; switched-supply header not included. Energy: cells/acmira__cspuf_1/figures.tsv energy_cycle_per_bit: whole cycle (24 ns: EN low 4 ns, high 20 ns; bank of 32, bias branch share), drivers acmira__inv_1/_2 (extracted) included, leakage over the cycle, hs inv_1 input on each output (cycle_energy.py, tt_mm seed 1 25 C).
- Code: repetition 1 (block error 2.40e-02, h_rep 0.8842 bit) + BCH(255, 115, t = 21) x 2 (block failure 3.39e-07); key failure 6.79e-07; raw bits 510, helper data 510 bits; entropy left after the helper-data leakage 171.0 bits (>= 128).
- Per 128-bit key: 510 raw bits, 12228 um^2, 24.58 pJ per reconstruction.

### arbpuf64

- BER from reports/stability.json 'arbiter': the 16-stage arbsw_2 chain + arblatch_1 bench (the macro's 64-stage chain has no stability run yet), first 4 challenges x 32 instances: worst of the 4 evaluated of 16 planned grid points (the key design holds only for the points evaluated; the rest of the grid is unmeasured).
- Worst point ss_m40C_1.62V, 9 of 128 bits flipped and 2 invalid readouts, counted as errors: 0.0859 (95 % CI 0.0437-0.1486).
- Bias from macro/mc_report.md responses (32 instances x 64 challenges, calibrated model): 0.5059 ones over 2048 bits (95 % CI 0.4840-0.5277).
- Area: one macro (61.44 x 39.96 um) for any number of challenges. Energy: macro/mc_report.md: one evaluation with the headers on; plus one EN on/off cycle per key readout; the 64 challenge-bit drivers are not included (the macro has no whole-cycle figure yet).
- Code: repetition 9 (block error 5.39e-03, h_rep 0.8161 bit) + BCH(255, 179, t = 10) x 1 (block failure 2.01e-07); key failure 2.01e-07; raw bits 2295, helper data 2295 bits; entropy left after the helper-data leakage 132.1 bits (>= 128).
- Per 128-bit key: 2295 raw bits, 2455 um^2, 9260.61 pJ per reconstruction.
- Caveat: the leakage bound assumes independent response bits; the arbiter's responses to different challenges are not independent (macro/attack.md: a logistic-regression model on the parity features predicts about 80 % of responses from 100 CRPs and 97 % from 1,000), so the entropy left is an upper figure, not a bound: the macro makes no key that resists an attacker who sees challenge-response pairs or the helper data.

### ropuf_1

- BER from reports/stability.json: worst of the 4 evaluated of 16 planned grid points (the key design holds only for the points evaluated; the rest of the grid is unmeasured).
- Worst point ss_m40C_1.62V, 10 of 256 bits flipped and 0 invalid readouts, counted as errors: 0.0391 (95 % CI 0.0189-0.0707). (stability.json summary names tt_125C_1.98V)
- Bias from reports/stability.json reference bits (tt 25 C 1.80 V, noise-free): 0.5547 ones over 256 bits (95 % CI 0.4915-0.6166).
- Area: 10 x acmira__ropuf_1 (2.4 x 3.33 um) a bit: two rings of 5, disjoint pairs; counters not included. Energy: cells/acmira__ropuf_1/figures.tsv energy_cycle_per_bit: whole cycle (5.01 ns: two rings of 5 enabled for the MC window (4 edges), 1 ns off; counters not included), drivers acmira__inv_1/_2 (extracted) included, leakage over the cycle, hs inv_1 input on each output (cycle_energy.py, tt_mm seed 1 25 C).
- Code: repetition 5 (block error 3.16e-03, h_rep 0.4925 bit) + BCH(511, 412, t = 11) x 1 (block failure 1.37e-07); key failure 1.37e-07; raw bits 2555, helper data 2555 bits; entropy left after the helper-data leakage 152.7 bits (>= 128).
- Per 128-bit key: 2555 raw bits, 204196 um^2, 3763.64 pJ per reconstruction.
