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
simulated one by one.  Per instance (`setseed k; reset`) two transients of
the whole chained deck are run, every stage straight (C=0) and every stage
crossed (C=1), and the 50 % crossing time of every stage output T[k], B[k] is
measured.  The edge polarity at stage k is the same whatever the challenge
(every stage inverts both paths), so these give each stage's four path
delays (A->YT, B->YB straight; B->YT, A->YB crossed) for that instance.  A
challenge's response is then the sign of the summed path difference at the
latch inputs (the additive delay model of an arbiter PUF, with SPICE-measured
per-instance, per-stage delays; latch bias taken as 0).
Check of the method: for the first NV instances x NVC challenges the full
chained SPICE transient (latch included) is run as well; the model bits must
agree with it on at least 90 % of the bits (the additive model leaves out
the interaction of the two racing edges inside a stage and the latch's own
bias; the error is reported: arrival difference model vs SPICE, and bits).
Reproducibility: instance 0 is drawn again in another process and
its delays must repeat to 0.1 ps.  KLU solver.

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
REUSED = []
def run(name, deck, timeout=3000):
    """arbsim.run, or with MC_REUSE=1 the results of an earlier run of the
    identical deck (build/arb/<name>/deck.sp byte-equal) read from its log."""
    d = os.path.join(ROOT, "build", "arb", name)
    if os.environ.get("MC_REUSE") == "1" and os.path.isfile(os.path.join(d, "ngspice.log")) \
            and open(os.path.join(d, "deck.sp")).read() == deck:
        import re
        res = [m.group(1).split() for m in (re.match(r"\s*RES\s+(.*)", l) for l in open(os.path.join(d, "ngspice.log")))
               if m]
        if res:
            print(f"INFO arb/mc_macro reused {name} (identical deck)")
            REUSED.append(name)
            return res, 0.0
    return _run(name, deck, timeout)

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

def delay_batch(name, jobs, tstop):
    """jobs: (instance tag, seed); per instance all-straight and all-crossed runs."""
    ctl = [".control"]
    for i, s in jobs:
        ctl += [f"setseed {s}", "reset"]
        for mode in "01":
            ctl += setch(mode * NST) + [f"tran {STEP:.1e} {tstop:.3e}"] + meas_lines(f"{i} {mode}") + ["destroy all"]
    ctl += [".endc", ".end"]
    return run(name, "\n".join(macro("tt_mm") + ctl) + "\n", timeout=6 * 3600)

def delays(ninst, tstop):
    jobs = [[(i, i + 1) for i in range(ninst) if i % NPROC == p] for p in range(NPROC)]
    jobs[1 if NPROC > 1 else 0].append((ninst, 1))    # instance 0 (seed 1) again, in another process
    with ThreadPoolExecutor(NPROC) as ex:
        out = list(ex.map(lambda pj: delay_batch(f"mcm_d{pj[0]}", pj[1], tstop), [pj for pj in enumerate(jobs) if pj[1]]))
    arr = {}
    for res, _ in out:
        for i, mode, k, t, b, tin in res:
            arr.setdefault(int(i), {}).setdefault(mode, {})[int(k)] = (float(t) - float(tin), float(b) - float(tin))
    d = {}
    for i, m in arr.items():
        st, cr = m["0"], m["1"]
        st[0] = cr[0] = (0.0, 0.0)
        d[i] = [(st[k+1][0] - st[k][0], st[k+1][1] - st[k][1],     # A->YT, B->YB (straight)
                 cr[k+1][0] - cr[k][1], cr[k+1][1] - cr[k][0])     # B->YT, A->YB (crossed)
                for k in range(NST)]
    return d

def model_bit(dl, c):
    """additive model: returns (bit, t(B)-t(A) at the latch inputs)."""
    tt = tb = 0.0
    for (at, bb, bt, ab), x in zip(dl, c):
        tt, tb = (tt + at, tb + bb) if x == "0" else (tb + bt, tt + ab)
    return (1 if tt < tb else 0), tb - tt

def batch(name, jobs, ch, tstop):
    ctl = [".control"]
    for i, s, js in jobs:
        ctl += [f"setseed {s}", "reset"]
        for j in js:
            ctl += setch(ch[j % len(ch)])
            ctl += [f"tran {STEP:.1e} {tstop:.3e}", "let qe = v(q)[length(v(q))-1]",
                    "let qne = v(qn)[length(v(qn))-1]",
                    f"meas tran ta when v(t{NST})=0.9 cross=1", f"meas tran tb when v(b{NST})=0.9 cross=1",
                    f"echo RES {i} {j} $&qe $&qne $&ta $&tb", "destroy all"]
    ctl += [".endc", ".end"]
    return run(name, "\n".join(macro("tt_mm") + ctl) + "\n", timeout=6 * 3600)

