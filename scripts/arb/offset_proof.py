#!/usr/bin/env python3
"""Offset proof (issue 6): the Verilog arbiter-PUF model reproduces the
response that an injected delay offset forces on the extracted netlists.

SPICE: NST acmira__arbsw_2 (.pex.spice) into acmira__arblatch_1 (.pex.spice),
nominal models (no mismatch), latch outputs loaded with 2 fF.  The top path
input T0 gets an edge (50 ps ramp) at 0.2 ns, the bottom path input B0 a
copy of it delayed by the offset `off` (a second PWL source; off > 0: the
top path leads, off < 0: it lags).  Corners: tt at 25 C, ss at 100 C (the
corners of the Liberty the stage model's delays come from).  One ngspice
process per corner runs every offset (and 0) x every challenge (`alterparam; reset`
per offset, `alter VCk` per challenge).

Verilog: tests/cases/arb/arbiter_model.v: NST generated acmira__arbsw_2
models (cells/acmira__arbsw_2/acmira__arbsw_2.v, specify delays = Liberty;
-Ttyp for tt, -Tmax for ss) into a latch that decides by arrival order;
+offset_ps= delays the bottom path input the same way.

Challenges: the first NCH of tests/cases/arb/challenges.txt (stage 0 first).
Offsets: +-OFFS ps.  Per corner and offset, every challenge must give
  - a resolved SPICE latch (|Q-QN| > 0.8 VDD at the end, decision at least
    WMARGIN before the end of the transient),
  - a model bit that is 0/1 and equal to the SPICE bit.
The offsets must dominate the systematic skew: the path skew
s = d(top path) - d(bottom path) is measured at offset 0 (both edges
together; SPICE and model) from the arrival times at the latch inputs, and
min |off| - max |s| >= SMARGIN is required (the latch bias bound of
bench_arbsw.py is 2 ps).  With an offset, the edge that started first must
still lead at the latch inputs by >= SMARGIN in SPICE and in the model.
(In SPICE a lead grows along the chain, about 2-4 ps a stage at tt: a
late edge is slowed by the early one; the model's paths are independent.)
The offset must force the bit: SPICE(+off) != SPICE(-off) for every
challenge, and the responses must contain both values (the challenge
matters).
Controls (the comparison can fail): the model run with the sign of the
offset flipped must disagree with SPICE on every challenge; the model with
the challenge ignored (every stage straight, +blind=1) must disagree on at
least one challenge.
Prints PASS/FAIL arb/offset_... lines and INFO lines.
"""
import os, re, subprocess, sys, time
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import ROOT, MODELS, VDD, BENCH_OPTIONS, pex, run, guard

NST = 16
NCH = 8
OFFS = (40.0, 80.0)                       # ps; measured skew (8 challenges) <= 15 ps tt, <= 11 ps ss
SMARGIN = 10.0                            # ps: |off| - |skew| at least this
CORNERS = {"tt": dict(temp=25, tstop=3.0e-9, vt="typ"),
           "ss": dict(temp=100, tstop=3.5e-9, vt="max")}
STEP = 20e-12                             # print step (= max step), as scripts/arb/mc.py
T0 = 0.2e-9
WMARGIN = 0.3e-9
MODEL = os.path.join(ROOT, "tests", "cases", "arb", "arbiter_model.v")
STAGE_V = os.path.join(ROOT, "cells", "acmira__arbsw_2", "acmira__arbsw_2.v")
OUT = os.path.join(ROOT, "build", "arb", "offset_model")


def challenges():
    with open(os.path.join(ROOT, "tests", "cases", "arb", "challenges.txt")) as f:
        ch = [l.strip() for l in f if l.strip() and not l.startswith("#")]
    bad = [c for c in ch if len(c) != NST or set(c) - set("01")]
    if bad or len(ch) < NCH:
        raise SystemExit(f"FAIL arb/offset_challenges: need {NCH} challenges of {NST} bits, bad: {bad[:3]}")
    return ch[:NCH]


def offsets(zero=False):
    return ([0.0] if zero else []) + [s * o for o in OFFS for s in (1, -1)]


