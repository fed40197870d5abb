#!/usr/bin/env python3
"""Monte-Carlo of the arbiter-PUF macro acmira__arbpuf64 (macro/), tt_mm, 25 C.

SPICE: the per-cell parasitic extractions (build/cells/<cell>/<cell>.pex.spice)
chained as the macro's structural netlist macro/acmira__arbpuf64.v connects
them (not a full-macro extraction: routing wires between the cells are not in
the deck): NHDR acmira__hdrtg_2 in parallel (EN high) make VSW from VPWR; 64
acmira__arbsw_2 and acmira__arblatch_1 run on VSW (rails and wells).  One
edge enters A and B of stage 0 together (the macro pin TRIG, through two
identical 1 ohm resistors).  Response bit = 1 when Q ends low (the top path,
into latch input A, won), as scripts/arb/mc.py.

A 64-stage transient takes tens of seconds (about 1000 devices with their
mismatch, 10 ns), so 32 instances x 64 challenges (2048 transients) are not
all simulated.  Responses come from a delay model calibrated per instance
(`setseed k; reset`) by chained-SPICE transients of the whole deck: the
periodic challenge patterns of tests/cases/arb/macro_calib.txt (all 0, all 1,
01.., 10.., and the four phases of 0011..), with the 50 % crossing of every
stage output T[k], B[k] measured.  The edge polarity at stage k is the same
whatever the challenge, so each transient gives every stage's differential
delay D = d(to YB) - d(to YT) and the separation s of the two edges entering
it.  Model (see `fit`, `model_bit`):
    gap[k+1] = s_k + D0[k, C[k]C[k+1]] + g(s_k),  s_k = +gap[k] (C[k]=0) or -gap[k]
with gap = t(B) - t(A), gap[0] = 0, D0 four values per stage (straight or
crossed, and which mux of the next stage the outputs drive) and g a
piecewise-linear function of the edge separation (the racing edges interact:
a lead grows by up to 3-4 ps a stage at |s| = 50-130 ps, nothing at s = 0
and beyond 250 ps).  The periodic patterns show every stage each (C[k],
C[k+1]) pair twice at different separations, so D0 and g are fitted per
instance by least squares.  Bit = 1 when gap at the latch > 0 (latch bias 0).

Why: the previous additive model (four path delays per stage from the
all-straight and all-crossed transients only) failed the full-SPICE check
(50 of 64 bits, arrival error up to 199 ps): measured along the chain, its
per-stage error follows the separation of the entering edges (mean -4.7 ps a
stage at s = -150..-80 ps, +1.8 ps at +80..+150 ps, ~0 at |s| < 5 ps; the
calibration transients themselves run at separations up to 220 ps, so their
delays carry that term too), while the neighbour-bit context alone
did not reduce the error.  The interaction stays with an ideal VSW source in
place of the headers and with a 1 pF capacitor on every stage's internal CB
node, so it is neither the header supply nor the shared select gate.

Check of the method: for NV instances from NINST//2 on (16..23 of 32) x the first NVC challenges
(none a calibration pattern) the full chained SPICE transient (latch
included) is run as well; the model bits must agree with it on >= 90 % of at
least 128 cases and the arrival-difference sign on >= 90 %; the arrival error
distribution is reported, and the previous additive model on the same cases
as a control.  Reproducibility: instance 0 is drawn again in another process
and the arrivals of its first two calibration transients must repeat to
0.1 ps.  Decks as `plan` lays them out, NPROC at once; MC_REUSE=1 reads back
the results of byte-identical decks from their logs, MC_NORUN=1 runs nothing
new and reports what the finished decks give (the completeness check then
FAILs).  KLU solver.

Energy per response bit (tt, nominal): one evaluation (edge up, race, latch
decides, edge down, chain back at rest) with the headers on: energy from
VPWR (through the headers) + from the edge source; plus one EN on/off cycle
of the headers with the chain as their load (the switched domain charged
and left to float), per readout if the macro is powered only to read.

usage: mc_macro.py [NINST] [report.md]     env NPROC (default 2)
"""
import sys, os, itertools, time, math
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import *

