#!/usr/bin/env python3
"""Offset proof of the macro model (issue 10): macro/acmira__arbpuf64_model.v
reproduces the response an injected path offset forces on the ngspice bench
of the macro, for both signs of the offset.

SPICE: the macro's chained per-cell extractions (deck of
scripts/arb/mc_macro.py: 2 hdrtg_2 with EN high -> VSW -> 64 arbsw_2 +
arblatch_1, nominal models of the corner), stage 0's A input gets an edge
(50 ps ramp) at T0 and its B input a copy delayed by `off` (a second source;
off > 0: the top path leads).  One ngspice process per corner runs offsets
0, +OFF, -OFF x the challenges (`alterparam; reset` per offset, `alter` per
challenge).
Model: macro/acmira__arbpuf64_model.v with the generated acmira__arbsw_2
cell models (-gspecify, -Ttyp for tt, -Tmax for ss), compiled per offset
with OFFSET_PS = off, bench tests/cases/arb/arbpuf64_tb.v.

Challenges: the first NCH lines of tests/cases/arb/challenges64.txt.
Checks per corner (PASS/FAIL arb/offset_macro_...):
  skew_dominated  the systematic skew d(top)-d(bottom) measured at offset 0
                  (SPICE and model) is at least SMARGIN below OFF
  <corner>_p/m    for +OFF and -OFF, every challenge: resolved SPICE latch,
                  model bit 0/1, equal to the SPICE bit
  forced          SPICE(+OFF) != SPICE(-OFF) for every challenge and both
                  response values occur (the challenge matters)
  controls        the model with the offset's sign flipped must disagree
                  with SPICE on every challenge; the model ignoring the
                  challenge (every stage straight) on at least one
  en_low          the model's Q/QN are x with EN low
usage: offset_macro.py        env NCH (default 2: make test; make mc runs 8 at tt and ss), CORNERS (default "tt")
"""
import os, re, subprocess, sys, time
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import ROOT, VDD, run, guard
import mc_macro

NST = 64
NCH = int(os.environ.get("NCH", "2"))
OFF = 150.0                                 # ps
SMARGIN = 10.0
ALL = {"tt": dict(temp=25, tstop=10.5e-9, vt="typ"), "ss": dict(temp=100, tstop=14e-9, vt="max")}
CORNERS = {c: ALL[c] for c in os.environ.get("CORNERS", "tt").split()}
STEP, T0, WMARGIN = 20e-12, 0.3e-9, 0.3e-9
MODEL = os.path.join(ROOT, "macro", "acmira__arbpuf64_model.v")
TB = os.path.join(ROOT, "tests", "cases", "arb", "arbpuf64_tb.v")
STAGE_V = os.path.join(ROOT, "cells", "acmira__arbsw_2", "acmira__arbsw_2.v")
OUT = os.path.join(ROOT, "build", "arb", "offset_macro")
OFFS = (0.0, OFF, -OFF)

def tag(o):
    return ("p" if o > 0 else "m" if o < 0 else "z") + f"{abs(o):g}"

