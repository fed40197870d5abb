#!/usr/bin/env python3
"""(d) Monte-Carlo PUF benches on extracted netlists, tt_mm (per-device mismatch), 25 C.

Arbiter: a chain of NST acmira__arbsw_2 (restoring stages: TG mux pair +
inverter on each path) into acmira__arblatch_1.  One edge enters A and B of
stage 0 together (through two identical 1 ohm resistors); the NST stages
invert NST times (NST even: the latch sees a rising race).  Response bit = 1
when Q ends low (the top path, into latch input A, won).  The chain delay is
measured first (tt, no mismatch) and the transient window sized from it.
Instances: `setseed k; reset` inside one ngspice process per batch of
instances (NPROC batches in parallel); every instance runs every challenge of
tests/cases/arb/challenges.txt, then its first challenge again (a redraw
between challenges would show as an unstable bit).  Instance 1 is drawn
again in a different batch (process) at the end: same seed -> same bits.
The transients run at a 20 ps print step (the simulator's maximum step);
instance 1's first challenges are re-run at 5 ps and must give the same bits.

Ring oscillators: per instance NRING rings of 5 acmira__ropuf_1 (stage 0 of
every ring takes the shared EN, stages 1-4 have EN tied high: with EN = 0
the ring rests at alternating levels and starts from one defined edge);
pair p compares rings 2p and 2p+1: bit = 1 when ring 2p reaches its NEDGE-th
rising edge first (the faster ring; equivalent to a counter read after a
window, with the window resolved to the simulator's time step).

Reports ones-ratio, mean inter-instance Hamming distance (fraction of bits),
unstable / non-reproducible bits (must be 0) and unresolved latch outputs.
Operating point and options for scripts/stability (defaults = `make mc`):
--temp C (25), --vdd V (1.8), --corner tt|ss|ff (the _mm section for the
instances, the plain one for the nominal delay/period), --noise-seed S (0 =
off, the decks unchanged; else the device-noise source of
scripts/noise/devnoise.py on every transistor of the Monte-Carlo decks, the
cells' netlists inlined, the noise cards those of the loaded corner: a transistor
without a noise fit there ends the run with `FAIL noise: cell ... device ...
(rule: ...)` and exit 1; sample time benchnoise.NT['arb'] / ['ro']; the
transient of instance seed s, evaluation j (challenge index in the run: rep r,
challenge c at j = r * challenges + c, the last challenge-0 re-run at j = reps *
challenges) gets the noise seed eval_seed(S, 'arb', s, j); ring instance s, rep
r: eval_seed(S, 'ro', s, r); the repeat draw of instance 1 in another process
gets the same, so it must still give the same bits; the nominal delay/period
runs, tt without mismatch, stay noise-free: they only size the windows),
--reps R (every challenge R times, then challenge 0
once more; not with --only arb), --challenges K (the first K challenges only),
--pairs P (rings: the first P pairs only, rings 0 .. 2P-1: their devices are
instantiated first, so their mismatch draws are those of the full bench), --only arb|ro,
--tag (run folder prefix, default mc), --bits-json file (every response),
--no-repeat (no second draw of instance 1).
usage: mc.py [NINST] [report.md] [options]      env NPROC (default 2)
"""
import sys, os, re, itertools, time, argparse, json
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import *
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import figures
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "noise"))
import benchnoise as BN

NST = 16
STAGE = "acmira__arbsw_2"
NPROC = int(os.environ.get("NPROC", "2"))
NRING, NEDGE = 16, 4
# operating point (set from the command line; these are the `make mc` values)
OP = argparse.Namespace(temp=25.0, vdd=VDD, corner="tt", noise_seed=0, reps=1, challenges=0, tag="mc",
                        no_repeat=False, pairs=0)

def nring():
    """Rings per instance: all NRING, or the first 2 x --pairs."""
    return 2 * OP.pairs if OP.pairs else NRING

def hdr(section, cells):
    return header(section, cells, OP.temp, OP.vdd)

def with_noise(net, bench, tstop, release=None):
    """The deck lines NET (no analyses) as they run: unchanged without a noise seed,
    else the header's .lib/.option lines first and the rest (the cells' netlists
    inlined, the bench) with devnoise on every transistor, the cards those of the
    model section the header's .lib line loads (release: when the bench's enable
    switch opens, benchnoise.window)."""
    if not OP.noise_seed:
        return net
    lines = "\n".join(net).splitlines()
    assert lines[0].startswith(".lib "), "the deck starts with the model library"
    keep = [l for l in lines if re.match(r"^\.(lib|option)\b", l, re.I)]
    rest = [l for l in lines if not re.match(r"^\.(lib|option)\b", l, re.I)]
    return keep + [BN.instrument("\n".join(rest), OP.noise_seed, bench, tstop, bench, OP.temp,
                                 BN.section_of(keep), release=release)]