NST = int(os.environ.get("MC_NST", "64"))   # MC_NST: smoke tests of the script only
NHDR = 2
STAGE, LATCH, HDR = "acmira__arbsw_2", "acmira__arblatch_1", "acmira__hdrtg_2"
NPROC = int(os.environ.get("NPROC", "2"))
STEP = 20e-12

_run = run
REUSED, NOTRUN = [], []
def run(name, deck):
    """arbsim.run, or with MC_REUSE=1 the results of an earlier run of the
    identical deck (build/arb/<name>/deck.sp.orig byte-equal: the deck as
    given to the runner) read from its log, which must pass the runner's
    checks again (every transient reached its stop)."""
    d = os.path.join(ROOT, "build", "arb", name)
    orig, logf = os.path.join(d, "deck.sp.orig"), os.path.join(d, "deck.log")
    if os.environ.get("MC_REUSE") == "1" and os.path.isfile(logf) and os.path.isfile(orig) \
            and open(orig).read() == deck:
        log = open(logf).read()
        sim.check_log(log, sim.instrument(deck)[1], f"deck {d}/deck.sp (log {logf})")
        res = results(log)
        if res:
            print(f"INFO arb/mc_macro reused {name} (identical deck)")
            REUSED.append(name)
            return res, 0.0
    if os.environ.get("MC_NORUN") == "1":
        print(f"INFO arb/mc_macro not run {name} (MC_NORUN=1)")
        NOTRUN.append(name)
        return None
    return _run(name, deck)

def challenges():
    with open(os.path.join(ROOT, "tests", "cases", "arb", "challenges64.txt")) as f:
        ch = [l.strip()[:NST] for l in f if l.strip() and not l.startswith("#")]
    assert all(len(c) == NST and set(c) <= set("01") for c in ch), "bad challenge line"
    return ch

def macro(section, vin="PWL(0 0 0.5n 0 0.55n 1.8)", ven="1.8"):
    net = [header(section, [STAGE, LATCH, HDR]), ".option klu",
           f"VEN EN 0 {ven}", f"VIN IN 0 {vin}", "RA IN T0 1", "RB IN B0 1"]
    net += [f"XH{h} EN VSW VPWR VGND VPWR VGND {HDR}" for h in range(NHDR)]
    for k in range(NST):
        net.append(f"XS{k} T{k} B{k} C{k} T{k+1} B{k+1} VSW VGND VSW VGND {STAGE}")
        net.append(f"VC{k} C{k} 0 0")
    net.append(f"XL T{NST} B{NST} Q QN VSW VGND VSW VGND {LATCH}")
    return net

def setch(c):
    return [f"alter VC{k} dc={1.8 if b == '1' else 0}" for k, b in enumerate(c)]

def chain_delay():
    net = macro("tt") + [".control", "tran 5p 12n",
        "meas tran tin when v(in)=0.9 rise=1",
        f"meas tran tt when v(t{NST})=0.9 cross=1", f"meas tran tb when v(b{NST})=0.9 cross=1",
        "meas tran tq when v(q)=0.9 fall=1", "meas tran tqn when v(qn)=0.9 fall=1",
        "let vmin = minimum(v(vsw))",
        "echo RES $&tin $&tt $&tb $&vmin", "echo RES Q $&tq", "echo RES QN $&tqn", ".endc", ".end"]
    res, t = run("mcm_delay", "\n".join(net) + "\n")
    tin, tt, tb, vmin = map(float, res[0])
    tq = min(float(r[1]) for r in res[1:] if len(r) > 1)
    return tin, tt, tb, tq, vmin

def meas_lines(tag):
    out = ["meas tran tin when v(in)=0.9 rise=1"]
    for k in range(1, NST + 1):
        out += [f"meas tran t{k} when v(t{k})=0.9 cross=1", f"meas tran b{k} when v(b{k})=0.9 cross=1",
                f"echo RES {tag} {k} $&t{k} $&b{k} $&tin"]
    return out

def calib_patterns():
    with open(os.path.join(ROOT, "tests", "cases", "arb", "macro_calib.txt")) as f:
        per = [l.strip() for l in f if l.strip() and not l.startswith("#")]
    assert per and all(set(p) <= set("01") for p in per), "bad calibration line"
    return [(p * NST)[:NST] for p in per]

