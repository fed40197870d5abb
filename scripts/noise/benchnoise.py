"""Seeded device noise in the benches (issue 24 parts 1 and 4).

One noise model everywhere: every noisy bench puts the bias-following
drain-current source of scripts/noise/devnoise.py on every transistor of its
deck (the cells' and the bench's own: a bias diode, a kit load inverter) and
nothing else.  The benches:

  scripts/store/mc.py   srampuf_1/_2 banks, cspuf_1 bank (and through them
                        scripts/stability/stability.py)
  scripts/arb/mc.py     arbiter chain (arbsw_2 x 16 + arblatch_1), ropuf_1 rings
                        (and through it scripts/stability/stability.py)
  scripts/store/trng.py acmira__trng_1
  scripts/store/fresh.py the srampuf_1 bank on its header, drivers and kit loads

Each takes `--noise-seed S`: 0 (the default) = no noise, and the deck is the
noise-free one byte for byte; S != 0: the bench netlist goes through
devnoise.instrument() and every transient of the deck gets its own seed,

    eval_seed(S, k1, k2, ...) = 1 + (sha256("acmira-devnoise|S|k1|k2|...")[0:4] as a
                                     big-endian integer) mod (2^31 - 1)

set by devnoise.reseed_lines (altermod of the noise model cards) after the
mismatch draw (`setseed <instance>` + `reset`) and before the `tran`.  The keys
name the evaluation (what each bench uses is in its own docstring: instance
seed, repetition, challenge, corner, transient); two evaluations of a run get
the same noise only when they are meant to be the same evaluation (a repeat
draw checks exactly that).  devnoise draws nothing from ngspice's generator,
so the mismatch draws are those of the noise-free deck, and the same S gives
the same samples on every run, bit for bit.

Corners: each bench passes instrument() the model section its deck loads
(tt_mm, ss_mm, ff_mm, ...); the noise cards then carry that corner's fits
(devnoise_params.json: params, params_ss, params_ff), a transistor without a
fit there is refused naming the cell, the device and the rule, and so is a
section without fits (sf, fs): the bench's run FAILs with that line and a
non-zero exit.  audit() checks every card of a deck against the corner of its
.lib line (card_check).

The noise sample time NT of each bench (devnoise: white density flat to about
0.1/NT, a time step of at most NT/2) follows from its decision node's
bandwidth f_n = g / (2 pi C), measured by scripts/noise/cost.py --only bandwidth
(the node self-biased at its trip point, tt 25 C, extracted netlist, g and C
from an .ac admittance; make noise-report quotes its lines).  A first-order
node of bandwidth f_n driven by the unit source of NT keeps the share
F(f_n NT) of the variance a flat source gives (94 % at 0.022, 91 % at 0.035,
90 % at 0.038, 77 % at 0.098; cost.py prints it).  The rule: f_n NT <= 0.04 at
the bench's decision point (F >= 90 %, the noise amplitude within 5 %), and no
finer (a smaller NT costs time steps in every transient).

The same rule at the nodes a bench holds through a switch (issue 39): a node
held through a conducting clear, precharge or enable device has that device's
bandwidth (4.8-14.6 GHz on the cells' own nodes, scripts/noise/validate.py
section 6), and what it keeps when the switch opens seeds the decision.  So the
benches that release such a node run NT_HELD (f_n NT <= 0.04 there) in a window
around each release (window(): from HOLD_PRE before the switch starts to open
to HOLD_POST after), NT elsewhere; the element switches its white sample time
in the window (devnoise.va ntf, tf0, tf1, tfp).  validate.py checks each held
node at NT_HELD and each decision node at NT against the kit's .noise, and the
release itself (section 8).
"""
import hashlib
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import devnoise as DN  # noqa: E402

