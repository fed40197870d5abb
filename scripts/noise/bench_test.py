#!/usr/bin/env python3
"""The device-noise model in the benches (issue 24 parts 1 and 4; make test:
build/noise/benches.result).

Repeat (part 1): scripts/store/mc.py --cell srampuf, 2 chips x 8 bits,
--noise-seed 5, run twice in separate processes (runs a, b), and once with
--noise-seed 6 (run c):
  repeat/same_seed_bits    a and b: the same bits
  repeat/same_seed_waves   a and b: every written waveform file (wrdata of
                           every transient: supply currents and every Y)
                           byte-identical
  repeat/other_seed_waves  a and c: every waveform file differs (the bits
                           that differ are counted and printed)
  faults/noise_repeat_seed_changed  a copy of run c filed as a second seed-5
                           run (its json says seed 5): the same-seed checks
                           must FAIL on it
  repeat/all               all of the above hold; the line `REPEAT <n> tests`
                           (1 or 0; reports/targets.tsv noise_seeded_repeat reads it)

Families (part 4): every noisy bench, run small with --noise-seed 3, and the
deck(s) it ran (the runner keeps each as <deck>.orig) audited by
scripts/noise/benchnoise.py audit(): every transistor line of the deck (cells
and bench devices) has its drain behind a devnoise element, one pre_osdi of
devnoise.osdi, no other noise source (trnoise, trrandom, random B-sources),
and every `tran` preceded by the reseed of every noise model, each with its
own seed.
  (each family's cards also carry the fine window of its held node where the bench
  has one, benchnoise.NT_HELD, and none where it has none)
  benches/store      mc.py srampuf (run a) and cspuf (1 chip x 2 bits, its bias diode)
  benches/arb        arb/mc.py --only arb (1 instance, 1 challenge) and --only ro
                     (1 instance of 16 rings): the Monte-Carlo decks (the noise-free
                     nominal delay/period runs only size the windows)
  benches/trng       trng.py, 1 seed at tt_mm and ss_mm
  benches/fresh      fresh.py, 1 instance x 2 bits x 2 readouts (header, drivers, kit loads)
  benches/stability  every noisy run of stability.py's test and full plans calls
                     scripts/store/mc.py or scripts/arb/mc.py (audited above) with
                     --noise-seed != 0, one seed a run, none repeated
  benches/no_other_noise_source  no tracked script under scripts/ or py/ writes a
                     trnoise/trrandom source line (git ls-files; comments that say why
                     trnoise is not used are not source lines)
  benches/families   every family's checks passed; the line `FAMILIES <n> of 5` counts
                     them (reports/targets.tsv noise_model_benches reads it)
The audit also reads the deck's model section (its .lib line) and checks that
every noise model card carries the fit of that corner (benchnoise.card_check).

Corners (issue 39 part 2): every bench passes the model section it loads to
benchnoise.instrument, whose cards then carry that corner's fits.
  corner/ring_ff         scripts/arb/mc.py 1 --only ro --no-repeat --corner ff
                         --noise-seed 3 (the ring bench, smallest size, at ff): while
                         devnoise_params.json has no ff fit for a transistor of
                         acmira__ropuf_1, the run must exit non-zero with the refusal
                         `FAIL noise: cell acmira__ropuf_1 device X<k>: <model> w= l= has
                         no noise fit for the ff models (rule: only fitted corners)`
                         naming one of those devices, and write no bits; once every one
                         has its ff fit, it must run (exit 0, bits written) and its deck
                         carry the ff fits (card_check on ff_mm)
  corner/store_ff        scripts/store/mc.py --cell srampuf, 2 chips x 2 bits, --corner ff
                         --noise-seed 3 (srampuf_1 has every ff fit): the run writes its bits
                         (no run or noise FAIL; its statistics of 4 bits are not judged here)
                         and its deck loads ff_mm with every card the ff fit
  corner/cards_tt_ss     the TRNG family decks (tt_mm, ss_mm): a device's card differs
                         between them, and in each equals that corner's fit
  corner/section_sf      benchnoise.instrument refuses the sections sf and fs_mm (no
                         fits: rule only fitted corners) and takes ss_mm (the control)
  corner/inprocess       the same ring-at-ff verdict and the TRNG ss_mm card check on
                         decks built in this process with scripts/noise/benchnoise.py
                         (the control of the damaged copy below)
Damaged copies, each must FAIL the audit: a deck with one devnoise element
removed (its transistor's drain put back), one card without the fine window of
the held node (benchnoise.NT_HELD), one with the trnoise source of
tests/cases/noise/trnoise_source.sp added, one with a transient's reseed
removed, one whose .lib line loads ss_mm while its cards are tt's; and the
source scan must catch both trnoise source lines the benches had before
(tests/cases/noise/old_injection.py.txt).  faults/noise_corner_not_passed:
tests/cases/noise/corner_not_passed.patch applied to a copy of
scripts/noise/benchnoise.py (instrument no longer passes the corner), the ring
bench's and the TRNG bench's decks built with that copy: the ring-at-ff verdict
or the ss_mm card check must fail.

usage: bench_test.py [--jobs 2]
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'scripts', 'stability'))
import benchnoise as BN  # noqa: E402
import devnoise as DN  # noqa: E402

PY = sys.executable
OUT = os.path.join(REPO, 'build', 'noise', 'benches')
CASES = os.path.join(REPO, 'tests', 'cases', 'noise')
REPEAT = ['scripts/store/mc.py', '--cell', 'srampuf', '--chips', '2', '--bits', '8', '--no-repeat']
SEED_A, SEED_C, SEED_FAM = 5, 6, 3


def store_dir(tag):
    return os.path.join(REPO, 'build', 'store', tag)


def arb_dir(tag):
    return os.path.join(REPO, 'build', 'arb', tag)


# family runs: name -> (command, decks it runs, relative to the repo)
FAM = {
    'store_cspuf': (['scripts/store/mc.py', '--cell', 'cspuf', '--chips', '1', '--bits', '2', '--no-repeat',
                     '--tag', 'noise_fam_cspuf', '--noise-seed', str(SEED_FAM)],
                    [os.path.join(store_dir('noise_fam_cspuf'), 'mc.sp')]),
    'arb_chain': (['scripts/arb/mc.py', '1', '--only', 'arb', '--challenges', '1', '--no-repeat', '--tag', 'noise_fam',
                   '--bits-json', os.path.join(OUT, 'fam_arb.json'), '--noise-seed', str(SEED_FAM)],
                  [os.path.join(arb_dir('noise_fam_arbiter_0'), 'deck.sp')]),
    'arb_ro': (['scripts/arb/mc.py', '1', '--only', 'ro', '--no-repeat', '--tag', 'noise_fam',
                '--bits-json', os.path.join(OUT, 'fam_ro.json'), '--noise-seed', str(SEED_FAM)],
               [os.path.join(arb_dir('noise_fam_ro_0'), 'deck.sp')]),
    'trng': (['scripts/store/trng.py', '--seeds', '1', '--out', os.path.join(OUT, 'trng'), '--noise-seed', str(SEED_FAM)],
             [os.path.join(OUT, 'trng', c, 'trng.sp') for c in ('tt_mm', 'ss_mm')]),
    'fresh': (['scripts/store/fresh.py', '--chips', '1', '--bits', '2', '--cycles', '2', '--tag', 'noise_fam_fresh',
               '--noise-seed', str(SEED_FAM)],
              [os.path.join(store_dir('noise_fam_fresh'), 'fresh.sp')]),
}
# the ring bench at ff (corner/ring_ff)
RING_CELL = 'acmira__ropuf_1'
RING_FF = ['scripts/arb/mc.py', '1', '--only', 'ro', '--no-repeat', '--corner', 'ff', '--tag', 'noise_corner',
           '--bits-json', os.path.join(OUT, 'corner_ro_ff.json'), '--noise-seed', str(SEED_FAM)]
RING_FF_DECK = os.path.join(arb_dir('noise_corner_ro_0'), 'deck.sp')
# a bench whose cells have every ff fit, run at ff (corner/store_ff)
STORE_FF = ['scripts/store/mc.py', '--cell', 'srampuf', '--chips', '2', '--bits', '2', '--no-repeat', '--corner', 'ff',
            '--tag', 'noise_corner_srampuf_ff', '--bits-json', os.path.join(OUT, 'corner_srampuf_ff.json'),
            '--noise-seed', str(SEED_FAM)]
STORE_FF_DECK = os.path.join(store_dir('noise_corner_srampuf_ff'), 'mc.sp')
REFUSAL_RE = re.compile(r'^FAIL noise: cell (\S+) device (\S+): (\S+) w=(\S+) l=(\S+) has no noise fit for the '
                        r'(\S+) models \(rule: only fitted corners\)', re.M)
FAMILIES = {'store': ['store_srampuf', 'store_cspuf'], 'arb': ['arb_chain', 'arb_ro'], 'trng': ['trng'],
            'fresh': ['fresh'], 'stability': ['stability']}


def run(argv, name):
    """Run one bench; (exit status, output, seconds).  One ngspice process a bench
    (scripts/arb/mc.py: NPROC=1)."""
    t0 = time.time()
    p = subprocess.run([PY, os.path.join(REPO, argv[0])] + argv[1:], cwd=REPO, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=dict(os.environ, NPROC='1'))
    out = p.stdout + p.stderr
    with open(os.path.join(OUT, name + '.txt'), 'w') as f:
        f.write(' '.join(argv) + '\n' + out + 'exit %d\n' % p.returncode)
    return p.returncode, out, time.time() - t0


def repeat_argv(tag, seed):
    return REPEAT + ['--tag', tag, '--noise-seed', str(seed), '--bits-json', os.path.join(OUT, tag + '.json')]


def waves(tag):
    d = store_dir(tag)
    return sorted(f for f in os.listdir(d) if re.match(r'^run\d+\.txt$', f)) if os.path.isdir(d) else []


def same_seed(a, b):
    """(bits ok, bits message, waves ok, waves message): run folder/json b against a."""
    ja, jb = (json.load(open(os.path.join(OUT, t + '.json'))) for t in (a, b))
    wa, wb = waves(a), waves(b)
    bits_ok = ja['bits'] == jb['bits'] and ja['noise_seed'] == jb['noise_seed']
    nb = sum(x != y for r, s in zip(ja['bits'], jb['bits']) for x, y in zip(r, s))
    same = [f for f in wa if f in wb and open(os.path.join(store_dir(a), f), 'rb').read() ==
            open(os.path.join(store_dir(b), f), 'rb').read()]
    waves_ok = bool(wa) and wa == wb and len(same) == len(wa)
    return (bits_ok, 'noise seed %s and %s: %d of %d bits differ' % (ja['noise_seed'], jb['noise_seed'], nb,
                                                                  sum(map(len, ja['bits']))),
            waves_ok, '%d of %d waveform files byte-identical (%s)' % (len(same), len(wa), ', '.join(wa)))


# the bench key (benchnoise.NT, NT_HELD) of each family run
FAM_KEY = {'store_srampuf': 'srampuf', 'store_cspuf': 'cspuf', 'arb_chain': 'arb', 'arb_ro': 'ro', 'trng': 'trng',
           'fresh': 'fresh'}


def window_problem(a, key):
    """'' when every card of an audited deck carries the fine window its bench must have
    (benchnoise.NT_HELD: the held-node sample time in a window; none for a bench without a
    held node), else what is wrong."""
    if key is None:
        return ''
    want = BN.NT_HELD.get(key)
    if want is None:
        return '' if a['windows'] <= {None} else 'a fine window in a bench without a held node: %s' % sorted(
            a['windows'], key=str)[0]
    if None in a['windows'] or not a['windows']:
        return 'a card without the fine window of the held node (ntf %g ps)' % (want * 1e12)
    bad = [w for w in a['windows'] if abs(w[0] - want) > 1e-18 or not w[1] < w[2]]
    return 'fine window %s, not ntf %g ps over a time span' % (bad[0], want * 1e12) if bad else ''


def audit_decks(paths, distinct=True, key=None):
    """(ok, message) of benchnoise.audit over the decks a run wrote (<deck>.orig); key: the
    bench's key, whose fine window (benchnoise.NT_HELD) every card must carry."""
    if not paths:
        return False, 'no deck'
    bad, nf, nt, seeds = [], 0, 0, []
    for p in paths:
        q = p + '.orig'
        if not os.path.isfile(q):
            bad.append('%s: not run' % os.path.relpath(q, REPO))
            continue
        a = BN.audit(open(q).read())
        nf += a['fets']
        nt += len(a['seeds'])
        seeds += a['seeds']
        why = []
        if not a['fets']:
            why.append('no transistor')
        if a['nz'] != a['fets'] or a['bare']:
            why.append('%d of %d transistors behind a devnoise source (bare: %s)' % (
                a['fets'] - len(a['bare']), a['fets'], ' '.join(a['bare'][:4])))
        if a['other']:
            why.append('other noise source: %s' % a['other'][0])
        if a['osdi'] != 1:
            why.append('%d pre_osdi lines for devnoise.osdi' % a['osdi'])
        if not a['seeds'] or None in a['seeds']:
            why.append('%d of %d transients not reseeded' % (a['seeds'].count(None), len(a['seeds'])))
        if a['cards']:
            why.append('model section %s: %d card(s) not its corner\'s fit: %s' % (a['section'], len(a['cards']),
                                                                                a['cards'][0]))
        wp = window_problem(a, key)
        if wp:
            why.append(wp)
        if why:
            bad.append('%s: %s' % (os.path.relpath(q, REPO), '; '.join(why)))
    dup = len([s for s in seeds if s is not None]) - len({s for s in seeds if s is not None})
    if distinct and dup:
        bad.append('%d transients repeat another\'s noise seed' % dup)
    msg = '%d deck(s), %d transistor lines, %d transients, %d distinct noise seeds' % (
        len(paths), nf, nt, len({s for s in seeds if s is not None}))
    return not bad, msg + ('; ' + '; '.join(bad) if bad else '')