# ---- the delay model -------------------------------------------------------
# Stage k of a challenge c is described by its differential delay
#   D = d(edge to YB) - d(edge to YT)
# which depends on the stage (mismatch), on c[k] (straight/crossed) and on
# c[k+1] (which mux of stage k+1, i.e. which devices, the outputs load), plus
# an interaction of the two racing edges inside the chain: the per-stage D
# moves with the separation s = t(edge into the YB path) - t(edge into the YT
# path) of the edges entering the stage (a lead grows: g(s) has the sign of s,
# about 3-4 ps a stage at |s| = 50..130 ps, back to 0 beyond 250 ps), so
#   gap[k+1] = s_k + D0[k, c[k]c[k+1]] + g(s_k),  s_k = +-gap[k] (c[k] = 0/1),
# gap = t(B) - t(A) at the stage inputs, gap[0] = 0.  Per instance D0 (4 per
# stage) and g (piecewise linear in s on the knots KN, g(0) = 0) are fitted by
# least squares to the per-stage delays of the calibration transients.
KN = [-400, -250, -180, -130, -100, -70, -45, -25, -12, 0, 12, 25, 45, 70, 100, 130, 180, 250, 400]   # ps

def ctx(c, k):
    return c[k] + (c[k + 1] if k + 1 < len(c) else "L")

def hat(s):
    """piecewise-linear basis (knot 0 left out: g(0) = 0); s in ps, clipped to the knot range."""
    s = min(max(s, KN[0]), KN[-1])
    v = [0.0] * len(KN)
    i = min(max(next(j for j in range(1, len(KN)) if s <= KN[j]) - 1, 0), len(KN) - 2)
    f = (s - KN[i]) / (KN[i + 1] - KN[i])
    v[i] += 1 - f; v[i + 1] += f
    del v[KN.index(0)]
    return v

def stage_obs(arr, c):
    """arr: [(t(T[k]), t(B[k])) for k = 0..NST] of one transient -> [(key, s, D)] in ps."""
    out = []
    for k in range(NST):
        (t0, b0), (t1, b1) = arr[k], arr[k + 1]
        dyt, dyb = (t1 - t0, b1 - b0) if c[k] == "0" else (t1 - b0, b1 - t0)
        s = (b0 - t0) if c[k] == "0" else (t0 - b0)
        out.append(((k, ctx(c, k)), s * 1e12, (dyb - dyt) * 1e12))
    return out

def fit(obs):
    """obs: [(key, s, D)] of one instance -> model {D0: {key: ps}, g: [ps at KN without 0], rms: ps}."""
    import numpy as np
    keys = sorted({o[0] for o in obs}); ki = {k: i for i, k in enumerate(keys)}
    nk, ng = len(keys), len(KN) - 1
    X = np.zeros((len(obs), nk + ng)); y = np.zeros(len(obs))
    for r, (key, s, dd) in enumerate(obs):
        X[r, ki[key]] = 1.0
        X[r, nk:] = hat(s)
        y[r] = dd
    lam = 1e-3          # tiny ridge: knots the data never reaches stay at 0
    sol = np.linalg.lstsq(np.vstack([X, lam * np.eye(nk + ng)]), np.concatenate([y, np.zeros(nk + ng)]), rcond=None)[0]
    rms = float(np.sqrt(np.mean((y - X @ sol) ** 2)))
    return {"D0": {k: float(sol[ki[k]]) for k in keys}, "g": [float(x) for x in sol[nk:]], "rms": rms}

def g_of(m, s):
    return sum(a * b for a, b in zip(hat(s), m["g"])) if m.get("g") else 0.0

def model_bit(m, c):
    """returns (bit, t(B)-t(A) at the latch inputs in s); bit 1 = top path first."""
    gap = 0.0
    for k in range(NST):
        s = gap if c[k] == "0" else -gap
        gap = s + m["D0"][(k, ctx(c, k))] + g_of(m, s)
    return (1 if gap > 0 else 0), gap * 1e-12

