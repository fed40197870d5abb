#!/usr/bin/env python3
"""The project's one ngspice runner (every bench and the characteriser).

    from acmira import sim
    log = sim.run(rundir, 'name', deck_text)     # raises sim.NgspiceError

    python3 py/acmira/sim.py RUNDIR DECK.sp       # from Tcl / shell: the deck
                                                  # file is already in RUNDIR;
                                                  # exit 0, or exit 3 and one
                                                  # line "ngspice: deck ...: why"

What a run must show before anyone reads its data (TOOLCHAIN.md: an aborted
ngspice run still writes its data up to the abort and may exit 0 in batch
mode):
  - ngspice exits 0;
  - its output has no "Timestep too small" and no "simulation(s) aborted";
  - every `tran` of the deck's .control block reached its stop time: the
    runner writes after each `tran` line an `echo` of the last time point and
    of the requested stop (ngspice evaluates both), and a run whose data end
    before the stop, or that has `tran` lines and reports none, fails.
Every failure raises NgspiceError naming the deck file and the log.

The run folder gets a .spiceinit: `hsa` compatibility and no model check, as
every bench of the project had, and one thread (ngspice otherwise starts one
OpenMP thread per core and oversubscribes 2-core runs; one thread also keeps
the summation order, hence the results, reproducible).

Damaged copies (make test): with ACMIRA_NGSPICE_DAMAGE=abort in the
environment the runner adds to the deck a node that has no solution after
half of the shortest `tran` stop time (a voltage source driven by the
inverse of its own node), so every transient of the deck really aborts
half-way with "Timestep too small".  Each consumer must then FAIL.

No wall-clock limit: limits are by count (the project's rule), a run ends
when ngspice ends.
"""
import os
import re
import subprocess
import threading
import sys

SPICEINIT = 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n'
ABORT_PAT = re.compile(r'timestep too small|simulation\(s\) aborted', re.I)
TAG = 'ACMIRA_TRAN_END'
# relative slack on "reached the stop time" (ngspice ends on the stop time
# itself; this only absorbs the printed digits)
REL_END = 1e-6

_SUFFIX = [('meg', 1e6), ('mil', 25.4e-6), ('t', 1e12), ('g', 1e9), ('k', 1e3),
           ('m', 1e-3), ('u', 1e-6), ('n', 1e-9), ('p', 1e-12), ('f', 1e-15), ('a', 1e-18)]


class NgspiceError(RuntimeError):
    """ngspice failed, aborted or stopped short; the message names the deck."""