# the noise sample time of each bench (s): the largest multiple of 5 ps with
# f_n NT <= 0.04 at its decision node (f_n: scripts/noise/cost.py --only bandwidth, tt 25 C)
NT = {
    # latch Q/QB while VSW ramps: f_n 0.16 GHz at VSW 1.25 V (median decision of
    # the make mc bank), 1.74 GHz at 1.54 V (its 90th percentile): 0.035
    'srampuf': 20e-12,
    # the same srampuf_1 latch on its header (VSW rises through the header): as srampuf
    'fresh': 20e-12,
    # latch Q/QB racing with EN high, the foot starved by VBN: f_n 1.1 GHz: 0.039
    'cspuf': 35e-12,
    # latch Q/QB evaluating at the full supply: f_n 3.38 GHz: 0.034
    'trng': 10e-12,
    # ring stage output with its fan-out: f_n 3.79 GHz: 0.038
    'ro': 10e-12,
    # stage output YT of arbsw_2 along the chain (the next stage as load): f_n 2.5 GHz:
    # 0.038.  The arblatch_1 nodes (f_n 9.8 GHz: 0.15, 68 % of the variance) decide
    # only races closer than the chain's own jitter; NT 4 ps there would quadruple
    # the time steps of every arbiter transient
    'arb': 15e-12,
}


# The nodes a bench holds through a switch and then releases (a clear or precharge
# device opening, the ring's enable): while held, such a node's bandwidth is that of
# the conducting switch, far above the decision node's (scripts/noise/validate.py,
# bench nodes: the node held at the rail and at mid-rail gate, its f_n and the kit's
# variance), and the kT/C it keeps at the release seeds the decision.  The white
# sample time there is NT_HELD, the largest multiple of 2.5 ps with f_n NT <= 0.04
# at the held node with the gate at the rail, in a window from HOLD_PRE before the
# switch starts to open to HOLD_POST after it has opened (HOLD_PRE: at least six time
# constants of the slowest held node, so that it reaches the fine sample time's
# variance before the release).
NT_HELD = {
    # Q held by its clear nfet (CLR at the rail, VSW 0): f_n 14.6 GHz
    'srampuf': 2.5e-12,
    'fresh': 2.5e-12,
    # Q held by its precharge pfet (EN 0): f_n 4.84 GHz
    'cspuf': 7.5e-12,
    # Q held by its precharge pfet (CLK 0): f_n 5.09 GHz
    'trng': 7.5e-12,
    # stage 0 output held high by its enable pfet (EN 0), stage 1 as load
    'ro': 2.5e-12,
}
HOLD_PRE = 0.2e-9
HOLD_POST = 0.1e-9


def window(fam, release):
    """(ntf, tf0, tf1, tfp) of bench FAM whose switch opens from release[0] to release[1] (s),
    again every release[2] s when given (a bench of several readouts), or None when the
    bench holds no node through a switch (NT_HELD has no entry)."""
    if release is None:
        if fam in NT_HELD:
            raise SystemExit('FAIL noise: bench %s holds a node through a switch (NT_HELD) but gave no '
                             'release time (rule: the fine window around every release)' % fam)
        return None
    if fam not in NT_HELD:
        raise SystemExit('FAIL noise: bench %s gave a release time but has no held-node sample time '
                         '(benchnoise.NT_HELD)' % fam)
    t0 = max(0.0, release[0] - HOLD_PRE)
    return (NT_HELD[fam], t0, release[1] + HOLD_POST, release[2] if len(release) > 2 else 0.0)


def eval_seed(base, *keys):
    """The noise seed of one evaluation: a deterministic hash of the bench's
    --noise-seed and the keys naming the evaluation, in 1 .. 2^31 - 1."""
    if not base:
        raise ValueError('eval_seed: noise seed 0 means no noise')
    h = hashlib.sha256(('acmira-devnoise|%d|' % int(base) + '|'.join(str(k) for k in keys)).encode()).digest()
    return 1 + int.from_bytes(h[:4], 'big') % (2 ** 31 - 1)


def inline_includes(text):
    """The netlist with every `.include <file>` replaced by the file's text from
    its first `.subckt` on (devnoise.instrument rewrites text, not files)."""
    out = []
    for line in text.splitlines():
        m = re.match(r'^\.include\s+(\S+)\s*$', line.strip(), re.I)
        if m:
            t = open(m.group(1).strip('"\'')).read()
            k = t.find('.subckt')
            out.append(t[k:] if k >= 0 else t)
        else:
            out.append(line)
    return '\n'.join(out)