def reseed(net, *keys):
    """With noise: the reseed lines of the evaluation named by keys."""
    if not OP.noise_seed:
        return []
    return BN.reseed(net[-1], BN.eval_seed(OP.noise_seed, *keys))

def mm(section):
    return OP.corner + "_mm" if section == "tt_mm" else (OP.corner if section == "tt" else section)

def challenges():
    with open(os.path.join(ROOT, "tests", "cases", "arb", "challenges.txt")) as f:
        ch = [l.strip() for l in f if l.strip() and not l.startswith("#")]
    return ch[:OP.challenges] if OP.challenges else ch

def chain(section, tstop=None):
    net = [hdr(mm(section), [STAGE, "acmira__arblatch_1"]),
           f"VIN IN 0 PWL(0 0 0.2n 0 0.25n {OP.vdd:g})", "RA IN T0 1", "RB IN B0 1"]
    for k in range(NST):
        net.append(f"XS{k} T{k} B{k} C{k} T{k+1} B{k+1} VPWR VGND VPWR VGND {STAGE}")
        net.append(f"VC{k} C{k} 0 0")
    net.append(f"XL T{NST} B{NST} Q QN VPWR VGND VPWR VGND acmira__arblatch_1")
    if section != "tt":   # the Monte-Carlo decks; the nominal delay run stays noise-free
        net = with_noise(net, "arb", tstop)
    return net

def chain_delay():
    """Nominal (tt) edge delay IN -> T[NST] and the latch's decision time."""
    h = OP.vdd / 2
    net = chain("tt") + [".control", "tran 5p %s" % ("6n" if OP.vdd == VDD and OP.temp == 25 and OP.corner == "tt" else "12n"),
        f"meas tran tin when v(in)={h:g} rise=1",
        f"meas tran tt when v(t{NST})={h:g} cross=1",
        f"meas tran tb when v(b{NST})={h:g} cross=1",
        "echo RES $&tin $&tt $&tb",
        f"meas tran tq when v(q)={h:g} fall=1", "echo RES Q $&tq",
        f"meas tran tqn when v(qn)={h:g} fall=1", "echo RES QN $&tqn", ".endc", ".end"]
    res, t = run(f"{OP.tag}_chain_delay", "\n".join(net) + "\n")
    tin, tt, tb = map(float, res[0])
    tq = min(float(r[1]) for r in res[1:] if len(r) > 1)
    return tin, tt, tb, tq, t

STEP, FINE, NFINE = 20e-12, 5e-12, 6     # print step (= max step) of the MC runs; fine re-check

def arb_batch(name, jobs, ch, tstop):
    """jobs: (instance tag, seed, challenge indices, time step)."""
    return run(name, arb_deck(jobs, ch, tstop))

def arb_deck(jobs, ch, tstop):
    net = chain("tt_mm", tstop)
    ctl = [".control"]
    for i, s, js, st in jobs:
        ctl += [f"setseed {s}", "reset"]
        for j in js:
            c = ch[j % len(ch)]
            ctl += [f"alter VC{k} dc={OP.vdd if b == '1' else 0}" for k, b in enumerate(c)]
            ctl += reseed(net, "arb", s, j)
            ctl += [f"tran {st:.1e} {tstop:.3e}", "let qe = v(q)[length(v(q))-1]",
                    "let qne = v(qn)[length(v(qn))-1]", f"echo RES {i} {j} $&qe $&qne", "destroy all"]
    ctl += [".endc", ".end"]
    return "\n".join(net + ctl) + "\n"

def arbiter(ninst, tstop, rerun=True):
    """rerun: challenge 0 once more at the end of every instance (make mc's unstable-bit
    check; --only arb leaves it out: scripts/stability reads the reps only)."""
    ch = challenges()
    allj = list(range(len(ch) * OP.reps + (1 if rerun else 0)))   # every challenge (reps times), then challenge 0 again
    jobs = [[(i, i + 1, allj, STEP) for i in range(ninst) if i % NPROC == p] for p in range(NPROC)]
    if not OP.no_repeat:
        jobs[-1].append((ninst, 1, allj, STEP))             # instance 1 (seed 1) again, in another process
    if not OP.noise_seed:
        jobs[0].append((ninst + 1, 1, range(NFINE), FINE))  # and its first challenges at a 4x finer step
    with ThreadPoolExecutor(NPROC) as ex:
        out = list(ex.map(lambda pj: arb_batch(f"{OP.tag}_arbiter_{pj[0]}", pj[1], ch, tstop), enumerate(jobs)))
    bits, unres = {}, 0
    for res, _ in out:
        for i, j, q, qn in res:
            q, qn = float(q), float(qn)
            unres += abs(q - qn) < 0.8 * OP.vdd
            bits.setdefault(int(i), {})[int(j)] = 1 if q < qn else 0
    return bits, len(ch), unres