def arbiter(ninst, ch, tstop):
    allj = list(range(len(ch) + 1))
    jobs = [[(i, i + 1, allj) for i in range(ninst) if i % NPROC == p] for p in range(NPROC)]
    jobs[-1].append((ninst, 1, allj))        # instance 1 (seed 1) again, in the last process
    with ThreadPoolExecutor(NPROC) as ex:
        out = list(ex.map(lambda pj: batch(f"mcm_{pj[0]}", pj[1], ch, tstop), enumerate(jobs)))
    bits, unres = {}, 0
    for res, _ in out:
        for i, j, q, qn in res:
            q, qn = float(q), float(qn)
            unres += abs(q - qn) < 0.8 * VDD
            bits.setdefault(int(i), {})[int(j)] = 1 if q < qn else 0
    return bits, unres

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

def stats(bits, nbit, ninst):
    rows = [[bits[i][j] for j in range(nbit)] for i in range(ninst)]
    ones = sum(map(sum, rows)) / (ninst * nbit)
    hd = [sum(a != b for a, b in zip(rows[x], rows[y])) / nbit for x, y in itertools.combinations(range(ninst), 2)]
    rep = sum(a != b for a, b in zip(rows[0], [bits[ninst][j] for j in range(nbit)])) / nbit
    return ones, sum(hd) / len(hd), rep, rows

NV, NVC, TIE = 4, 16, 2e-12