def spice_number(tok):
    """Float of a SPICE number ('20p', '1e-9', '3n', '1.5meg'); None if not a number."""
    m = re.match(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$', tok.strip())
    if not m:
        return None
    v, suf = float(m.group(1)), m.group(2).lower()
    for s, mul in _SUFFIX:
        if suf.startswith(s):
            return v * mul
    return v


def _tran_args(line):
    """(tstop token) of a control-block `tran` line, or None for other lines."""
    t = line.split()
    if not t or t[0].lower() != 'tran':
        return None
    args = [x for x in t[1:] if x.lower() != 'uic']
    if len(args) < 2:
        raise NgspiceError('tran line without a stop time: %r' % line.strip())
    return args[1]


def instrument(deck, damage=None):
    """The deck with an end-time report after every control-block `tran`.

    Returns (text, number of tran lines).  damage='abort' adds the node
    without a solution after half of the shortest numeric tran stop."""
    lines = deck.split('\n')
    out, ntran, in_ctl, stops = [], 0, False, []
    for line in lines:
        s = line.strip().lower()
        if s.startswith('.control'):
            in_ctl = True
        elif s.startswith('.endc'):
            in_ctl = False
        out.append(line)
        if in_ctl:
            stop = _tran_args(line)
            if stop is not None:
                v = spice_number(stop)
                if v is not None:
                    stops.append(v)
                # ngspice substitutes $var / $&vec in echo; a literal stays literal
                out.append('let acmira_tend_ = time[length(time)-1]')
                out.append('echo %s %d $&acmira_tend_ %s' % (TAG, ntran, stop))
                ntran += 1
        elif s.startswith('.tran'):
            raise NgspiceError('a .tran card outside .control cannot be checked by the runner: '
                               'run the transient from the .control block')
    if damage == 'abort':
        if not stops:
            raise NgspiceError('ACMIRA_NGSPICE_DAMAGE=abort: the deck has no numeric tran stop')
        t_ab = min(stops) / 2
        el = ['* damaged copy (ACMIRA_NGSPICE_DAMAGE=abort): no solution after %g s' % t_ab,
              'Bacmira_abort acmira_abort_c 0 V = time > %g ? (v(acmira_abort_d) > 0.5 ? 0 : 1) : 0' % t_ab,
              'Racmira_abort1 acmira_abort_c acmira_abort_d 1k',
              'Racmira_abort2 acmira_abort_d 0 1meg']
        k = next((i for i, l in enumerate(out) if l.strip().lower().startswith('.control')), None)
        if k is None:
            k = max(i for i, l in enumerate(out) if l.strip().lower().startswith('.end'))
        out[k:k] = el
    elif damage:
        raise NgspiceError('ACMIRA_NGSPICE_DAMAGE=%s: unknown damage (known: abort)' % damage)
    return '\n'.join(out), ntran


class GaveUpAtStop(NgspiceError):
    """ngspice gave up on the last step of a transient whose data had reached
    its stop time ("Timestep too small; time = <the stop>, timestep = 1e-24";
    seen on scripts/arb/bench_arbsw.py's latch races).  Still a failed run:
    its data are not read.  A consumer may run its deck again with a longer
    window (as the characteriser does for a grid point) and say so."""


def check_log(log, ntran, where):
    """Raise NgspiceError unless every tran of the deck reached its stop and
    ngspice printed no abort line at all.

    Every abort line fails the run.  When every one of them is a give-up at
    the stop time of a transient whose data reached that stop, paired with
    its own "tran simulation(s) aborted", the error is GaveUpAtStop (a
    subclass), so that a consumer can tell it from an abort inside the
    window."""
    ends = re.findall(r'^%s (\d+)(.*)$' % TAG, log, re.M)
    if ntran and not ends:
        m = ABORT_PAT.search(log)
        if m:
            raise NgspiceError('%s: ngspice aborted: %s' % (where, _line(log, m)))
        raise NgspiceError('%s: %d tran line(s) in the deck and no transient reported its end'
                           % (where, ntran))
    stops = []
    for k, rest in ends:
        f = rest.split()
        a, b = (spice_number(f[0]), spice_number(f[1])) if len(f) == 2 else (None, None)
        if a is None or b is None:
            m = ABORT_PAT.search(log)
            if m:
                raise NgspiceError('%s: ngspice aborted: %s' % (where, _line(log, m)))
            raise NgspiceError('%s: tran %s: end and stop not reported as two numbers (%r); '
                               'give the stop time as a number' % (where, k, rest.strip()))
        stops.append((k, a, b))
    at_stop, first = 0, None
    for m in ABORT_PAT.finditer(log):
        line = _line(log, m)
        first = first or line
        t = re.search(r'timestep too small; time = ([-+0-9.eE]+)', line, re.I)
        t = spice_number(t.group(1)) if t else None
        if t is not None and any(abs(t - b) <= REL_END * b and a >= b * (1 - REL_END) for _, a, b in stops):
            at_stop += 1
            continue
        if re.match(r'\s*tran simulation\(s\) aborted', line, re.I) and at_stop:
            at_stop -= 1
            continue
        raise NgspiceError('%s: ngspice aborted: %s' % (where, line))
    for k, a, b in stops:
        if a < b * (1 - REL_END):
            raise NgspiceError('%s: tran %s: data end at %.6g s before the stop time %.6g s'
                               % (where, k, a, b))
    if first:
        raise GaveUpAtStop('%s: ngspice gave up on the last step of a transient at its stop '
                           'time: %s' % (where, first))


def aborted_trans(log, ntran):
    """Indexes (0 = the deck's first control-block `tran`) of the transients
    that aborted: ended before their stop, never reported their end (ngspice
    stopped), or ended where an abort line ("Timestep too small; time = T")
    says ngspice gave up (also within ulps of the stop: its stdout and stderr
    reach the log apart, so the time is what ties an abort to its tran); -1
    when an abort line's time is no transient's end.  Written by run_file to
    <deck stem>.aborted on a failed run (the characteriser re-runs those grid
    points alone)."""
    end, full, ab = {}, set(), set()
    for k, rest in re.findall(r'^%s (\d+)(.*)$' % TAG, log, re.M):
        f = rest.split()
        a, b = (spice_number(f[0]), spice_number(f[1])) if len(f) == 2 else (None, None)
        if a is None or b is None:
            continue
        end[int(k)] = a
        if a >= b * (1 - REL_END):
            full.add(int(k))
    ab.update(k for k in range(ntran) if k not in full)
    for t in re.findall(r'timestep too small; time = ([-+0-9.eE]+),', log, re.I):
        t = spice_number(t)
        hit = [k for k, a in end.items() if t is not None and abs(a - t) <= 1e-5 * abs(t)]
        ab.update(hit)
        if not hit:
            ab.add(-1)
    return sorted(ab)


def _line(log, m):
    """The whole line of log around match m."""
    e = log.find('\n', m.end())
    return log[log.rfind('\n', 0, m.start()) + 1:e if e >= 0 else len(log)].strip()


def run_file(rundir, deckfile):
    """Run RUNDIR/DECKFILE (already written) in place; returns ngspice's output.

    The deck file is instrumented in place (a copy of the original is kept as
    <deck>.orig).  The output is also written to <deck stem>.log."""
    rundir = os.path.abspath(rundir)
    path = os.path.join(rundir, deckfile)
    with open(path) as f:
        deck = f.read()
    if TAG in deck:
        raise NgspiceError('deck %s: already instrumented' % path)
    text, ntran = instrument(deck, os.environ.get('ACMIRA_NGSPICE_DAMAGE') or None)
    with open(path + '.orig', 'w') as f:
        f.write(deck)
    with open(path, 'w') as f:
        f.write(text)
    # written whole and renamed in place: a worker starting ngspice in the same folder never
    # reads a half-written .spiceinit
    tmp = os.path.join(rundir, '.spiceinit.%d.%d' % (os.getpid(), threading.get_ident()))
    with open(tmp, 'w') as f:
        f.write(SPICEINIT)
    os.replace(tmp, os.path.join(rundir, '.spiceinit'))
    # stdout, then stderr (one pipe each: an error message never lands inside
    # a line of results; check_log reads the abort lines in their own order)
    p = subprocess.run(['ngspice', '-b', deckfile], cwd=rundir, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    logpath = os.path.join(rundir, os.path.splitext(deckfile)[0] + '.log')
    with open(logpath, 'w') as f:
        f.write(log)
    where = 'deck %s (log %s)' % (path, logpath)
    abpath = os.path.join(rundir, os.path.splitext(deckfile)[0] + '.aborted')
    if os.path.exists(abpath):
        os.remove(abpath)
    try:
        _verdict(p.returncode, log, ntran, where)
    except NgspiceError:
        with open(abpath, 'w') as f:
            f.write(' '.join(str(k) for k in aborted_trans(log, ntran)) + '\n')
        raise
    return log


def _verdict(returncode, log, ntran, where):
    """Raise NgspiceError unless the run is accepted (exit status, check_log)."""
    if returncode != 0:
        # say why when the log does
        try:
            check_log(log, ntran, where)
        except NgspiceError as e:
            raise type(e)('%s; exit %d' % (e, returncode))
        raise NgspiceError('%s: ngspice exit %d' % (where, returncode))
    check_log(log, ntran, where)


def run(rundir, name, deck):
    """Write RUNDIR/NAME.sp from DECK, run it, check it; returns ngspice's output."""
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, name + '.sp'), 'w') as f:
        f.write(deck)
    return run_file(rundir, name + '.sp')


def guard(label, main, *args):
    """main(*args)'s exit status; when an ngspice run in it failed (NgspiceError)
    or its data were asked for a point they do not reach (wave.WaveError), one
    line 'FAIL <label>: ...' naming the deck or the data file, and status 1
    (the program ends there: no check after the failed run is printed)."""
    from acmira.wave import WaveError
    try:
        return main(*args)
    except NgspiceError as e:
        print('FAIL %s: ngspice: %s' % (label, e), flush=True)
    except WaveError as e:
        print('FAIL %s: %s' % (label, e), flush=True)
    return 1


def main(argv):
    if len(argv) != 3:
        sys.stderr.write('usage: sim.py RUNDIR DECK.sp\n')
        return 2
    try:
        run_file(argv[1], argv[2])
    except NgspiceError as e:
        print('ngspice: %s' % e)
        return 3
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