# the model sections with noise fits: tt (devnoise_params.json "params"), ss and ff
# ("params_ss", "params_ff"; 25 C, the cold and hot sets are tt's).  sf, fs and any
# other section have none: a bench loading one is refused
CORNERS = ('tt', 'ss', 'ff')


def corner_of(section, cell):
    """The noise corner of the model section a bench loads (tt, tt_mm -> tt; ss, ss_mm
    -> ss; ff, ff_mm -> ff); any other section is refused naming the rule."""
    c = re.sub(r'_mm$', '', str(section).strip().lower())
    if c not in CORNERS:
        raise SystemExit('FAIL noise: %s: the bench loads model section %s, which has no noise fits (fits for %s; '
                         'rule: only fitted corners)' % (cell, section, ', '.join(CORNERS)))
    return c


def section_of(lines):
    """The model section of a deck's `.lib <file> <section>` line (one only)."""
    secs = [l.split()[-1] for l in lines if re.match(r'^\.lib\s+\S+\s+\S+\s*$', l.strip(), re.I)]
    if len(secs) != 1:
        raise SystemExit('FAIL noise: %d .lib lines in the deck, one expected (rule: the bench names its model '
                         'section)' % len(secs))
    return secs[0]


def instrument(text, base, fam, tstop, cell, temp, corner, release=None):
    """The bench netlist TEXT (no analyses) with a devnoise source on every
    transistor; the model cards carry eval_seed(base, 'card') until the first
    reseed.  fam: the bench's key in NT (its sample time) and NT_HELD; release:
    (start, end[, period]) of the time its switch opens (s), for a bench in NT_HELD.
    temp: the bench's temperature (C; devnoise refuses one outside a
    device's fitted temperatures).  corner: the model section the bench loads
    (tt, ss, ff, with or without _mm): the cards carry that corner's fits, a
    device without one there is refused (devnoise), and so is a section without
    fits (sf, fs, ...).  Refuses a netlist without transistors (nothing would be
    noisy)."""
    if fam not in NT:
        raise SystemExit('FAIL noise: %s: no sample time for bench %r (benchnoise.NT)' % (cell, fam))
    txt, n = DN.instrument(inline_includes(text), temp=float(temp), nt=NT[fam], seed=eval_seed(base, 'card'),
                           tstop=tstop, cell=cell, corner=corner_of(corner, cell), fine=window(fam, release))
    if n == 0:
        raise SystemExit('FAIL noise: %s: --noise-seed %d but the deck has no transistor lines '
                         '(rule: devnoise on every transistor)' % (cell, base))
    return txt


def reseed(text, seed):
    """.control lines giving every noise model of the instrumented TEXT the seed."""
    lines = DN.reseed_lines(text, seed)
    if not lines:
        raise SystemExit('FAIL noise: no devnoise model cards to reseed (rule: reseed an instrumented deck)')
    return lines


# ---- deck audit (make test: build/noise_repeat.result counts the families)
FET_RE = re.compile(r'^X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S*fet\S*', re.I)
NZ_RE = re.compile(r'^Nnz\d+\s', re.I)
# independent noise sources ngspice has (TRNOISE/TRRANDOM on V/I sources) and
# the B-source route (a `random`/`gauss`-like function in an expression)
OTHER_NOISE_RE = re.compile(r'\b(trnoise|trrandom)\s*\(|^\s*B\S*\s.*\b(sgauss|sunif|sexp|spoisson)\s*\(', re.I)