def spice(corner, chs):
    c = CORNERS[corner]
    net = mc_macro.macro(corner, vin="0")
    net = [l.replace(".option temp=25", f".option temp={c['temp']}") for l in net
           if not l.startswith(("VIN ", "RA ", "RB "))]
    net += [".param off=0", f"VT T0 0 PWL(0 0 {T0:.3e} 0 {T0 + 50e-12:.3e} {VDD})",
            f"VB B0 0 PWL(0 0 '{T0:.3e}+off' 0 '{T0 + 50e-12:.3e}+off' {VDD})", ".control"]
    for off in OFFS:
        net += [f"alterparam off={off * 1e-12:.4e}", "reset"]
        for j, ch in enumerate(chs):
            r = f"{tag(off)} {j}"
            net += mc_macro.setch(ch)
            net += [f"tran {STEP:.1e} {c['tstop']:.3e}",
                    "meas tran ti when v(t0)=0.9 rise=1", "meas tran bi when v(b0)=0.9 rise=1",
                    f"meas tran to when v(t{NST})=0.9 cross=1", f"meas tran bo when v(b{NST})=0.9 cross=1",
                    "let qe = v(q)[length(v(q))-1]", "let qne = v(qn)[length(v(qn))-1]",
                    "meas tran tq when v(q)=0.9 fall=1", "meas tran tqn when v(qn)=0.9 fall=1",
                    f"echo RES {r} $&qe $&qne $&ti $&bi $&to $&bo",
                    f"echo RES {r} dec $&tq", f"echo RES {r} dec $&tqn", "destroy all"]
    net += [".endc", ".end"]
    res, dt = run(f"offset_macro_{corner}", "\n".join(net) + "\n")
    out = {}
    for r in res:
        key = (r[0], int(r[1]))
        e = out.setdefault(key, dict(bit=None, why="", dec=[]))
        if r[2] == "dec":
            try: e["dec"].append(float(r[3]))
            except (ValueError, IndexError): pass
            continue
        q, qn, ti, bi, to, bo = map(float, r[2:8])
        ch = chs[int(r[1])]
        odd = ch.count("1") % 2
        top, bot = (bo, to) if odd else (to, bo)          # odd crossings: the top edge ends on B[64]
        e["skew"] = ((top - ti) - (bot - bi)) * 1e12
        e["lead"] = (bot - top) * 1e12
        if abs(q - qn) < 0.8 * VDD:
            e["why"] = f"latch unresolved Q={q:.2f} QN={qn:.2f}"
        else:
            e["bit"] = 1 if q < qn else 0
    for e in out.values():
        if e["bit"] is not None and (not e["dec"] or min(e["dec"]) > CORNERS[corner]["tstop"] - WMARGIN):
            e["why"], e["bit"] = f"decision too late ({e['dec']})", None
    return out, dt

def model(corner, chfile, off, blind=0):
    os.makedirs(OUT, exist_ok=True)
    exe = os.path.join(OUT, f"m_{corner}_{tag(off)}.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-T" + CORNERS[corner]["vt"], "-s", "arbpuf64_tb",
                        f"-Parbpuf64_tb.OFFSET_PS={off}", "-o", exe, TB, MODEL, STAGE_V], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("iverilog: " + r.stderr.strip()[:300])
    r = subprocess.run(["vvp", "-n", exe, f"+chfile={chfile}", f"+blind={blind}"], capture_output=True, text=True, timeout=300)
    out, en = {}, None
    for line in r.stdout.splitlines():
        m = re.match(r"R (\d+) (\S+) (\S) (\S+)", line)
        if m:
            out[int(m.group(1))] = (m.group(3), float(m.group(4)))
        m = re.match(r"E (\S) (\S)", line)
        if m:
            en = m.group(1) + m.group(2)
    return out, en

