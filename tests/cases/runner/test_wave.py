#!/usr/bin/env python3
"""Unit test of the waveform look-ups (py/acmira/wave.py, through
scripts/store/benchlib.py as the benches call them): asked for a time past
the end (or before the start) of the data they raise; inside they return the
interpolated value; a data file that stops short of its stop time is refused.
Each refusal is checked just past the limit (damaged) and just inside it
(control).  Prints PASS/FAIL runner/... lines; exit 1 on any FAIL."""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..', '..'))
sys.path.insert(0, os.path.join(REPO, 'scripts', 'store'))
import benchlib as B  # noqa: E402
from acmira import wave  # noqa: E402

FAILS = 0


def res(name, ok, info):
    global FAILS
    print('%s runner/%s: %s' % ('PASS' if ok else 'FAIL', name, info))
    FAILS += not ok


def raises(f, *a):
    try:
        v = f(*a)
    except wave.WaveError as e:
        return True, str(e)
    return False, 'returned %r' % (v,)


# a ramp sampled up to 10 ns, as an aborted 20 ns run would leave it
t = [0.0, 1e-9, 2.5e-9, 4e-9, 10e-9]
y = [0.0, 0.1, 0.25, 0.4, 1.0]           # y = t / 10 ns
span = t[-1] - t[0]
past = t[-1] + 10 * wave.REL_SLACK * span   # just past the end (10x the slack)
edge = t[-1] + 0.5 * wave.REL_SLACK * span  # within the printed-digit slack

ok, why = raises(B.at, t, y, past)
res('at_past_end_raises', ok, 'at(%.12g) on data ending at %.12g: %s' % (past, t[-1], why))
ok, why = raises(B.at, t, y, 15e-9)
res('at_far_past_end_raises', ok, 'at(15 ns) on data ending at 10 ns: %s' % why)
ok, why = raises(B.at, t, y, -10 * wave.REL_SLACK * span)
res('at_before_start_raises', ok, 'at() just before the first sample: %s' % why)
v = B.at(t, y, 3.2e-9)
res('at_inside_interpolates', abs(v - 0.32) < 1e-12, 'at(3.2 ns) = %.6g (want 0.32, between samples 2.5 and 4 ns)' % v)
v = B.at(t, y, 1e-9)
res('at_on_sample', abs(v - 0.1) < 1e-12, 'at(1 ns) = %.6g (want the sample 0.1)' % v)
v = B.at(t, y, edge)
res('at_end_within_slack', abs(v - 1.0) < 1e-12, 'at(end + %.1g of the span) = %.6g (the last sample)' % (0.5 * wave.REL_SLACK, v))

ok, why = raises(B.integ, t, y, 5e-9, past)
res('integ_past_end_raises', ok, 'integ(5 ns .. past the end): %s' % why)
v = B.integ(t, y, 2e-9, 8e-9)
res('integ_inside', abs(v - (0.8 ** 2 - 0.2 ** 2) / 2 * 10e-9) < 1e-20,
    'integ(2 .. 8 ns) of t/10ns = %.6g (want %.6g)' % (v, (0.8 ** 2 - 0.2 ** 2) / 2 * 10e-9))
ok, why = raises(B.window_max, t, [y], 9e-9, past)
res('window_past_end_raises', ok, 'window_max(9 ns .. past the end): %s' % why)
v = B.window_max(t, [y, [-x for x in y]], 2e-9, 3e-9)
res('window_inside', abs(v - 0.3) < 1e-12, 'window_max(2 .. 3 ns) = %.6g (want 0.3, the interpolated end)' % v)
ok, why = raises(B.cross, t, y, 0.5, past)
res('cross_after_past_end_raises', ok, 'cross(after past the end): %s' % why)
v = B.cross(t, y, 0.5, 0.0)
res('cross_inside', v is not None and abs(v - 5e-9) < 1e-20, 'cross(0.5) = %s (want 5 ns)' % v)

# wrdata files: one that reaches its stop, one that stopped short
with tempfile.TemporaryDirectory() as d:
    f = os.path.join(d, 'w.txt')
    with open(f, 'w') as fh:
        fh.write(' time            v(y)           \n')
        for a, b in zip(t, y):
            fh.write(' %.8e  %.8e \n' % (a, b))
    c = B.read_wrdata(f, stop=10e-9)
    res('wrdata_reaches_stop', c['time'][-1] == 10e-9 and c['v(y)'][2] == 0.25,
        'read_wrdata(stop=10 ns): %d rows, columns %s' % (len(c['time']), sorted(c)))
    ok, why = raises(B.read_wrdata, f, 20e-9)
    res('wrdata_short_raises', ok, 'read_wrdata(stop=20 ns) on data ending at 10 ns: %s' % why)
    ok, why = raises(B.read_wrdata, f, 10e-9 * (1 + 10 * wave.REL_SLACK))
    res('wrdata_just_short_raises', ok, 'read_wrdata(stop just past the last sample): %s' % why)
    ok, why = raises(B.read_wrdata, os.path.join(d, 'none.txt'))
    res('wrdata_missing_raises', ok, why)

sys.exit(1 if FAILS else 0)