def additive(arrs, cal):
    """the previous method (control): four path delays per stage from the all-straight and
    all-crossed transients, no neighbour context, no interaction -> a model for model_bit."""
    st, cr = arrs[cal.index("0" * NST)], arrs[cal.index("1" * NST)]
    D0 = {}
    for k in range(NST):
        d0 = (st[k + 1][1] - st[k][1]) - (st[k + 1][0] - st[k][0])
        d1 = (cr[k + 1][1] - cr[k][0]) - (cr[k + 1][0] - cr[k][1])
        for n in "01L":
            D0[(k, "0" + n)], D0[(k, "1" + n)] = d0 * 1e12, d1 * 1e12
    return {"D0": D0, "g": None}

# ---- the simulations -------------------------------------------------------
def inst_block(i, s, cal, val, ch, tstop, cp=None):
    """one instance: calibration transients (per-stage crossings; the patterns cp, default all)
    and full-SPICE checks (latch)."""
    ctl = [f"setseed {s}", "reset"]
    for p, c in enumerate(cal):
        if cp is not None and p not in cp:
            continue
        ctl += setch(c) + [f"tran {STEP:.1e} {tstop:.3e}"] + meas_lines(f"C {i} {p}") + ["destroy all"]
    for j in val:
        ctl += setch(ch[j])
        ctl += [f"tran {STEP:.1e} {tstop:.3e}", "let qe = v(q)[length(v(q))-1]",
                "let qne = v(qn)[length(v(qn))-1]",
                f"meas tran ta when v(t{NST})=0.9 cross=1", f"meas tran tb when v(b{NST})=0.9 cross=1",
                f"echo RES V {i} {j} $&qe $&qne $&ta $&tb", "destroy all"]
    return ctl