def main():
    t0 = time.time()
    chs = mc_macro.challenges()[:NCH]
    os.makedirs(OUT, exist_ok=True)
    chfile = os.path.join(OUT, "challenges.txt")
    open(chfile, "w").write("\n".join(chs) + "\n")
    fails = 0
    def say(ok, name, msg):
        nonlocal fails
        fails += not ok
        print(("PASS" if ok else "FAIL") + f" arb/offset_macro_{name}: " + msg)
    with ThreadPoolExecutor(len(CORNERS)) as ex:
        futs = {c: ex.submit(spice, c, chs) for c in CORNERS}
        mo = {c: {(o, bl): model(c, chfile, o, bl) for o in OFFS for bl in (0, 1)} for c in CORNERS}
        sres = {}
        for c, f in futs.items():
            try:
                sres[c] = f.result()
            except Exception as e:
                sres[c] = None
                say(False, f"{c}_spice", str(e)[:300])
    for corner in CORNERS:
        m = mo[corner]
        en = m[(0.0, 0)][1]
        say(en == "xx", f"{corner}_en_low", f"model Q/QN with EN low: {en} (must be xx)")
        if sres[corner] is None:
            continue
        sp, dt = sres[corner]
        print(f"INFO arb/offset_macro_{corner}: macro deck (2 hdrtg_2, 64 arbsw_2, arblatch_1, pex), {corner} "
              f"{CORNERS[corner]['temp']} C, {NCH} challenges x offsets 0, +{OFF:g}, -{OFF:g} ps; ngspice {dt:.0f} s")
        sk = [sp.get((tag(0.0), j), {}).get("skew") for j in range(NCH)]
        msk = []
        for j, ch in enumerate(chs):
            b = m[(0.0, 0)][0].get(j)
            if b:
                msk.append(b[1] if ch.count("1") % 2 else -b[1])
        if None not in sk and len(msk) == NCH:
            smax, mmax = max(map(abs, sk)), max(map(abs, msk))
            print(f"INFO arb/offset_macro_{corner}_skew: d(top)-d(bottom) at offset 0, SPICE (ps): " +
                  " ".join(f"{v:+.1f}" for v in sk) + "; model: " + " ".join(f"{v:+.1f}" for v in msk))
            say(OFF - smax >= SMARGIN and OFF - mmax >= SMARGIN, f"{corner}_skew_dominated",
                f"offset {OFF:g} ps, max |systematic skew| SPICE {smax:.1f} ps, model {mmax:.1f} ps (margin >= {SMARGIN:g} ps)")
        else:
            say(False, f"{corner}_skew_dominated", "systematic skew not measured")
        for off in OFFS[1:]:
            sb = [sp.get((tag(off), j), {}).get("bit") for j in range(NCH)]
            mb = [m[(off, 0)][0].get(j, ("?",))[0] for j in range(NCH)]
            why = [f"c{j}: {sp.get((tag(off), j), {}).get('why', 'missing')}" for j in range(NCH) if sb[j] is None]
            why += [f"c{j}: model {mb[j]}" for j in range(NCH) if mb[j] not in ("0", "1")]
            sbs = "".join("?" if b is None else str(b) for b in sb)
            diff = [j for j in range(NCH) if sb[j] is not None and str(sb[j]) != mb[j]]
            if why:
                say(False, f"{corner}_{tag(off)}", "; ".join(why[:4]))
            else:
                say(not diff, f"{corner}_{tag(off)}", f"SPICE {sbs} vs model {''.join(mb)} over {NCH} challenges" +
                    (f": differ at {diff}" if diff else " (equal)"))
            fl = [m[(-off, 0)][0].get(j, ("?",))[0] for j in range(NCH)]
            bl = [m[(off, 1)][0].get(j, ("?",))[0] for j in range(NCH)]
            agree_fl = sum(str(a) == b for a, b in zip(sb, fl))
            dis_bl = sum(str(a) != b for a, b in zip(sb, bl))
            say(agree_fl == 0, f"{corner}_{tag(off)}_control_sign_flipped",
                f"model at {-off:+g} ps {''.join(fl)} vs SPICE at {off:+g} ps: {agree_fl} of {NCH} agree (must be 0)")
            say(dis_bl >= 1, f"{corner}_{tag(off)}_control_challenge_blind",
                f"model ignoring the challenge {''.join(bl)} vs SPICE: {dis_bl} of {NCH} disagree (must be >= 1)")
        p = [sp.get((tag(OFF), j), {}).get("bit") for j in range(NCH)]
        q = [sp.get((tag(-OFF), j), {}).get("bit") for j in range(NCH)]
        ok = all(a is not None and b is not None and a != b for a, b in zip(p, q)) and len(set(p)) == 2
        say(ok, f"{corner}_forced", f"SPICE +{OFF:g} ps {''.join(map(str, p))} vs -{OFF:g} ps {''.join(map(str, q))}: "
            "every bit flips with the sign, both values occur")
    print(f"INFO arb/offset_macro runtime {time.time() - t0:.0f} s")
    return 1 if fails else 0

if __name__ == "__main__":
    sys.exit(guard("arb/offset_macro_run", main))