def audit(deck):
    """What one deck text holds: transistor lines (fets), devnoise elements (nz),
    transistors whose drain or source is not behind a devnoise sense branch (bare), lines
    of any other noise source (other), pre_osdi lines loading devnoise (osdi),
    the noise model cards (models), and per control-block `tran` the seed every
    model was given since the previous tran (seeds: one entry a tran, None when
    a model was not reseeded before it), the deck's model section and the
    cards that do not carry its corner's fit (card_check), and the fine windows
    of the cards (windows: a set of (ntf, tf0, tf1, tfp), None for a card without)."""
    fets, nz, other, osdi, drains = 0, 0, [], 0, {}
    models = re.findall(r'^\.model\s+(nzm_\S+)\s+devnoise', deck, re.M)
    seeds, pending = [], {}
    for line in deck.splitlines():
        s = line.strip()
        if FET_RE.match(s):
            fets += 1
            drains[s.split()[0]] = (s.split()[1], s.split()[3])
        elif NZ_RE.match(s):
            nz += 1
        if OTHER_NOISE_RE.search(s):
            other.append(s[:120])
        if re.match(r'^pre_osdi\s+\S*devnoise\.osdi\s*$', s):
            osdi += 1
        m = re.match(r'^altermod\s+(nzm_\S+)\s+seed=(\d+)\s*$', s)
        if m:
            pending[m.group(1)] = int(m.group(2))
        if re.match(r'^tran\s', s, re.I):
            got = {pending.get(mn) for mn in models}
            seeds.append(got.pop() if len(got) == 1 and None not in got else None)
            pending = {}
    bare = sorted(k for k, (d, src) in drains.items() if not (d.startswith('nzd') and src.startswith('nzs')))
    section, cards = card_check(deck) if models else (None, [])
    # the fine windows of the cards: (ntf, tf0, tf1, tfp) of each card, None without one
    windows = set()
    for card in re.findall(r'^\.model\s+nzm_\S+\s+devnoise\s.*$', deck, re.M):
        w = [re.search(r'\s%s=(\S+)' % k, card) for k in ('ntf', 'tf0', 'tf1', 'tfp')]
        windows.add(tuple(float(x.group(1)) for x in w) if all(w) else None)
    return dict(fets=fets, nz=nz, bare=bare, other=other, osdi=osdi, models=models, seeds=seeds,
                section=section, cards=cards, windows=windows)


def card_values(deck):
    """{noise model name: {card parameter: value}} of an instrumented deck."""
    out = {}
    for m in re.finditer(r'^\.model\s+(nzm_\S+)\s+devnoise\s+(.*)$', deck, re.M):
        out[m.group(1)] = dict((k.lower(), float(v)) for k, v in re.findall(r'(\w+)=(\S+)', m.group(2)))
    return out


def card_check(deck, params=None):
    """(model section, problems): every noise model card of DECK against the fit of its
    device at the corner of the model section the deck loads (its .lib line): the card's
    constants must be devnoise.card_params of that corner's fit (a card of another corner,
    or of none, is a problem naming the card)."""
    P = params or DN.load_params()
    try:
        section = section_of(deck.splitlines())
        corner = corner_of(section, 'deck')
    except SystemExit as e:
        return None, [str(e)]
    names = {DN.model_name(typ, e['params']): (typ, e['params']) for typ in P for e in P[typ]}
    bad = []
    for m in re.finditer(r'^\.model\s+(nzm_\S+)\s+devnoise\s+(.*)$', deck, re.M):
        mn, rest = m.group(1), m.group(2)
        if mn not in names:
            bad.append('card %s: no fitted device of that name' % mn)
            continue
        typ, p0 = names[mn]
        par = DN.pick(P, typ, p0['w_fit'], p0['l_fit'], corner)
        if par is None:
            bad.append('card %s: no %s fit, yet in a %s deck' % (mn, corner, section))
        elif not (rest + ' ').startswith(DN.card_params(par) + ' '):
            other = [c for c in CORNERS if c != corner and DN.pick(P, typ, p0['w_fit'], p0['l_fit'], c)
                     and (rest + ' ').startswith(DN.card_params(DN.pick(P, typ, p0['w_fit'], p0['l_fit'], c)) + ' ')]
            bad.append('card %s in a %s deck carries %s' % (mn, section, ('the %s fit' % other[0]) if other
                                                             else 'constants of no fit'))
    return section, bad