SOURCE_RE = re.compile(r'''['"]\s*[VIvi]\w*(?:%\w|\{[^}]*\}|\w)*\s+\S+\s+\S+\s.*\b(trnoise|trrandom)\s*\(''')


def scan_sources(paths):
    """Lines of the given files that write a trnoise/trrandom source (a string
    starting with a V/I element name and holding trnoise( / trrandom()."""
    hits = []
    for p in paths:
        try:
            txt = open(p, errors='replace').read()
        except OSError:
            continue
        for n, line in enumerate(txt.splitlines(), 1):
            if SOURCE_RE.search(line) and not line.lstrip().startswith('#'):
                hits.append('%s:%d: %s' % (os.path.relpath(p, REPO), n, line.strip()[:100]))
    return hits


def stability_jobs():
    """(ok, message): every noisy run of stability.py's plans calls an audited bench
    with --noise-seed != 0, one seed a run."""
    import stability as S
    bad, seeds, n = [], [], 0
    tmp = os.path.join(OUT, 'stability_plan')
    for mode, base in (('test', S.TEST_SEED), ('full', S.FULL_SEED)):
        for j in S.plan_jobs(mode, list(S.CELLS), base, tmp):
            args = S.job_args(*j)
            if j[4] == 0:
                if '--noise-seed' in args:
                    bad.append('%s %s reference has --noise-seed' % (j[0], S.pname(j[1])))
                continue
            n += 1
            script = os.path.relpath(args[1], REPO)
            k = args.index('--noise-seed') if '--noise-seed' in args else None
            if script not in ('scripts/store/mc.py', 'scripts/arb/mc.py') or k is None or int(args[k + 1]) == 0:
                bad.append('%s %s: %s' % (j[0], S.pname(j[1]), ' '.join(args[1:])[:120]))
                continue
            seeds.append((mode, int(args[k + 1])))
    shutil.rmtree(tmp, ignore_errors=True)
    dup = len(seeds) - len(set(seeds))
    return (not bad and not dup and n > 0), ('%d noisy bench runs in the test and full plans, each scripts/store/mc.py '
                                             'or scripts/arb/mc.py with its own --noise-seed (%d repeated)%s' % (
                                                 n, dup, ('; ' + '; '.join(bad[:3])) if bad else ''))