if __name__ == "__main__":
    ninst = int(sys.argv[1]) if len(sys.argv) > 1 else 32
    nch = int(os.environ.get("NCH", "64"))
    ch = challenges()[:nch]
    t0 = time.time()
    tin, tt, tb, tq, vmin = chain_delay()
    tstop = tq + (tq - (tt + tb) / 2) + 1.0e-9      # latch decision time doubled, + 1 ns for slow races
    e_eval, e_en = energy(ch[0], tstop)
    d = delays(ninst, tstop)
    bits, gap = {}, {}
    for i in range(ninst + 1):
        for j, c in enumerate(ch):
            bits.setdefault(i, {})[j], gap[(i, j)] = model_bit(d[i], c)
    ones, hd, rep, rows = stats(bits, len(ch), ninst)
    drep = max(abs(x - y) for a, b in zip(d[0], d[ninst]) for x, y in zip(a, b))
    near = sum(abs(g) < TIE for (i, j), g in gap.items() if i < ninst)
    mg = sorted(abs(g) for (i, j), g in gap.items() if i < ninst)
    # full chained SPICE on a subset
    nv = min(NV, ninst)
    vjobs = [[(i, i + 1, list(range(min(NVC, len(ch))))) for i in range(nv) if i % NPROC == p] for p in range(NPROC)]
    with ThreadPoolExecutor(NPROC) as ex:
        vout = list(ex.map(lambda pj: batch(f"mcm_v{pj[0]}", pj[1], ch, tstop), [pj for pj in enumerate(vjobs) if pj[1]]))
    agree = dis = dis_tie = unres = 0
    gerr, gsign, sbits = [], 0, {}
    for res, _ in vout:
        for i, j, q, qn, ta_, tb_ in res:
            i, j, q, qn = int(i), int(j), float(q), float(qn)
            g = float(tb_) - float(ta_)
            gerr.append(abs(g - gap[(i, j)]))
            gsign += (g > 0) != (gap[(i, j)] > 0)
            unres += abs(q - qn) < 0.8 * VDD
            sb = 1 if q < qn else 0
            sbits.setdefault(i, {})[j] = sb
            if sb == bits[i][j]: agree += 1
            elif abs(gap[(i, j)]) < TIE: dis_tie += 1
            else: dis += 1
    srows = [[sbits[i][j] for j in sorted(sbits[i])] for i in sorted(sbits)]
    s_ones = sum(map(sum, srows)) / sum(map(len, srows))
    s_hd = [sum(a != b for a, b in zip(x, y)) / len(x) for x, y in itertools.combinations(srows, 2)]
    ta = time.time() - t0
    L = [f"macro acmira__arbpuf64 as chained per-cell extractions (pex, no inter-cell routing): {NHDR} x {HDR} (EN high) -> VSW -> {NST} x {STAGE} + {LATCH}; tt_mm, 25 C; {ninst} instances x {len(ch)} challenges; {NPROC} ngspice processes",
         f"method: per instance two chained-SPICE transients (all stages straight, all crossed) give every stage's four path delays; responses = sign of the summed path difference (additive model, latch bias 0); checked against full chained-SPICE transients (latch included) for {nv} instances x {min(NVC, len(ch))} challenges",
         f"nominal (tt) chain delay TRIG -> stage {NST} outputs: top {(tt-tin)*1e12:.0f} ps, bottom {(tb-tin)*1e12:.0f} ps; latch output crosses at {(tq-tin)*1e12:.0f} ps; lowest VSW during the race {vmin:.3f} V; transient window {tstop*1e9:.2f} ns",
         f"ones-ratio {ones:.3f}; mean inter-instance Hamming distance {hd:.3f}",
         f"|t(B)-t(A)| at the latch over all bits: median {mg[len(mg)//2]*1e12:.1f} ps, 10th percentile {mg[len(mg)//10]*1e12:.1f} ps; below {TIE*1e12:.0f} ps (near-ties): {near} of {len(mg)}",
         f"full SPICE check, arrivals at the latch inputs: model t(B)-t(A) within {max(gerr)*1e12:.2f} ps of SPICE (mean {sum(gerr)/len(gerr)*1e12:.2f} ps), sign differs in {gsign} of {len(gerr)}",
         f"full chained SPICE alone (latch included), {len(srows)} instances x {len(srows[0])} challenges: ones-ratio {s_ones:.3f}, mean inter-instance HD {sum(s_hd)/len(s_hd):.3f} ({len(s_hd)} pairs)",
         f"full SPICE check, latch bits: {agree} agree, {dis} disagree with |gap| >= {TIE*1e12:.0f} ps, {dis_tie} disagree at near-ties; unresolved latch outputs {unres}",
         f"instance 0 drawn again in another process: largest stage-delay difference {drep*1e12:.3f} ps, responses differ in {rep:.3f}",
         f"energy per response bit (tt): one evaluation with the headers on {e_eval*1e15:.0f} fJ; one header EN on/off cycle charging the chain's VSW domain {e_en*1e15:.0f} fJ (per readout burst, shared by the bits read in it)",
         f"runtime {ta:.0f} s" + (f" (the results of {len(REUSED)} decks read back from the logs of an earlier run of the byte-identical decks, MC_REUSE=1: {' '.join(sorted(REUSED))})" if REUSED else "")]
    print("\n".join("INFO arb/mc_macro " + l for l in L))
    ok = lambda c: "PASS" if c else "FAIL"
    import io, contextlib
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
      print(ok(drep < 0.1e-12 and rep == 0) + f" arb/mc_macro_reproducible: instance 0 redrawn: delays within {drep*1e12:.3f} ps, responses differ in {rep:.3f}")
      print(ok(len(gerr) > 0 and gsign <= 0.1 * len(gerr)) + f" arb/mc_macro_method_arrival (sign agrees on >= 90 %): model vs full SPICE arrival difference at the latch: sign differs in {gsign} of {len(gerr)}, largest error {max(gerr)*1e12:.2f} ps")
      print(ok(unres == 0 and agree >= 0.9 * (agree + dis + dis_tie)) + f" arb/mc_macro_method_bits (>= 90 % agree): model vs full SPICE latch bits {agree} agree, {dis} disagree beyond near-ties, {unres} unresolved")
      print(ok(0.25 <= hd <= 0.75) + f" arb/mc_macro_uniqueness: mean HD {hd:.3f} (bound 0.25..0.75)")
      print(ok(e_eval > 0 and math.isfinite(e_eval) and e_en > 0) + f" arb/mc_macro_energy: {e_eval*1e15:.0f} fJ/bit, {e_en*1e15:.0f} fJ/EN cycle")
    print(buf.getvalue(), end="")
    if len(sys.argv) > 2:
        with open(sys.argv[2], "w") as f:
            f.write("# acmira__arbpuf64 Monte-Carlo (scripts/arb/mc_macro.py, `make mc`)\n\n" + "\n".join("- " + l for l in L) +
                    "\n\nChecks of this run:\n\n```\n" + buf.getvalue() + "```\n" +
                    "\n\nResponses (instance per row, challenge per column):\n\n```\n" +
                    "\n".join("".join(map(str, r)) for r in rows) + "\n```\n")