def ro_batch(name, seeds, tstop):
    return run(name, ro_deck(seeds, tstop))

def ro_deck(seeds, tstop):
    net = [hdr(mm("tt_mm"), ["acmira__ropuf_1"]), f"VEN EN 0 PWL(0 0 0.1n 0 0.12n {OP.vdd:g})"]
    for r in range(nring()):
        for k in range(5):
            net.append(f"XR{r}_{k} R{r}_{k} {'EN' if k == 0 else 'VPWR'} R{r}_{(k+1)%5} VPWR VGND VPWR VGND acmira__ropuf_1")
    # EN rises (the enable pfet of stage 0 opens) from 0.1 to 0.12 ns
    net = with_noise(net, "ro", tstop, release=(0.1e-9, 0.12e-9))
    ctl = [".control"]
    for i, s in seeds:
        ctl += [f"setseed {s}", "reset"] + reseed(net, "ro", s, 0) + [f"tran {STEP:.1e} {tstop:.3e}"]
        if OP.reps > 1:   # further noisy runs of the same draw
            ctl += [f"meas tran e{r} when v(r{r}_0)={OP.vdd / 2:g} rise={NEDGE}" for r in range(nring())]
            ctl += [f"echo RES {i} " + " ".join(f"$&e{r}" for r in range(nring())), "destroy all"]
            for rep in range(1, OP.reps - 1):
                ctl += reseed(net, "ro", s, rep) + [f"tran {STEP:.1e} {tstop:.3e}"]
                ctl += [f"meas tran e{r} when v(r{r}_0)={OP.vdd / 2:g} rise={NEDGE}" for r in range(nring())]
                ctl += [f"echo RES {i} " + " ".join(f"$&e{r}" for r in range(nring())), "destroy all"]
            ctl += reseed(net, "ro", s, OP.reps - 1) + [f"tran {STEP:.1e} {tstop:.3e}"]
        ctl += [f"meas tran e{r} when v(r{r}_0)={OP.vdd / 2:g} rise={NEDGE}" for r in range(nring())]
        ctl += [f"echo RES {i} " + " ".join(f"$&e{r}" for r in range(nring())), "destroy all"]
    ctl += [".endc", ".end"]
    return "\n".join(net + ctl) + "\n"

def ro_period():
    net = [hdr(mm("tt"), ["acmira__ropuf_1"]), f"VEN EN 0 PWL(0 0 0.1n 0 0.12n {OP.vdd:g})"]
    net += [f"XR0_{k} R0_{k} {'EN' if k == 0 else 'VPWR'} R0_{(k+1)%5} VPWR VGND VPWR VGND acmira__ropuf_1" for k in range(5)]
    h = OP.vdd / 2
    net += [".control", "tran 5p %s" % ("8n" if OP.vdd == VDD and OP.temp == 25 and OP.corner == "tt" else "20n"),
            f"meas tran a when v(r0_0)={h:g} rise=2",
            f"meas tran b when v(r0_0)={h:g} rise=6", "let per = (b - a) / 4", "echo RES $&per", ".endc", ".end"]
    res, t = run(f"{OP.tag}_ro_period", "\n".join(net) + "\n")
    return float(res[0][0]), t