def damaged(deck_path, kind):
    """A damaged copy of an instrumented deck text."""
    txt = open(deck_path + '.orig').read()
    L = txt.splitlines()
    if kind == 'source_removed':
        i = next(i for i, l in enumerate(L) if BN.NZ_RE.match(l))
        d, k, sn, ks = L[i].split()[1:5]                 # Nnz<k> D nzd<k> S nzs<k> ...
        j = next(j for j, l in enumerate(L) if BN.FET_RE.match(l) and l.split()[1] == k)
        t = L[j].split()
        t[1] = d
        t[3] = sn if t[3] == ks else t[3]
        L[j] = ' '.join(t)
        del L[i]
    elif kind == 'trnoise_added':
        i = max(i for i, l in enumerate(L) if l.strip().lower() == '.control')   # the analyses' block
        L[i:i] = open(os.path.join(CASES, 'trnoise_source.sp')).read().splitlines()
    elif kind == 'reseed_removed':
        i = max(i for i, l in enumerate(L) if l.startswith('altermod '))
        del L[i]
    elif kind == 'section_changed':      # the tt_mm deck loading ss_mm, its cards still tt's
        i = next(i for i, l in enumerate(L) if re.match(r'^\.lib\s+\S+\s+tt_mm\s*$', l))
        L[i] = re.sub(r'tt_mm\s*$', 'ss_mm', L[i])
    elif kind == 'window_removed':       # one card without the held node's fine window
        i = next(i for i, l in enumerate(L) if re.match(r'^\.model\s+nzm_\S+\s+devnoise\s.*\sntf=', l))
        L[i] = re.sub(r'\s(ntf|tf0|tf1|tfp)=\S+', '', L[i])
    return '\n'.join(L) + '\n'