def plan(ninst, nvc, cal):
    """the decks: (name, [(tag, seed, calibration patterns or None = all, validation challenges)]).
    The first three quarters of the instances calibrated DECK // len(cal) to a deck (mcm_<n>), the
    validation instances (from ninst // 2 on) one a deck with their full-SPICE checks only
    (mcm_v<i>; they are among the calibrated ones), the last quarter two a deck (mcm_c<a>_<b>),
    the redraw of instance 0 (its first two calibration patterns) at the end of the first deck of the last quarter.
    Run order: validation, last quarter, first three quarters."""
    nv = min(NV, ninst)
    vinst = list(range(ninst // 2, ninst // 2 + nv)) if ninst >= 2 * nv else list(range(ninst - nv, ninst))
    nb = ninst * 3 // 4
    per = max(1, DECK // len(cal))
    base = [(f"mcm_{n}", [(i, i + 1, None, []) for i in range(a, min(a + per, nb))])
            for n, a in enumerate(range(0, nb, per))]
    late = [(f"mcm_c{a}_{min(a + 1, ninst - 1)}", [(i, i + 1, None, []) for i in range(a, min(a + 2, ninst))])
            for a in range(nb, ninst, 2)]
    redraw = (ninst, 1, [0, 1], [])
    (late or base)[0][1].append(redraw)
    vd = [(f"mcm_v{i}", [(i, i + 1, [], list(range(nvc)))]) for i in vinst]
    return vd + late + base, vinst, redraw

def simulate(decks, ch, cal, tstop):
    """runs the decks (NPROC at once); MC_NORUN=1: only read back decks already run (MC_REUSE)."""
    def one(nd):
        name, d = nd
        ctl = [".control"]
        for i, s, cp, val in d:
            ctl += inst_block(i, s, cal, val, ch, tstop, cp)
        ctl += [".endc", ".end"]
        return run(name, "\n".join(macro("tt_mm") + ctl) + "\n")
    with ThreadPoolExecutor(NPROC) as ex:
        out = [o for o in ex.map(one, decks) if o is not None]
    arr, val, bad = {}, {}, []
    for res, _ in out:
        for r in res:
            try:
                if r[0] == "C":
                    i, p, k, t, b, tin = int(r[1]), int(r[2]), int(r[3]), float(r[4]), float(r[5]), float(r[6])
                    arr.setdefault(i, {}).setdefault(p, {0: (0.0, 0.0)})[k] = (t - tin, b - tin)
                elif r[0] == "V":
                    val[(int(r[1]), int(r[2]))] = tuple(map(float, r[3:7]))
            except (ValueError, IndexError):
                bad.append(" ".join(r))
    arrs = {i: [[m[p][k] for k in range(NST + 1)] for p in range(len(cal))] for i, m in arr.items()
            if all(len(m.get(p, {})) == NST + 1 for p in range(len(cal)))}
    return arrs, arr, val, bad

def energy(ch0, tstop):
    """tt: (a) one evaluation with the headers on; (b) one header EN cycle loaded by the chain."""
    t1 = tstop
    net = macro("tt", vin=f"PWL(0 0 0.5n 0 0.55n 1.8 {t1:.3e} 1.8 {t1+0.05e-9:.3e} 0)")
    net += [".control"] + setch(ch0) + [f"tran {STEP:.1e} {2*t1+1e-9:.3e}",
            "let ed = -integ(v(vpwr)*i(vdd))", "let ei = -integ(v(in)*i(vin))",
            "let e1 = ed[length(ed)-1]", "let e2 = ei[length(ei)-1]",
            "echo RES $&e1 $&e2", ".endc", ".end"]
    r, _ = run("mcm_energy_eval", "\n".join(net) + "\n")
    e_eval = float(r[0][0]) + float(r[0][1])
    net = macro("tt", vin="0", ven="PWL(0 0 0.5n 0 0.52n 1.8 8n 1.8 8.02n 0)")
    net += [".control"] + setch(ch0) + ["tran 20p 16n",
            "let ed = -integ(v(vpwr)*i(vdd))", "let ei = -integ(v(en)*i(ven))",
            "let e1 = ed[length(ed)-1]", "let e2 = ei[length(ei)-1]",
            "echo RES $&e1 $&e2", ".endc", ".end"]
    r, _ = run("mcm_energy_en", "\n".join(net) + "\n")
    e_en = float(r[0][0]) + float(r[0][1])
    return e_eval, e_en

def stats(rows):
    ones = sum(map(sum, rows)) / sum(map(len, rows))
    hd = [sum(a != b for a, b in zip(x, y)) / len(x) for x, y in itertools.combinations(rows, 2)]
    return ones, (sum(hd) / len(hd) if hd else float("nan"))

NV, NVC, TIE, DECK = 8, 16, 2e-12, 48

def pct(v, q):
    v = sorted(v)
    return v[min(len(v) - 1, int(q * len(v)))]

if __name__ == "__main__":
    ninst = int(sys.argv[1]) if len(sys.argv) > 1 else 32
    nch = int(os.environ.get("NCH", "64"))
    ch = challenges()[:nch]
    cal = calib_patterns()
    nvc = min(NVC, len(ch))
    decks, vinst, redraw = plan(ninst, nvc, cal)
    nv = len(vinst)
    assert not set(cal) & set(ch[:nvc]), "a validation challenge equals a calibration pattern"
    t0 = time.time()
    tin, tt, tb, tq, vmin = chain_delay()
    tstop = tq + (tq - (tt + tb) / 2) + 1.0e-9      # latch decision time doubled, + 1 ns for slow races
    e_eval, e_en = energy(ch[0], tstop)
    arrs, arr, val, bad = simulate(decks, ch, cal, tstop)
    rd = arr.get(redraw[0], {})
    rarr = {p: [rd[p][k] for k in range(NST + 1)] for p in redraw[2] if len(rd.get(p, {})) == NST + 1}
    if bad:
        raise SystemExit(f"FAIL arb/mc_macro: unparsed results: {bad[:5]}")
    done = [i for i in range(ninst) if i in arrs]     # calibrated instances (all of them unless MC_NORUN cut the run)
    val = {k: v for k, v in val.items() if k[0] in arrs}
    if not done:
        raise SystemExit("FAIL arb/mc_macro: no instance calibrated")
    models = {i: fit([o for c, a in zip(cal, arrs[i]) for o in stage_obs(a, c)]) for i in done}
    bits, gap = {}, {}
    for i in done:
        for j, c in enumerate(ch):
            bits.setdefault(i, {})[j], gap[(i, j)] = model_bit(models[i], c)
    rows = [[bits[i][j] for j in range(len(ch))] for i in done]
    ones, hd = stats(rows)
    drep = max(abs(x - y) for p in redraw[2] for a, b in zip(arrs[0][p], rarr[p]) for x, y in zip(a, b)) \
        if 0 in arrs and len(rarr) == len(redraw[2]) else float("inf")
    near = sum(abs(g) < TIE for g in gap.values())
    mg = sorted(abs(g) for g in gap.values())
    rmsmax = max(models[i]["rms"] for i in done)
    gmed = [sorted(models[i]["g"][n] for i in done)[len(done) // 2] for n in range(len(KN) - 1)]
    # full chained SPICE (latch included) on the validation cases, against the model and the control
    ctrl = {i: additive(arrs[i], cal) for i in vinst if i in arrs}
    agree = dis = dis_tie = unres = c_agree = c_sign = 0
    err, gsign, sbits = [], 0, {}
    for (i, j), (q, qn, ta_, tb_) in sorted(val.items()):
        g = tb_ - ta_
        err.append((gap[(i, j)] - g) * 1e12)
        gsign += (g > 0) != (gap[(i, j)] > 0)
        unres += abs(q - qn) < 0.8 * VDD
        sb = 1 if q < qn else 0
        sbits.setdefault(i, {})[j] = sb
        if sb == bits[i][j]: agree += 1
        elif abs(gap[(i, j)]) < TIE: dis_tie += 1
        else: dis += 1
        cb, cg = model_bit(ctrl[i], ch[j])
        c_agree += cb == sb
        c_sign += (g > 0) != (cg > 0)
    nval = len(err)
    if not nval:
        err, sbits = [float("nan")], {done[0]: {0: 0}}
    srows = [[sbits[i][j] for j in sorted(sbits[i])] for i in sorted(sbits)]
    s_ones, s_hd = stats(srows)
    m_ones, m_hd = stats([[bits[i][j] for j in sorted(sbits[i])] for i in sorted(sbits)])
    ae = [abs(e) for e in err]
    hist = [sum(lo <= e < hi for e in ae) for lo, hi in ((0, 5), (5, 10), (10, 20), (20, 40), (40, 1e9))]
    ta = time.time() - t0
    L = [f"macro acmira__arbpuf64 as chained per-cell extractions (pex, no inter-cell routing): {NHDR} x {HDR} (EN high) -> VSW -> {NST} x {STAGE} + {LATCH}; tt_mm, 25 C; {ninst} instances x {len(ch)} challenges; {NPROC} ngspice processes",
         f"method: per instance {len(cal)} chained-SPICE calibration transients (the periodic challenge patterns of tests/cases/arb/macro_calib.txt: every stage sees every (C[k], C[k+1]) pair twice, at different edge separations) give every stage's differential delay per (C[k], C[k+1]) and the instance's edge-interaction term g(separation), fitted by least squares; a response = the sign of the arrival difference propagated stage by stage through that model (latch bias 0)",
         f"validation: full chained-SPICE transients (latch included) of instances {vinst[0]}..{vinst[-1]} x the first {nvc} challenges ({nval} of {nv * nvc} cases run; none of them a calibration pattern" + ("; instance 0, whose challenges 0-7 were looked at while the model was developed, is not among them)" if 0 not in vinst else ")"),
         f"nominal (tt) chain delay TRIG -> stage {NST} outputs: top {(tt-tin)*1e12:.0f} ps, bottom {(tb-tin)*1e12:.0f} ps; latch output crosses at {(tq-tin)*1e12:.0f} ps; lowest VSW during the race {vmin:.3f} V; transient window {tstop*1e9:.2f} ns",
         f"ones-ratio {ones:.3f}; mean inter-instance Hamming distance {hd:.3f} ({len(done) * (len(done) - 1) // 2} pairs)" + (f"; **only {len(done)} of {ninst} instances calibrated** (decks not run: {' '.join(NOTRUN)})" if len(done) < ninst else ""),
         f"|t(B)-t(A)| at the latch over all bits (model): median {mg[len(mg)//2]*1e12:.1f} ps, 10th percentile {mg[len(mg)//10]*1e12:.1f} ps; below {TIE*1e12:.0f} ps (near-ties): {near} of {len(mg)}",
         f"model fit: per-stage differential delay residual rms <= {rmsmax:.2f} ps (worst instance); interaction g(s) per stage, median over instances, s = separation of the entering edges (ps): " +
         ", ".join(f"{k}: {v:+.1f}" for k, v in zip([k for k in KN if k], gmed)),
         f"full SPICE check, arrivals at the latch inputs, model - SPICE t(B)-t(A) over {nval} cases: mean {sum(err)/max(nval, 1):+.2f} ps, mean |error| {sum(ae)/max(nval, 1):.2f} ps, median {pct(ae, 0.5):.2f} ps, 90th percentile {pct(ae, 0.9):.2f} ps, max {max(ae):.2f} ps; |error| <5 / 5-10 / 10-20 / 20-40 / >=40 ps: {' / '.join(map(str, hist))}; sign differs in {gsign} of {nval}",
         f"full SPICE check, latch bits: {agree} of {nval} agree, {dis} disagree with model |gap| >= {TIE*1e12:.0f} ps, {dis_tie} disagree at near-ties; unresolved latch outputs {unres}",
         f"control on the same cases, the previous additive model (all-straight/all-crossed delays, no context, no interaction): {c_agree} of {nval} bits agree, arrival sign differs in {c_sign}",
         f"on the validation cases: full chained SPICE ones-ratio {s_ones:.3f}, mean inter-instance HD {s_hd:.3f}; the model {m_ones:.3f} / {m_hd:.3f} ({len(srows)} instances x {len(srows[0])} challenges)",
         f"instance 0 drawn again in another process (calibration patterns {' and '.join(cal[p][:4] + '..' for p in redraw[2])}): largest difference of the {2 * NST * len(redraw[2])} stage arrivals {drep*1e12:.3f} ps",
         f"energy per response bit (tt): one evaluation with the headers on {e_eval*1e15:.0f} fJ; one header EN on/off cycle charging the chain's VSW domain {e_en*1e15:.0f} fJ (per readout burst, shared by the bits read in it)",
         f"runtime {ta:.0f} s ({sum((len(cal) if cp is None else len(cp)) + len(v) for _, d in decks for _, _, cp, v in d)} {NST}-stage transients in {len(decks)} decks)" + (f" (the results of {len(REUSED)} decks read back from the logs of an earlier run of the byte-identical decks, MC_REUSE=1: {' '.join(sorted(REUSED))})" if REUSED else "")]
    print("\n".join("INFO arb/mc_macro " + l for l in L))
    ok = lambda c: "PASS" if c else "FAIL"
    import io, contextlib
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
      print(ok(drep < 0.1e-12) + f" arb/mc_macro_reproducible: instance 0 redrawn: {2 * NST * len(redraw[2])} stage arrivals within {drep*1e12:.3f} ps (bound 0.1 ps)")
      print(ok(nval >= 8 * 16 and gsign <= 0.1 * nval) + f" arb/mc_macro_method_arrival (sign agrees on >= 90 % of >= 128 cases): model vs full SPICE arrival difference at the latch: sign differs in {gsign} of {nval}, largest error {max(ae):.2f} ps")
      print(ok(nval >= 8 * 16 and unres == 0 and agree >= 0.9 * nval) + f" arb/mc_macro_method_bits (>= 90 % agree): model vs full SPICE latch bits {agree} of {nval} agree, {dis} disagree beyond near-ties, {dis_tie} at near-ties, {unres} unresolved")
      print(ok(len(done) == ninst and nval == nv * nvc) + f" arb/mc_macro_complete: {len(done)} of {ninst} instances calibrated, {nval} of {nv * nvc} validation cases run")
      print(ok(0.25 <= hd <= 0.75) + f" arb/mc_macro_uniqueness: mean HD {hd:.3f} (bound 0.25..0.75)")
      print(ok(e_eval > 0 and math.isfinite(e_eval) and e_en > 0) + f" arb/mc_macro_energy: {e_eval*1e15:.0f} fJ/bit, {e_en*1e15:.0f} fJ/EN cycle")
    print(buf.getvalue(), end="")
    if len(sys.argv) > 2:
        with open(sys.argv[2], "w") as f:
            f.write("# acmira__arbpuf64 Monte-Carlo (scripts/arb/mc_macro.py, `make mc`)\n\n" + "\n".join("- " + l for l in L) +
                    "\n\nChecks of this run:\n\n```\n" + buf.getvalue() + "```\n" +
                    "\n\nResponses (model; instance per row, challenge per column):\n\n```\n" +
                    "\n".join("".join(map(str, r)) for r in rows) + "\n```\n")