def tag(off):
    return ("p" if off > 0 else "m" if off < 0 else "z") + f"{abs(off):g}"


def spice_deck(corner, chs):
    c = CORNERS[corner]
    net = [f"* offset proof, {corner}", f".lib {MODELS} {corner}",
           f".include {pex('acmira__arbsw_2')}", f".include {pex('acmira__arblatch_1')}",
           f".option temp={c['temp']}", BENCH_OPTIONS, f"VDD VPWR 0 {VDD}", "VSS VGND 0 0", ".param off=0",
           f"VT T0 0 PWL(0 0 {T0:.3e} 0 {T0 + 50e-12:.3e} {VDD})",
           f"VB B0 0 PWL(0 0 '{T0:.3e}+off' 0 '{T0 + 50e-12:.3e}+off' {VDD})"]
    for k in range(NST):
        net += [f"XS{k} T{k} B{k} C{k} T{k+1} B{k+1} VPWR VGND VPWR VGND acmira__arbsw_2", f"VC{k} C{k} 0 0"]
    net += [f"XL T{NST} B{NST} Q QN VPWR VGND VPWR VGND acmira__arblatch_1", "CQ Q 0 2f", "CQN QN 0 2f",
            ".control"]
    for off in offsets(zero=True):
        net += [f"alterparam off={off * 1e-12:.4e}", "reset"]
        for j, ch in enumerate(chs):
            r = f"{tag(off)} {j}"
            net += [f"alter VC{k} dc={VDD if b == '1' else 0}" for k, b in enumerate(ch)]
            net += [f"tran {STEP:.1e} {c['tstop']:.3e}",
                    "meas tran ti when v(t0)=0.9 rise=1", "meas tran bi when v(b0)=0.9 rise=1",
                    f"meas tran to when v(t{NST})=0.9 cross=1", f"meas tran bo when v(b{NST})=0.9 cross=1",
                    "let qe = v(q)[length(v(q))-1]", "let qne = v(qn)[length(v(qn))-1]",
                    f"echo RES {r} lv $&qe $&qne", f"echo RES {r} ti $&ti", f"echo RES {r} bi $&bi",
                    f"echo RES {r} to $&to", f"echo RES {r} bo $&bo",
                    "meas tran tq when v(q)=0.9 fall=1", f"echo RES {r} tq $&tq",
                    "meas tran tqn when v(qn)=0.9 fall=1", f"echo RES {r} tqn $&tqn",
                    "destroy all"]
    net += [".endc", ".end"]
    return "\n".join(net) + "\n"


def spice(corner, chs):
    """{(off, j): dict(bit, skew_ps, tdec, ok, why)} and runtime."""
    res, dt = run(f"offset_{corner}", spice_deck(corner, chs))
    raw = {}
    for r in res:
        key = (r[0], int(r[1]))
        raw.setdefault(key, {})[r[2]] = [float(x) for x in r[3:]]
    out = {}
    tstop = CORNERS[corner]["tstop"]
    for off in offsets(zero=True):
        for j, ch in enumerate(chs):
            d = raw.get((tag(off), j), {})
            e = dict(bit=None, skew=None, why="")
            try:
                q, qn = d["lv"]
                ti, bi, to, bo = d["ti"][0], d["bi"][0], d["to"][0], d["bo"][0]
            except (KeyError, ValueError, IndexError):
                e["why"] = f"measurement missing ({sorted(d)})"
                out[(off, j)] = e
                continue
            odd = ch.count("1") % 2
            top_arr, bot_arr = (bo, to) if odd else (to, bo)   # odd crossings: top edge ends on B[N]
            e["skew"] = ((top_arr - ti) - (bot_arr - bi)) * 1e12   # d(top path) - d(bottom path)
            e["lead"] = (bot_arr - top_arr) * 1e12                   # top edge's lead at the latch
            e["inj"] = (bi - ti) * 1e12
            tdec = [v[0] for k, v in d.items() if k in ("tq", "tqn") and v]
            if abs(q - qn) < 0.8 * VDD:
                e["why"] = f"latch unresolved Q={q:.2f} QN={qn:.2f}"
            elif not tdec or min(tdec) > tstop - WMARGIN:
                e["why"] = f"decision too late for the window ({tdec}, tstop {tstop*1e9:.2f} ns)"
            else:
                e["bit"] = 1 if q < qn else 0
                e["tdec"] = min(tdec)
            out[(off, j)] = e
    return out, dt