def ring(ninst, tstop):
    jobs = [[(i, 1000 + i) for i in range(ninst) if i % NPROC == p] for p in range(NPROC)]
    if not OP.no_repeat:
        jobs[-1].append((ninst, 1000))
    with ThreadPoolExecutor(NPROC) as ex:
        out = list(ex.map(lambda pj: ro_batch(f"{OP.tag}_ro_{pj[0]}", pj[1], tstop), enumerate(jobs)))
    bits = {}
    for res, _ in out:
        for r in res:
            e = list(map(float, r[1:]))
            b = {p: 1 if e[2 * p] < e[2 * p + 1] else 0 for p in range(nring() // 2)}
            bits.setdefault(int(r[0]), []).append(b)
    # every run of an instance (OP.reps) in order; bits[i] = first run
    runs = {i: v for i, v in bits.items()}
    bits = {i: v[0] for i, v in runs.items()}
    ring.runs = runs
    return bits, nring() // 2

def stats(bits, nbit, ninst):
    rows = [[bits[i][j] for j in range(nbit)] for i in range(ninst)]
    ones = sum(map(sum, rows)) / (ninst * nbit)
    hd = [sum(a != b for a, b in zip(rows[x], rows[y])) / nbit for x, y in itertools.combinations(range(ninst), 2)]
    rep = sum(a != b for a, b in zip(rows[0], [bits[ninst][j] for j in range(nbit)])) / nbit
    return ones, sum(hd) / len(hd), rep, rows

def parse():
    ap = argparse.ArgumentParser()
    ap.add_argument("ninst", nargs="?", type=int, default=32)
    ap.add_argument("report", nargs="?", default=None)
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--vdd", type=float, default=VDD)
    ap.add_argument("--corner", choices=["tt", "ss", "ff"], default="tt")
    ap.add_argument("--noise-seed", type=int, default=0)
    ap.add_argument("--reps", type=int, default=1)
    ap.add_argument("--challenges", type=int, default=0)
    ap.add_argument("--pairs", type=int, default=0)
    ap.add_argument("--only", choices=["arb", "ro"], default=None)
    ap.add_argument("--tag", default="mc")
    ap.add_argument("--bits-json", default=None)
    ap.add_argument("--no-repeat", action="store_true")
    a = ap.parse_args()
    for k in ("temp", "vdd", "corner", "noise_seed", "reps", "challenges", "tag", "no_repeat", "pairs"):
        setattr(OP, k, getattr(a, k))
    return a

def main_stability(a):
    """--only arb|ro: responses at one operating point into --bits-json."""
    ninst, out, t0 = a.ninst, dict(temp=OP.temp, vdd=OP.vdd, corner=OP.corner, noise_seed=OP.noise_seed,
                                   nt=BN.NT[a.only] if OP.noise_seed else None, reps=OP.reps, ninst=a.ninst), time.time()
    if a.only == "arb":
        tin, tt, tb, tq, td = chain_delay()
        tstop = tq + (tq - (tt + tb) / 2) + 0.5e-9
        bits, nch, unres = arbiter(ninst, tstop, rerun=False)
        # runs[r][i] = instance i's responses in rep r; repeat = instance ninst (seed 1, other process)
        out.update(kind="arb", nbits=nch, tstop=tstop, unresolved=unres,
                   runs=[[[bits[i][r * nch + j] for j in range(nch)] for i in range(ninst)] for r in range(OP.reps)],
                   repeat=None if OP.no_repeat else [bits[ninst][j] for j in range(nch)])
    else:
        per, _ = ro_period()
        rtstop = 0.12e-9 + (NEDGE + 3) * per * 1.1
        rbits, npair = ring(ninst, rtstop)
        runs = ring.runs
        out.update(kind="ro", nbits=npair, period=per, tstop=rtstop, unresolved=0,
                   runs=[[[runs[i][r][p] for p in range(npair)] for i in range(ninst)] for r in range(OP.reps)],
                   repeat=None if OP.no_repeat else [runs[ninst][0][p] for p in range(npair)])
    out["seconds"] = time.time() - t0
    with open(a.bits_json, "w") as f:
        json.dump(out, f)

def main():
    A = parse()
    if A.report and OP.noise_seed:
        print(f"FAIL arb/mc/report: the committed Monte-Carlo figures are the noise-free ones (report with --noise-seed {OP.noise_seed})")
        return 1
    if A.only:
        main_stability(A)
        return 0
    ninst = A.ninst
    t0 = time.time()
    tin, tt, tb, tq, td = chain_delay()
    dchain = (tt + tb) / 2 - tin
    tstop = tq + (tq - (tt + tb) / 2) + 0.5e-9     # latch decision time doubled, + 0.5 ns for slow races
    bits, nch, unres = arbiter(ninst, tstop)
    ones, hd, rep, rows = stats(bits, nch, ninst)
    unstable = sum(bits[i][0] != bits[i][nch] for i in range(ninst + 1))
    fine = sum(bits[ninst + 1][j] != bits[0][j] for j in range(NFINE))
    ta = time.time() - t0
    per, _ = ro_period()
    rtstop = 0.12e-9 + (NEDGE + 3) * per * 1.1
    rbits, npair = ring(ninst, rtstop)
    rones, rhd, rrep, rrows = stats(rbits, npair, ninst)
    tr = time.time() - t0 - ta
    L = [f"arbiter: {NST} x {STAGE} + arblatch_1, extracted (pex), tt_mm, 25 C; {ninst} instances x {nch} challenges; {NPROC} ngspice processes",
         f"nominal chain delay (IN 50 % -> stage {NST} output 50 %) {dchain*1e12:.0f} ps (top {(tt-tin)*1e12:.1f} ps, bottom {(tb-tin)*1e12:.1f} ps); latch output crosses at {(tq-tin)*1e12:.0f} ps; transient window {tstop*1e9:.2f} ns",
         f"ones-ratio {ones:.3f}; mean inter-instance Hamming distance {hd:.3f}",
         f"repeated instance 1 (other process) differs in {rep:.3f} of bits; unstable bits (challenge 0 re-run last) {unstable}; unresolved latch outputs {unres}",
         f"time step {STEP*1e12:.0f} ps; instance 1's first {NFINE} challenges re-run at {FINE*1e12:.0f} ps differ in {fine} bits; arbiter runtime {ta:.0f} s",
         f"ring oscillators: {nring()} rings of 5 x acmira__ropuf_1 per instance, {npair} disjoint pairs; nominal period {per*1e12:.0f} ps; bit = ring 2p reaches its {NEDGE}th rising edge first; window {rtstop*1e9:.2f} ns",
         f"RO ones-ratio {rones:.3f}; mean inter-instance Hamming distance {rhd:.3f}; repeated instance differs in {rrep:.3f}; runtime {tr:.0f} s"]
    print("\n".join("INFO arb/mc " + l for l in L))
    ok = lambda c: "PASS" if c else "FAIL"
    print(ok(rep == 0) + f" arb/mc_arbiter_reproducible: instance 1 redrawn in another process gives {rep:.3f} differing bits")
    print(ok(unstable == 0) + f" arb/mc_arbiter_stable: {unstable} instances changed their challenge-0 bit when re-run")
    print(ok(fine == 0) + f" arb/mc_arbiter_step: {fine} of {NFINE} bits change at a {FINE*1e12:.0f} ps step")
    print(ok(unres == 0) + f" arb/mc_arbiter_resolved: {unres} latch outputs not at full levels at the end of the window")
    print(ok(0.25 <= hd <= 0.75) + f" arb/mc_arbiter_uniqueness: mean HD {hd:.3f} (bound 0.25..0.75)")
    print(ok(rrep == 0) + f" arb/mc_ro_reproducible: repeated instance differs in {rrep:.3f}")
    print(ok(0.25 <= rhd <= 0.75) + f" arb/mc_ro_uniqueness: mean HD {rhd:.3f} (bound 0.25..0.75)")
    if A.report:
        with open(A.report, "w") as f:
            f.write("# PUF Monte-Carlo (scripts/arb/mc.py, `make mc`)\n\n" + "\n".join("- " + l for l in L) +
                    "\n\nArbiter responses (instance per row, challenge per column):\n\n```\n" +
                    "\n".join("".join(map(str, r)) for r in rows) + "\n```\n\nRO responses (instance per row, pair per column):\n\n```\n" +
                    "\n".join("".join(map(str, r)) for r in rrows) + "\n```\n")
        # the figures the datasheets quote (cells/<cell>/figures.tsv)
        src = "scripts/arb/mc.py"
        figures.update(STAGE, src, [
            ("ones_ratio", f"{ones:.3f}", "", f"arbiter chain of {NST} {STAGE.split('__')[1]} + arblatch_1 (mc.py, tt_mm 25 C): ones ratio, {ninst} x {nch} bits"),
            ("hd_mean", f"{hd:.3f}", "", "same chain: mean inter-instance HD"),
            ("chain_delay_ps", f"{dchain*1e12:.0f}", "ps", f"same chain, nominal: IN -> stage {NST} output")])
        figures.update("acmira__ropuf_1", src, [
            ("ones_ratio", f"{rones:.3f}", "", f"RO pairs of 5-stage ropuf_1 rings (mc.py, tt_mm 25 C): ones ratio, {ninst} x {npair} bits"),
            ("hd_mean", f"{rhd:.3f}", "", "same pairs: mean inter-instance HD"),
            ("period_ps", f"{per*1e12:.0f}", "ps", "5-stage ring, nominal period")])
    return 0


if __name__ == "__main__":
    sys.exit(guard("arb/mc/run", main))
