#!/usr/bin/env python3
"""Unit test of the ngspice runner's verdict (py/acmira/sim.py check_log) on
ngspice outputs as written here, and of one real run of a small RC deck:
undamaged it passes, with ACMIRA_NGSPICE_DAMAGE=abort it fails naming the
deck.  Every abort line fails; a give-up on the last step of a transient at
its stop time fails as sim.GaveUpAtStop (which a consumer may answer with a
longer window), 1e-5 of the stop earlier as a plain abort.  Prints PASS/FAIL runner/... lines; exit 1 on any FAIL."""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', '..', '..', 'py'))
from acmira import sim  # noqa: E402

FAILS = 0


def res(name, ok, info):
    global FAILS
    print('%s runner/%s: %s' % ('PASS' if ok else 'FAIL', name, info))
    FAILS += not ok


def verdict(log, ntran=1):
    try:
        sim.check_log(log, ntran, 'deck t.sp')
    except sim.NgspiceError as e:
        return '%s: %s' % (type(e).__name__, e)
    return None


END = '%s 0 %%s 3n\n' % sim.TAG
ABORT = ('doAnalyses: TRAN:  Timestep too small; time = %s, timestep = 1.25e-24: trouble with node "vss#branch"\n'
         '\n\ntran simulation(s) aborted\n')
CASES = [
    # name, log, must pass
    ('log_clean', 'No. of Data Rows : 3020\n' + END % '3E-09', True),
    ('log_last_step_at_stop', ABORT % '3e-09' + 'No. of Data Rows : 3018\n' + END % '3E-09', 'GaveUpAtStop'),
    ('log_abort_before_stop', ABORT % '2.99997e-09' + END % '3E-09', False),
    ('log_abort_half_way', ABORT % '1.5e-09' + END % '1.5E-09', False),
    ('log_end_before_stop', END % '2.99997E-09', False),
    ('log_no_end_reported', 'No. of Data Rows : 3020\n', False),
    ('log_dc_aborted', END % '3E-09' + 'dc simulation(s) aborted\n', False),
    ('log_unpaired_tran_aborted', ABORT % '3e-09' + 'tran simulation(s) aborted\n' + END % '3E-09', False),
]
for name, log, good in CASES:
    why = verdict(log)
    if good is True:
        ok, want = why is None, 'must pass'
    elif good is False:
        ok, want = why is not None and not why.startswith('GaveUpAtStop'), 'must fail as an abort'
    else:
        ok, want = why is not None and why.startswith(good + ':'), 'must fail as ' + good
    res(name, ok, ('passes' if why is None else 'fails: ' + why) + ' (%s)' % want)

# which transients aborted (sim.aborted_trans, written to <stem>.aborted for the
# characteriser's retry): tran 1 ended early, tran 3 never reported (ngspice
# stopped), tran 2 gave up at its stop (its data end there); an abort at a
# time that is no tran's end gives -1.  Control: every end at its stop, no
# abort line.
GOOD = ('%s 0 2E-09 2n\n%s 1 3.5E-09 3.5n\n%s 2 2.00000001E-08 20n\n%s 3 1E-06 1u\n'
        % ((sim.TAG,) * 4))
BAD = ('%s 0 2E-09 2n\n%s 1 1.75E-09 3.5n\n%s 2 2E-08 20n\n' % ((sim.TAG,) * 3)
       + 'doAnalyses: TRAN:  Timestep too small; time = 1.75e-09, timestep = 1e-24: trouble with node "a"\n'
       + 'doAnalyses: TRAN:  Timestep too small; time = 2e-08, timestep = 5e-24: trouble with node "a"\n')
STRAY = GOOD + 'doAnalyses: TRAN:  Timestep too small; time = 7e-09, timestep = 1e-24: trouble\n'
for name, log, want in (('aborted_trans', BAD, [1, 2, 3]), ('aborted_unexplained', STRAY, [-1]),
                        ('aborted_trans_control', GOOD, [])):
    got = sim.aborted_trans(log, 4)
    res(name, got == want, 'got %s, want %s' % (got, want))
bad_num = [(t, v) for t, v, w in (('3.5n', sim.spice_number('3.5n'), 3.5e-9), ('1.5e+02n', sim.spice_number('1.5e+02n'), 1.5e-7),
                                  ('1meg', sim.spice_number('1meg'), 1e6), ('20p', sim.spice_number('20p'), 2e-11),
                                  ('10001n', sim.spice_number('10001n'), 1.0001e-5))
           if v is None or abs(v - w) > 1e-9 * w]
if sim.spice_number('$&x') is not None:
    bad_num.append(('$&x', 'read as a number'))
res('spice_number', not bad_num, 'SPICE numbers with suffixes read, a vector reference refused%s'
    % ('' if not bad_num else ': %s' % bad_num))

# a real run: RC low-pass, 10 ns
DECK = '''* runner test: RC low-pass
V1 a 0 PULSE(0 1 1n 10p 10p 3n 8n)
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 5p 10n
wrdata rc.txt v(b)
quit
.endc
.end
'''
env0 = os.environ.pop('ACMIRA_NGSPICE_DAMAGE', None)
with tempfile.TemporaryDirectory() as d:
    try:
        sim.run(d, 'rc', DECK)
        why = None
    except sim.NgspiceError as e:
        why = str(e)
    res('rc_control_runs', why is None, 'undamaged RC deck: %s' % (why or 'passes'))
    os.environ['ACMIRA_NGSPICE_DAMAGE'] = 'abort'
    try:
        sim.run(d, 'rc', DECK)
        why = None
    except sim.NgspiceError as e:
        why = str(e)
    del os.environ['ACMIRA_NGSPICE_DAMAGE']
    res('rc_damaged_fails', why is not None and 'rc.sp' in why and 'aborted' in why,
        'ACMIRA_NGSPICE_DAMAGE=abort: %s' % (why or 'passed'))
    ab = open(os.path.join(d, 'rc.aborted')).read().split() if os.path.exists(os.path.join(d, 'rc.aborted')) else None
    res('rc_damaged_aborted_file', ab == ['0'], 'rc.aborted of the damaged run names its one transient: %s' % ab)
if env0 is not None:
    os.environ['ACMIRA_NGSPICE_DAMAGE'] = env0
sys.exit(1 if FAILS else 0)