def model_build(corner):
    os.makedirs(OUT, exist_ok=True)
    exe = os.path.join(OUT, f"arbiter_{corner}.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-T" + CORNERS[corner]["vt"], "-s", "arbiter_tb",
                        f"-Parbiter_tb.N={NST}", "-o", exe, MODEL, STAGE_V], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("iverilog: " + r.stderr.strip()[:300])
    return exe


def model(exe, chfile, off, blind=0):
    r = subprocess.run(["vvp", "-n", exe, f"+offset_ps={off:.3f}", f"+chfile={chfile}", f"+blind={blind}"],
                       capture_output=True, text=True, timeout=120)
    out = {}
    for line in r.stdout.splitlines():
        m = re.match(r"R (\d+) (\S+) (\S) (\S+)", line)
        if m:
            out[int(m.group(1))] = (m.group(3), float(m.group(4)), m.group(2))
    return out


def main():
    t0 = time.time()
    chs = challenges()
    os.makedirs(OUT, exist_ok=True)
    chfile = os.path.join(OUT, "challenges.txt")
    with open(chfile, "w") as f:
        f.write("\n".join(chs) + "\n")
    fails = 0

    def say(ok, name, msg):
        nonlocal fails
        fails += not ok
        print(("PASS" if ok else "FAIL") + f" arb/offset_{name}: " + msg)

    with ThreadPoolExecutor(len(CORNERS)) as ex:
        futs = {c: ex.submit(spice, c, chs) for c in CORNERS}
        mres = {}
        for corner in CORNERS:
            try:
                exe = model_build(corner)
            except RuntimeError as e:
                mres[corner] = None
                say(False, f"{corner}_model", str(e))
                continue
            mres[corner] = {(off, blind): model(exe, chfile, off, blind)
                            for off in offsets(zero=True) for blind in (0, 1)}
        sres = {}
        for c, f in futs.items():
            try:
                sres[c] = f.result()
            except Exception as e:       # a missing netlist or ngspice failure is a FAIL, not a skip
                sres[c] = None
                say(False, f"{c}_spice", str(e)[:300])

    for corner in CORNERS:
        if sres[corner] is None or mres[corner] is None:
            continue
        sp, dt = sres[corner]
        mo = mres[corner]
        print(f"INFO arb/offset_{corner}: {NST} x arbsw_2 + arblatch_1 extracted, {corner} "
              f"{CORNERS[corner]['temp']} C, {NCH} challenges x offsets {', '.join(f'{o:+g}' for o in offsets())} ps; "
              f"ngspice {dt:.0f} s")
        # systematic skew: offset 0 (both edges together), SPICE and model
        sk = [sp[(0.0, j)]["skew"] for j in range(NCH)]
        msk = []
        for j, ch in enumerate(chs):
            b = mo[(0.0, 0)].get(j)
            if b:   # b[1] = t(B)-t(A) at the latch; A carries the top path's edge unless odd
                msk.append(b[1] if ch.count("1") % 2 else -b[1])
        if None not in sk and len(msk) == NCH:
            smax, mmax = max(map(abs, sk)), max(map(abs, msk))
            print(f"INFO arb/offset_{corner}_skew: systematic path skew d(top)-d(bottom) at offset 0 per challenge, "
                  f"SPICE (ps): " + " ".join(f"{v:+.1f}" for v in sk) +
                  "; model: " + " ".join(f"{v:+.1f}" for v in msk))
            omin = min(OFFS)
            say(omin - smax >= SMARGIN and omin - mmax >= SMARGIN, f"{corner}_skew_dominated",
                f"min |offset| {omin:g} ps, max |systematic skew| SPICE {smax:.1f} ps, model {mmax:.1f} ps "
                f"(margin >= {SMARGIN:g} ps)")
        else:
            say(False, f"{corner}_skew_dominated", "systematic skew not measured")
        # with an offset: the lead of the edge that started first, at the latch inputs
        for off in offsets():
            ld = [sp[(off, j)].get("lead") for j in range(NCH)]
            ml = [mo[(off, 0)].get(j) for j in range(NCH)]
            if None in ld or None in ml:
                say(False, f"{corner}_{tag(off)}_lead", "arrival times not measured")
                continue
            ld = [v if off > 0 else -v for v in ld]
            ml = [(b[1] if ch.count("1") % 2 == 0 else -b[1]) * (1 if off > 0 else -1) for b, ch in zip(ml, chs)]
            inj = max(abs(sp[(off, j)]["inj"] - off) for j in range(NCH))
            say(min(ld) >= SMARGIN and min(ml) >= SMARGIN, f"{corner}_{tag(off)}_lead",
                f"injected {off:+g} ps (error {inj:.2f} ps); the earlier edge leads at the latch by "
                f"{min(ld):.1f} .. {max(ld):.1f} ps in SPICE, {min(ml):.1f} .. {max(ml):.1f} ps in the model "
                f"(>= {SMARGIN:g} ps)")
        # equality per offset
        for off in offsets():
            name = f"{corner}_{tag(off)}"
            sb = [sp[(off, j)]["bit"] for j in range(NCH)]
            mb = [mo[(off, 0)].get(j, ("?",))[0] for j in range(NCH)]
            why = [f"c{j}: {sp[(off, j)]['why']}" for j in range(NCH) if sp[(off, j)]["bit"] is None]
            why += [f"c{j}: model {mb[j]}" for j in range(NCH) if mb[j] not in ("0", "1")]
            diff = [j for j in range(NCH) if sb[j] is not None and mb[j] in ("0", "1") and str(sb[j]) != mb[j]]
            sbs = "".join("?" if b is None else str(b) for b in sb)
            if why:
                say(False, name, "; ".join(why[:4]))
            elif diff:
                say(False, name, f"SPICE {sbs} != model {''.join(mb)} at challenges {diff}")
            else:
                td = max(sp[(off, j)]["tdec"] for j in range(NCH))
                say(True, name, f"SPICE = model = {sbs} over {NCH} challenges (latest decision {td*1e9:.2f} ns, "
                                f"window {CORNERS[corner]['tstop']*1e9:.1f} ns)")
        # the offset forces the bit; the challenge matters
        for o in OFFS:
            p = [sp[(o, j)]["bit"] for j in range(NCH)]
            m = [sp[(-o, j)]["bit"] for j in range(NCH)]
            ok = all(a is not None and b is not None and a != b for a, b in zip(p, m)) and len(set(p)) == 2
            say(ok, f"{corner}_forced_{o:g}", f"SPICE +{o:g} ps {''.join(map(str, p))} vs -{o:g} ps "
                f"{''.join(map(str, m))}: every bit flips with the sign, both values occur")
        # controls: the comparison can fail
        for off in offsets():
            sb = [sp[(off, j)]["bit"] for j in range(NCH)]
            fl = [mo[(-off, 0)].get(j, ("?",))[0] for j in range(NCH)]
            bl = [mo[(off, 1)].get(j, ("?",))[0] for j in range(NCH)]
            agree_fl = sum(str(a) == b for a, b in zip(sb, fl))
            dis_bl = sum(str(a) != b for a, b in zip(sb, bl))
            say(agree_fl == 0, f"{corner}_{tag(off)}_control_sign_flipped",
                f"model at {-off:+g} ps {''.join(fl)} vs SPICE at {off:+g} ps: {agree_fl} of {NCH} agree (must be 0)")
            say(dis_bl >= 1, f"{corner}_{tag(off)}_control_challenge_blind",
                f"model ignoring the challenge {''.join(bl)} vs SPICE: {dis_bl} of {NCH} disagree (must be >= 1)")
    print(f"INFO arb/offset runtime {time.time() - t0:.0f} s")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(guard("arb/offset_proof/run", main))