def ff_unfitted(cell):
    """The transistors of CELL's extracted netlist without an ff fit in devnoise_params.json:
    {(device, model, w, l)}."""
    P = DN.load_params()
    out = set()
    for line in open(os.path.join(REPO, 'build', 'cells', cell, cell + '.pex.spice')).read().splitlines():
        m = DN.DEV_RE.match(line.strip())
        if m and re.search(r'fet', m.group(6), re.I):
            w, l = float(DN._param(m.group(7), 'w')), float(DN._param(m.group(7), 'l'))
            if m.group(6) not in P or DN.pick(P, m.group(6), w, l, 'ff') is None:
                out.add((m.group(1), m.group(6), w, l))
    return out


def ring_ff_verdict(unfit, refusal, deck):
    """(ok, message) of the ring bench at ff: with unfitted devices (UNFIT) the refusal
    text must name one of them, the ff models and the rule, and no deck may exist; without,
    there must be a deck whose cards carry the ff fits."""
    if unfit:
        hits = [m for m in REFUSAL_RE.finditer(refusal or '') if m.group(1) == RING_CELL and m.group(6) == 'ff'
                and any(m.group(2) == d and m.group(3) == t and abs(float(m.group(4)) - w) < 1e-9
                        and abs(float(m.group(5)) - l) < 1e-9 for d, t, w, l in unfit)]
        if hits and deck is None:
            return True, 'refused as devnoise_params.json says (%d transistors of %s without an ff fit): %s' % (
                len(unfit), RING_CELL, hits[0].group(0))
        return False, '%d transistors of %s have no ff fit (%s), yet %s' % (
            len(unfit), RING_CELL, ', '.join(sorted('%s %s w=%g' % (d, t.split('__')[-1], w) for d, t, w, l in unfit))[:120],
            'a deck was made (no refusal)' if deck is not None else 'no refusal naming one of them: %s' % (
                (refusal or 'no output').strip().splitlines() or ['no output'])[-1][:200])
    if deck is None:
        return False, 'every transistor of %s has an ff fit, yet no deck: %s' % (RING_CELL, (refusal or '')[-200:])
    sec, bad = BN.card_check(deck)
    ok = sec is not None and BN.corner_of(sec, 'deck') == 'ff' and not bad and bool(BN.card_values(deck))
    return ok, 'every transistor of %s has an ff fit: deck loads %s, %d noise cards, %s' % (
        RING_CELL, sec, len(BN.card_values(deck)), '; '.join(bad[:2]) if bad else 'every card the ff fit')


def load_module(name, path, bn=None):
    """A bench script loaded by its path as module NAME; bn: the benchnoise module it uses."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    if bn is not None:
        m.BN = bn
    return m


def inprocess_corner(bn, tag):
    """With the benchnoise module BN: (ring verdict, ss card verdict) on decks built in this
    process (the ring bench at ff, the TRNG bench at ss_mm)."""
    amc = load_module('bt_arb_mc_' + tag, os.path.join(REPO, 'scripts', 'arb', 'mc.py'), bn)
    amc.OP.corner, amc.OP.noise_seed, amc.OP.tag = 'ff', SEED_FAM, 'noise_corner_' + tag
    try:
        deck, refusal = amc.ro_deck([(0, 1000)], 2e-9), None
    except SystemExit as e:
        deck, refusal = None, str(e)
    ring = ring_ff_verdict(ff_unfitted(RING_CELL), refusal, deck)
    trng = load_module('bt_trng_' + tag, os.path.join(REPO, 'scripts', 'store', 'trng.py'), bn)
    try:
        d = trng.deck('ss_mm', os.path.join(REPO, 'build', 'cells', trng.CELL, trng.CELL + '.pex.spice'), [1],
                      noise_seed=SEED_FAM)
        sec, bad = BN.card_check(d)
        ss = (sec == 'ss_mm' and not bad, 'TRNG deck loads %s, %d noise cards: %s' % (
            sec, len(BN.card_values(d)), '; '.join(bad[:2]) if bad else 'every card the ss fit'))
    except SystemExit as e:
        ss = (False, 'TRNG deck at ss_mm refused: %s' % e)
    return ring, ss


def cards_tt_ss(tt_deck, ss_deck):
    """(ok, message): a card in both decks differs between them and in each equals its corner's fit."""
    P = DN.load_params()
    vt, vs = BN.card_values(tt_deck), BN.card_values(ss_deck)
    names = {DN.model_name(t, e['params']): (t, e['params']) for t in P for e in P[t]}
    for mn in sorted(set(vt) & set(vs)):
        typ, p0 = names[mn]
        want = {c: dict((k, float(v)) for k, v in re.findall(r'(\w+)=(\S+)', DN.card_params(
            DN.pick(P, typ, p0['w_fit'], p0['l_fit'], c)))) for c in ('tt', 'ss')}
        if want['tt']['li0'] == want['ss']['li0']:
            continue
        got = {'tt': vt[mn], 'ss': vs[mn]}
        eq = all(abs(got[c][k] - v) <= 1e-9 * max(1.0, abs(v)) for c in want for k, v in want[c].items())
        return (eq and vt[mn]['li0'] != vs[mn]['li0'],
                'card %s: li0 %.6g in the tt_mm deck (tt fit %.6g), %.6g in the ss_mm deck (ss fit %.6g); %s' % (
                    mn, vt[mn]['li0'], want['tt']['li0'], vs[mn]['li0'], want['ss']['li0'],
                    'every constant its corner\'s fit' if eq else 'a constant not its corner\'s fit'))
    return False, 'no card in both decks whose tt and ss fits differ (%d and %d cards)' % (len(vt), len(vs))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--jobs', type=int, default=2)
    a = ap.parse_args()
    os.makedirs(OUT, exist_ok=True)
    t0 = time.time()
    for tag in ('noise_repeat_a', 'noise_repeat_b', 'noise_repeat_c', 'noise_repeat_damaged',
                'noise_fam_cspuf', 'noise_fam_fresh', 'noise_corner_srampuf_ff'):
        shutil.rmtree(store_dir(tag), ignore_errors=True)
    for tag in ('noise_fam_arbiter_0', 'noise_fam_ro_0', 'noise_fam_chain_delay', 'noise_fam_ro_period',
                'noise_corner_ro_0', 'noise_corner_ro_period'):
        shutil.rmtree(arb_dir(tag), ignore_errors=True)
    shutil.rmtree(os.path.join(OUT, 'trng'), ignore_errors=True)
    runs = [('noise_repeat_a', repeat_argv('noise_repeat_a', SEED_A)),
            ('noise_repeat_b', repeat_argv('noise_repeat_b', SEED_A)),
            ('noise_repeat_c', repeat_argv('noise_repeat_c', SEED_C))] + [(k, v[0]) for k, v in FAM.items()] + \
        [('ring_ff', RING_FF), ('store_ff', STORE_FF)]
    for argv in (RING_FF, STORE_FF):
        if os.path.exists(argv[argv.index('--bits-json') + 1]):
            os.remove(argv[argv.index('--bits-json') + 1])
    with ThreadPoolExecutor(a.jobs) as ex:
        got = dict(zip([r[0] for r in runs], ex.map(lambda r: run(r[1], r[0]), runs)))
    lines = []

    def res(name, ok, msg):
        lines.append('%s noise/%s: %s' % ('PASS' if ok else 'FAIL', name, msg))
        return ok

    # ---- repeat
    rok = []
    fail = [t for t in ('noise_repeat_a', 'noise_repeat_b', 'noise_repeat_c')
            if not os.path.isfile(os.path.join(OUT, t + '.json'))]
    if fail:
        for t in fail:
            rok.append(res('repeat/%s_run' % t[-1], False, 'no bits written (%s)' % ' | '.join(
                got[t][1].strip().splitlines()[-2:])))
    else:
        bo, bm, wo, wm = same_seed('noise_repeat_a', 'noise_repeat_b')
        rok.append(res('repeat/same_seed_bits', bo, 'runs a and b (separate processes), ' + bm))
        rok.append(res('repeat/same_seed_waves', wo, 'runs a and b: ' + wm))
        co, cm, cwo, cwm = same_seed('noise_repeat_a', 'noise_repeat_c')
        wa = waves('noise_repeat_a')
        ndiff = sum(open(os.path.join(store_dir('noise_repeat_a'), f), 'rb').read() !=
                    open(os.path.join(store_dir('noise_repeat_c'), f), 'rb').read() for f in wa)
        rok.append(res('repeat/other_seed_waves', bool(wa) and ndiff == len(wa) and waves('noise_repeat_c') == wa,
                       'runs a (seed %d) and c (seed %d): %d of %d waveform files differ; %s' % (
                           SEED_A, SEED_C, ndiff, len(wa), cm)))
        # damaged copy: run c filed as a second seed-5 run
        dmg = 'noise_repeat_damaged'
        shutil.copytree(store_dir('noise_repeat_c'), store_dir(dmg))
        d = json.load(open(os.path.join(OUT, 'noise_repeat_c.json')))
        d['noise_seed'] = SEED_A
        json.dump(d, open(os.path.join(OUT, dmg + '.json'), 'w'))
        xo, xm, yo, ym = same_seed('noise_repeat_a', dmg)
        rok.append(res('faults/noise_repeat_seed_changed', not (xo and yo),
                       'run c (seed %d) filed as seed %d: caught by %s (%s; %s)' % (
                           SEED_C, SEED_A, ' and '.join(n for n, o in (('same_seed_bits', xo), ('same_seed_waves', yo))
                                                         if not o) or 'nothing', xm, ym)))
    nrep = 1 if rok and all(rok) else 0
    res('repeat/all', nrep == 1, 'the same seed in two processes repeats bits and waveforms byte for byte, another '
        'seed differs, a changed seed is caught' if nrep else '%d of %d repeat checks failed' % (rok.count(False), len(rok)))
    # ---- families
    fam_ok = {}
    decks = dict((k, v[1]) for k, v in FAM.items())
    decks['store_srampuf'] = [os.path.join(store_dir('noise_repeat_a'), 'mc.sp')]
    for name in ['store_srampuf'] + list(FAM):
        rc, out = got.get(name if name != 'store_srampuf' else 'noise_repeat_a')[:2]
        runfail = [l for l in out.splitlines() if re.match(r'^FAIL \S+/run(:|\b)', l)]
        ok, msg = audit_decks(decks[name], key=FAM_KEY[name])
        done = not runfail and all(os.path.isfile(p + '.orig') and os.path.isfile(p[:-3] + '.log') for p in decks[name])
        fam_ok[name] = res('benches/%s' % name, ok and done, msg + ('' if done else '; the run failed: %s' % (
            (runfail or out.strip().splitlines()[-1:] or ['no output'])[0][:200])))
    fam_ok['stability'] = res('benches/stability', *stability_jobs())
    tracked = subprocess.run(['git', 'ls-files', 'scripts', 'py'], cwd=REPO, capture_output=True, text=True).stdout.split()
    hits = scan_sources([os.path.join(REPO, p) for p in tracked])
    src_ok = res('benches/no_other_noise_source', not hits, '%d tracked files under scripts/ and py/ scanned: %s' % (
        len(tracked), '; '.join(hits[:3]) if hits else 'no trnoise/trrandom source line'))
    # ---- corners
    rc, out = got['ring_ff'][:2]
    js = RING_FF[RING_FF.index('--bits-json') + 1]
    deck = open(RING_FF_DECK + '.orig').read() if rc == 0 and os.path.isfile(js) and \
        os.path.isfile(RING_FF_DECK + '.orig') else None
    ok, msg = ring_ff_verdict(ff_unfitted(RING_CELL), out, deck)
    res('corner/ring_ff', ok, '%s (exit %d): %s' % (' '.join(os.path.relpath(x, REPO) if x.startswith(OUT) else x
                                                             for x in RING_FF), rc, msg))
    rc, out = got['store_ff'][:2]
    ok, msg = audit_decks([STORE_FF_DECK])
    sec = BN.audit(open(STORE_FF_DECK + '.orig').read())['section'] if os.path.isfile(STORE_FF_DECK + '.orig') else None
    runfail = [l for l in out.splitlines() if re.match(r'^FAIL (\S+/run\b|noise:)', l) or l.startswith('Traceback')]
    js = STORE_FF[STORE_FF.index('--bits-json') + 1]
    res('corner/store_ff', os.path.isfile(js) and not runfail and ok and sec == 'ff_mm',
        '%s (exit %d, bits %s): deck loads %s; %s%s' % (
            ' '.join(os.path.relpath(x, REPO) if x.startswith(OUT) else x for x in STORE_FF), rc,
            'written' if os.path.isfile(js) else 'not written', sec, msg, ('; ' + runfail[0][:200]) if runfail else ''))
    tdeck = [p + '.orig' for p in FAM['trng'][1]]
    if all(os.path.isfile(p) for p in tdeck):
        res('corner/cards_tt_ss', *cards_tt_ss(open(tdeck[0]).read(), open(tdeck[1]).read()))
    else:
        res('corner/cards_tt_ss', False, 'the TRNG family decks were not run (%s)' % ', '.join(
            os.path.relpath(p, REPO) for p in tdeck if not os.path.isfile(p)))
    sec = []
    for section, want in (('sf', False), ('fs_mm', False), ('ss_mm', True)):
        try:
            BN.instrument('X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n', SEED_FAM, 'arb', 1e-9, 'case_' + section,
                          25.0, section)
            got_ok, why = True, 'accepted'
        except SystemExit as e:
            got_ok, why = False, str(e)
        sec.append((got_ok == want and (want or 'only fitted corners' in why), '%s: %s' % (section, why)))
    res('corner/section_sf', all(o for o, _ in sec), '; '.join(m for _, m in sec))
    (rok_, rmsg), (sok, smsg) = inprocess_corner(BN, 'clean')
    res('corner/inprocess', rok_ and sok, 'scripts/noise/benchnoise.py: ring at ff: %s; %s' % (rmsg, smsg))
    # the damaged copy: benchnoise.py with the corner not passed
    ddir = os.path.join(OUT, 'damaged_benchnoise')
    shutil.rmtree(ddir, ignore_errors=True)
    os.makedirs(ddir)
    shutil.copy(os.path.join(HERE, 'benchnoise.py'), ddir)
    p = subprocess.run(['patch', '-p0', '--no-backup-if-mismatch', os.path.join(ddir, 'benchnoise.py')],
                       stdin=open(os.path.join(CASES, 'corner_not_passed.patch')), capture_output=True, text=True)
    if p.returncode != 0:
        res('faults/noise_corner_not_passed', False, 'tests/cases/noise/corner_not_passed.patch does not apply: %s' % (
            (p.stdout + p.stderr).strip()[-200:]))
    else:
        bad_bn = load_module('benchnoise_corner_not_passed', os.path.join(ddir, 'benchnoise.py'))
        (rok_, rmsg), (sok, smsg) = inprocess_corner(bad_bn, 'damaged')
        res('faults/noise_corner_not_passed', not (rok_ and sok), '%s: ring at ff: %s; %s' % (
            'caught' if not (rok_ and sok) else 'NOT caught', rmsg, smsg))
    # ---- damaged copies
    base = decks['store_srampuf'][0]
    if os.path.isfile(base + '.orig'):
        for kind in ('source_removed', 'trnoise_added', 'reseed_removed', 'section_changed', 'window_removed'):
            p = os.path.join(OUT, 'damaged_%s.sp' % kind)
            open(p + '.orig', 'w').write(damaged(base, kind))
            ok, msg = audit_decks([p], key='srampuf')
            res('faults/noise_deck_%s' % kind, not ok, ('caught: ' if not ok else 'NOT caught: ') + msg)
    else:
        res('faults/noise_deck_damaged', False, 'no deck of run a to damage')
    ph = scan_sources([os.path.join(CASES, 'old_injection.py.txt')])
    res('faults/noise_source_probe', len(ph) == 2, 'tests/cases/noise/old_injection.py.txt (the two trnoise source lines '
        'of the benches before issue 24): %d of 2 caught' % len(ph))
    nfam = sum(all(fam_ok[m] for m in members) for members in FAMILIES.values()) if src_ok else 0
    res('benches/families', nfam == len(FAMILIES), '%d of %d families use devnoise on every transistor (%s)%s' % (
        nfam, len(FAMILIES), ', '.join(f for f, m in FAMILIES.items() if all(fam_ok[x] for x in m)),
        '' if src_ok else '; another noise source in the scripts: none counted'))
    # the counts reports/targets.tsv reads (noise_seeded_repeat, noise_model_benches)
    lines.append('REPEAT %d tests (seeded repeat, other seed, changed seed caught)' % nrep)
    lines.append('FAMILIES %d of %d bench families on devnoise' % (nfam, len(FAMILIES)))
    lines.append('INFO noise/benches: %.0f s wall (%d jobs); run seconds %s' % (
        time.time() - t0, a.jobs, ', '.join('%s %.0f' % (k, v[2]) for k, v in got.items())))
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
