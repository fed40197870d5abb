#!/usr/bin/env python3
"""Cost of a 128-bit key from each PUF cell (issue 19 part 5).

usage: python3 scripts/keys/puf_keys.py [--out reports]     (make puf-keys)
       python3 scripts/keys/puf_keys.py --selftest           (make test: PASS/FAIL lines)

Inputs (all committed): reports/stability.json (worst grid point per cell:
BER against the enrolment reference; the reference bits give the bias),
macro/mc_report.md (the arbiter macro's responses and energy), lef/acmira.lef
and macro/acmira__arbpuf64.lef (SIZE), cells/<cell>/figures.tsv
(energy_cycle_per_bit, the whole-cycle figure; energy_per_bit where a cell has none).

Key generator (the code-offset fuzzy extractor with a concatenated code,
Dodis et al. "Fuzzy extractors" (SIAM J. Comput. 2008) and its use for PUFs
by Boesch et al. (CHES 2008); leakage with bias after Maes et al. (CHES 2015)):
  enrolment: raw response x (N = B * n * r bits), random BCH codewords
  c_1..c_B, helper data w = x XOR Rep_r(c); reconstruction: majority of each
  r-bit block, then BCH decoding of each n-bit block; the key is a hash of
  the corrected response (128 bits out).
  * error rate: p_e = the upper end of the 95 % Clopper-Pearson interval of
    the worst grid point's BER (bits behind it: instances x bits x evaluations
    at that point);
  * bias: p1 = the larger of the two ends of the 95 % interval of the
    reference ones-ratio, taken as the probability of the likelier value;
  * repetition r (odd): a block fails when more than r/2 bits flip;
    BCH(n = 2^m - 1, k, t), narrow-sense primitive, k from the cyclotomic
    cosets of 1..2t (computed, not tabled); a BCH block fails when more than
    t of its n repetition outputs are wrong (binomial tail, exact in logs);
    key failure = 1 - (1 - P_block)^B < 1e-6;
  * entropy left per BCH block: n * h_rep - (n - k), where h_rep is the
    exact average min-entropy of a repetition block's secret bit given its
    helper bits for a source of bias p1, -log2 sum_j C(r, j) max(p1^j q^(r-j),
    q^j p1^(r-j)) / 2 (1 bit for p1 = 1/2; = -log2 p1 for r = 1), and n - k
    the outer code-offset's syndrome leakage (Dodis et al. lemma); B blocks
    until the total is >= 128 bits;
  * the design with the fewest raw bits over r = 1..63 (odd), m = 4..10, all t.
  Not used: unstable-bit masking at enrolment (stability.json holds no
  per-bit record of which bits flipped; it needs the 100-evaluation record of
  issue 19 part 3), shortened codes, soft decisions.  Not included in area and
  energy: the decoder, the hash, the helper-data storage, counters of the ring
  oscillators.
"""
import sys, os, json, math, re, argparse

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
KEY_BITS, FAIL_MAX = 128, 1e-6
R_MAX, M_RANGE = 63, range(4, 11)


# ---------------------------------------------------------------- statistics
def _lbinom(n, k):
    return math.lgamma(n + 1) - math.lgamma(k + 1) - math.lgamma(n - k + 1)


def _lse(v):
    v = [x for x in v if x != -math.inf]
    if not v:
        return -math.inf
    m = max(v)
    return m + math.log(sum(math.exp(x - m) for x in v))


def binom_tail(n, p, k0):
    """P(X >= k0), X ~ Binomial(n, p), exact sum in logs."""
    if k0 <= 0:
        return 1.0
    if k0 > n:
        return 0.0
    if p <= 0:
        return 0.0
    if p >= 1:
        return 1.0
    lp, lq = math.log(p), math.log1p(-p)
    return min(1.0, math.exp(_lse([_lbinom(n, j) + j * lp + (n - j) * lq for j in range(k0, n + 1)])))


def clopper_pearson(x, n, conf=0.95):
    """exact two-sided interval of a proportion x/n (bisection on the binomial tails)."""
    a = (1 - conf) / 2
    def solve(f, lo, hi):
        for _ in range(200):
            mid = (lo + hi) / 2
            if f(mid):
                hi = mid
            else:
                lo = mid
        return (lo + hi) / 2
    lo = 0.0 if x == 0 else solve(lambda p: binom_tail(n, p, x) >= a, 0.0, 1.0)
    hi = 1.0 if x == n else solve(lambda p: 1 - binom_tail(n, p, x + 1) <= a, 0.0, 1.0)
    return lo, hi


# ---------------------------------------------------------------- codes
def bch_k(m, t):
    """dimension of the narrow-sense primitive binary BCH code of length 2^m - 1, designed distance
    2t + 1: n minus the size of the union of the cyclotomic cosets of 1..2t mod n."""
    n = 2 ** m - 1
    if not 1 <= 2 * t < n:
        raise ValueError(f"bch_k: t = {t} out of range for n = {n}")
    roots = set()
    for i in range(1, 2 * t + 1):
        j = i % n
        while j not in roots:
            roots.add(j)
            j = (2 * j) % n
    return n - len(roots)


def rep_fail(r, p):
    """probability that majority decoding of an r-bit repetition block (r odd) is wrong."""
    if r % 2 == 0:
        raise ValueError(f"rep_fail: repetition length r = {r} must be odd")
    return binom_tail(r, p, (r + 1) // 2)


def h_rep(r, p1):
    """average min-entropy of the secret bit of an r-bit repetition code-offset block given its helper bits,
    source bias p1 (probability of the likelier value): -log2 sum_j C(r,j) max(p1^j q^(r-j), q^j p1^(r-j)) / 2."""
    q = 1 - p1
    if not 0.5 <= p1 <= 1:
        raise ValueError(f"h_rep: p1 = {p1} must be in [0.5, 1]")
    if q == 0:
        return 0.0
    s = _lse([_lbinom(r, j) + max(j * math.log(p1) + (r - j) * math.log(q), j * math.log(q) + (r - j) * math.log(p1))
              for j in range(r + 1)]) - math.log(2)
    return max(0.0, -s / math.log(2))


_KCACHE = {}


def _ks(m):
    """k of BCH(2^m - 1, t) for t = 1 .. (n-1)/2 (cached); entries < 1 end the list."""
    if m not in _KCACHE:
        n = 2 ** m - 1
        ks = []
        for t in range(1, (n - 1) // 2 + 1):
            k = bch_k(m, t)
            if k < 1:
                break
            ks.append(k)
        _KCACHE[m] = ks
    return _KCACHE[m]


def _tails(n, p):
    """[P(X >= j) for j = 0..n+1], X ~ Binomial(n, p) (numpy, in logs)."""
    import numpy as np
    if p <= 0:
        return np.concatenate([[1.0], np.zeros(n + 1)])
    if p >= 1:
        return np.concatenate([np.ones(n + 1), [0.0]])
    j = np.arange(n + 1)
    lg = np.array([math.lgamma(x + 1) for x in range(n + 1)])
    lp = lg[n] - lg - lg[::-1] + j * math.log(p) + (n - j) * math.log1p(-p)
    m = lp.max()
    w = np.exp(lp - m)
    rc = np.cumsum(w[::-1])[::-1] * math.exp(m)          # rc[j] = P(X >= j)
    return np.minimum(np.concatenate([rc, [0.0]]), 1.0)


def design(pe, p1, key_bits=KEY_BITS, fail_max=FAIL_MAX):
    """fewest raw bits over (r, m, t) -> dict, or None when nothing meets both targets.
    At a given (r, m) the smallest t that meets the failure target is the cheapest (a larger t only
    lowers k, so it needs as many blocks or more)."""
    best = None
    for r in range(1, R_MAX + 1, 2):
        pr = rep_fail(r, pe)
        hr = h_rep(r, p1)
        for m in M_RANGE:
            n = 2 ** m - 1
            tails = _tails(n, pr)
            for t, k in enumerate(_ks(m), start=1):
                hb = n * hr - (n - k)
                if hb <= 0:
                    break                # k only falls with t
                B = math.ceil(key_bits / hb)
                pb = float(tails[t + 1])
                pf = -math.expm1(B * math.log1p(-pb)) if pb < 1 else 1.0
                if pf >= fail_max:
                    continue
                raw = B * n * r
                if best is None or raw < best["raw_bits"]:
                    best = {"rep_r": r, "bch_n": n, "bch_k": k, "bch_t": t, "blocks": B, "raw_bits": raw,
                            "helper_bits": raw, "p_rep_fail": pr, "h_rep": hr, "p_block_fail": pb,
                            "p_key_fail": pf, "entropy_left": B * hb}
                break
    return best


# ---------------------------------------------------------------- inputs
def lef_size(path, macro):
    txt = open(path).read()
    m = re.search(r"MACRO\s+" + re.escape(macro) + r"\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", txt, re.S)
    if not m:
        raise SystemExit(f"FAIL keys/inputs: no SIZE of {macro} in {path}")
    return float(m.group(1)), float(m.group(2))


def figure(cell, key):
    p = os.path.join(ROOT, "cells", cell, "figures.tsv")
    for line in open(p):
        f = line.rstrip("\n").split("\t")
        if f[0] == key:
            return float(f[1]), f[4] if len(f) > 4 else ""
    raise SystemExit(f"FAIL keys/inputs: {key} not in {p}")


def macro_report():
    txt = open(os.path.join(ROOT, "macro", "mc_report.md")).read()
    rows = re.search(r"Responses \(model; instance per row.*?```\n(.*?)```", txt, re.S).group(1).split()
    e = re.search(r"one evaluation with the headers on (\d+) fJ; one header EN on/off cycle charging the chain's VSW domain (\d+) fJ", txt)
    return rows, float(e.group(1)), float(e.group(2))


CELLS = [  # name, stability.json key, area source, bits per area unit
    ("srampuf_1", "srampuf_1"), ("cspuf_1", "cspuf_1"), ("arbpuf64", "arbiter"), ("ropuf_1", "ropuf_1")]


def cell_inputs():
    st = json.load(open(os.path.join(ROOT, "reports", "stability.json")))
    out = []
    for name, key in CELLS:
        c = st[key]
        # the points the stability run evaluated (a run may hold part of its
        # grid; the others carry an 'error' and no BER): the worst of those
        pts = {k: v for k, v in c["points"].items() if "ber" in v}
        if not pts:
            raise SystemExit(f"FAIL keys/inputs: no evaluated stability point for {key} in reports/stability.json")
        wp = max(pts, key=lambda k: pts[k]["ber"])
        P = pts[wp]
        nb = c["ninst"] * c["nbits"] * P["evals"]
        nerr = round(P["ber"] * nb)
        ninv = int(P.get("invalid", 0))
        nuse = min(nb, nerr + ninv)          # an invalid (unresolved) readout counts as an error
        rec = {"cell": name, "stability_key": key, "worst_point": wp, "summary_worst_point": c["summary"].get("worst_point"),
               "ber": P["ber"], "ber_bits": nb, "ber_errors": nerr, "invalid_at_worst": ninv,
               "ber_used": nuse / nb, "ber_ci95": clopper_pearson(nuse, nb),
               "points_evaluated": len(pts), "points_planned": len(c["points"])}
        if name == "arbpuf64":
            rows, e_eval, e_en = macro_report()
            bits = "".join(rows)
            rec["bias_source"] = "macro/mc_report.md responses (32 instances x 64 challenges, calibrated model)"
            rec["ber_source"] = ("reports/stability.json 'arbiter': the 16-stage arbsw_2 chain + arblatch_1 bench "
                                 "(the macro's 64-stage chain has no stability run yet), first 4 challenges x 32 instances")
            w, h = lef_size(os.path.join(ROOT, "macro", "acmira__arbpuf64.lef"), "acmira__arbpuf64")
            rec.update(area_fixed_um2=w * h, area_per_bit_um2=0.0, area_note="one macro (61.44 x 39.96 um) for any number of challenges",
                       energy_per_bit_fj=e_eval, energy_fixed_fj=e_en,
                       energy_note="macro/mc_report.md: one evaluation with the headers on; plus one EN on/off cycle per key readout; "
                                   "the 64 challenge-bit drivers are not included (the macro has no whole-cycle figure yet)")
        else:
            bits = "".join(c["ref_bits"])
            rec["bias_source"] = "reports/stability.json reference bits (tt 25 C 1.80 V, noise-free)"
            rec["ber_source"] = "reports/stability.json"
            cell = "acmira__" + name
            w, h = lef_size(os.path.join(ROOT, "lef", "acmira.lef"), cell)
            per = 10 if name == "ropuf_1" else 1
            try:
                e, desc = figure(cell, "energy_cycle_per_bit"); ekey = "energy_cycle_per_bit"
            except SystemExit:
                e, desc = figure(cell, "energy_per_bit"); ekey = "energy_per_bit"
            rec.update(area_fixed_um2=0.0, area_per_bit_um2=per * w * h,
                       area_note=(f"{per} x {cell} ({w} x {h} um) a bit: two rings of 5, disjoint pairs; counters not included" if per > 1
                                  else f"one {cell} ({w} x {h} um) a bit; switched-supply header not included"),
                       energy_per_bit_fj=e, energy_fixed_fj=0.0, energy_note=f"cells/{cell}/figures.tsv {ekey}: {desc}")
        ones = bits.count("1")
        lo, hi = clopper_pearson(ones, len(bits))
        rec.update(ones=ones / len(bits), ones_bits=len(bits), ones_ci95=(lo, hi), p1=max(hi, 1 - lo))
        out.append(rec)
    return out


def evaluate(rec):
    pe = rec["ber_ci95"][1]
    d = design(pe, rec["p1"])
    rec["p_e_design"] = pe
    rec["design"] = d
    if d:
        rec["area_per_key_um2"] = rec["area_fixed_um2"] + d["raw_bits"] * rec["area_per_bit_um2"]
        rec["energy_per_key_pj"] = (rec["energy_fixed_fj"] + d["raw_bits"] * rec["energy_per_bit_fj"]) / 1000
    else:
        hr = h_rep(1, rec["p1"])
        rec["why_no_key"] = (f"no repetition length up to {R_MAX} and BCH length up to {2 ** max(M_RANGE) - 1} meets failure < {FAIL_MAX:g} "
                             f"with entropy left > 0 at p_e = {pe:.4f}, bias p1 = {rec['p1']:.4f} (raw min-entropy {hr:.3f} bit a bit)")
    if rec["cell"] == "arbpuf64":
        rec["caveat"] = ("the leakage bound assumes independent response bits; the arbiter's responses to different challenges "
                         "are not independent (macro/attack.md: a logistic-regression model on the parity "
                         "features predicts about 80 % of responses from 100 CRPs and 97 % from 1,000), so the entropy left is an upper figure, not a bound: the macro makes no key that "
                         "resists an attacker who sees challenge-response pairs or the helper data")
    return rec


# ---------------------------------------------------------------- report
def fmt_ci(ci):
    return f"{ci[0]:.4f}-{ci[1]:.4f}"


# reports/stability.json made with the earlier fixed-g_n trnoise injection (its `_how` names
# noise_gn_S; scripts/stability/stability.py withdrawn()) is withdrawn, and so is every key
# figure drawn from it: the report says so in its first lines
WITHDRAWN = ("**Withdrawn:** every figure of this report is withdrawn until the stability grid issue (issue 25) "
             "re-measures reports/stability.json on the device-noise model.  The BER and ones-ratio behind them come "
             "from reports/stability.json, which was made with the earlier fixed-g_n trnoise injection (a current source "
             "of one assumed conductance on each decision node, unseeded), gone from every bench since.")


def stability_withdrawn():
    how = json.load(open(os.path.join(ROOT, "reports", "stability.json"))).get("_how") or {}
    return "noise_gn_S" in how


def write(recs, outdir, cmd):
    os.makedirs(outdir, exist_ok=True)
    wd = stability_withdrawn()
    doc = {"_how": f"made by `{cmd}` (scripts/keys/puf_keys.py docstring): key {KEY_BITS} bits, failure < {FAIL_MAX:g}, "
                   "code-offset fuzzy extractor with repetition (inner) + BCH (outer); p_e = upper 95 % bound of the worst grid "
                   "point's BER, p1 = likelier-value probability at the far end of the 95 % interval of the ones-ratio",
           "cells": recs}
    if wd:
        doc["_withdrawn"] = WITHDRAWN.replace("**Withdrawn:** ", "")
    with open(os.path.join(outdir, "puf_keys.json"), "w") as f:
        json.dump(doc, f, indent=1, default=float)
        f.write("\n")
    L = ["# Cost of a 128-bit key from each PUF cell (issue 19 part 5)", ""] + ([WITHDRAWN, ""] if wd else []) + [
         f"Made by `{cmd}` (scripts/keys/puf_keys.py); machine-readable: reports/puf_keys.json.  "
         "Inputs: reports/stability.json, macro/mc_report.md, lef/acmira.lef, macro/acmira__arbpuf64.lef, cells/<cell>/figures.tsv.", "",
         "## Method", "",
         f"- Key generator: code-offset fuzzy extractor (Dodis et al., SIAM J. Comput. 2008; for PUFs Boesch et al., CHES 2008): "
         f"helper data = raw response XOR a codeword of repetition-r (inner) concatenated with BCH(n, k, t) (outer, narrow-sense primitive, "
         f"k computed from the cyclotomic cosets), B BCH blocks; the key is a hash of the corrected response to {KEY_BITS} bits.",
         f"- Error rate p_e: the upper end of the 95 % Clopper-Pearson interval of the worst grid point's BER (against the enrolment reference, "
         f"tt 25 C 1.80 V); key failure = 1 - (1 - P(more than t of n repetition outputs wrong))^B, required < {FAIL_MAX:g}.",
         "- Bias p1: the likelier value's probability at the far end of the 95 % interval of the ones-ratio.",
         "- Entropy left: B (n h_rep - (n - k)), h_rep the exact average min-entropy of a repetition block's secret bit given its helper bits for "
         "bias p1 (Maes et al., CHES 2015 analyse the same leakage), n - k the outer code-offset's syndrome leakage; B is the smallest count with >= 128 bits left.",
         f"- Search: r = 1, 3, ..., {R_MAX}; n = 15 ... {2 ** max(M_RANGE) - 1}; every t; the fewest raw bits wins.  Helper data = raw bits.",
         "- Not used / not included: unstable-bit masking at enrolment (stability.json holds no per-bit flip record; it needs the "
         "100-evaluation record of issue 19 part 3), shortened codes, soft decisions; the decoder, hash and helper storage in area and energy.",
         "- Energy per key = raw bits x the cell's whole-cycle energy per bit (figures.tsv energy_cycle_per_bit: header, discharge, "
         "drivers, leakage over the readout cycle; energy_per_bit where a cell has no whole-cycle figure), one reconstruction; enrolment "
         "not counted.  The arbiter macro: macro/mc_report.md's evaluation energy, without its 64 challenge drivers.",
         "- The BER at each point comes from one noisy evaluation of 32 instances (stability.json `evals`); the 95 % intervals carry that.", "",
         "## Results", "",
         "| cell | worst point | BER incl. invalid readouts (95 % CI, bits) | ones-ratio (95 % CI, bits) | p_e, p1 used | code | raw bits = helper bits | entropy left | key failure | area per key | energy per key |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        d = r["design"]
        head = (f"| {r['cell']} | {r['worst_point']} | {r['ber_used']:.4f} ({fmt_ci(r['ber_ci95'])}, {r['ber_bits']}) | "
                f"{r['ones']:.4f} ({fmt_ci(r['ones_ci95'])}, {r['ones_bits']}) | {r['p_e_design']:.4f}, {r['p1']:.4f} | ")
        if d:
            L.append(head + f"rep {d['rep_r']} + BCH({d['bch_n']},{d['bch_k']},t={d['bch_t']}) x {d['blocks']} | {d['raw_bits']} | "
                     f"{d['entropy_left']:.1f} bit | {d['p_key_fail']:.2e} | {r['area_per_key_um2']:.0f} um^2 | {r['energy_per_key_pj']:.2f} pJ |")
        else:
            L.append(head + "**no key** | - | - | - | - | - |")
    L += ["", "## Per cell", ""]
    for r in recs:
        L.append(f"### {r['cell']}")
        L.append("")
        L.append(f"- BER from {r['ber_source']}: worst of the {r['points_evaluated']} evaluated of {r['points_planned']} planned grid points"
                 + (" (the key design holds only for the points evaluated; the rest of the grid is unmeasured)"
                    if r['points_evaluated'] < r['points_planned'] else "") + ".")
        L.append(f"- Worst point {r['worst_point']}, {r['ber_errors']} of {r['ber_bits']} bits flipped "
                 f"and {r['invalid_at_worst']} invalid readouts, counted as errors: {r['ber_used']:.4f} (95 % CI {fmt_ci(r['ber_ci95'])})."
                 + ("" if r["worst_point"] == r["summary_worst_point"] else f" (stability.json summary names {r['summary_worst_point']})"))
        L.append(f"- Bias from {r['bias_source']}: {r['ones']:.4f} ones over {r['ones_bits']} bits (95 % CI {fmt_ci(r['ones_ci95'])}).")
        L.append(f"- Area: {r['area_note']}. Energy: {r['energy_note']}.")
        d = r["design"]
        if d:
            L.append(f"- Code: repetition {d['rep_r']} (block error {d['p_rep_fail']:.2e}, h_rep {d['h_rep']:.4f} bit) + "
                     f"BCH({d['bch_n']}, {d['bch_k']}, t = {d['bch_t']}) x {d['blocks']} (block failure {d['p_block_fail']:.2e}); "
                     f"key failure {d['p_key_fail']:.2e}; raw bits {d['raw_bits']}, helper data {d['helper_bits']} bits; "
                     f"entropy left after the helper-data leakage {d['entropy_left']:.1f} bits (>= {KEY_BITS}).")
            L.append(f"- Per 128-bit key: {d['raw_bits']} raw bits, {r['area_per_key_um2']:.0f} um^2, {r['energy_per_key_pj']:.2f} pJ per reconstruction.")
        else:
            L.append(f"- **Cannot make a 128-bit key**: {r['why_no_key']}.")
        if r.get("caveat"):
            L.append(f"- Caveat: {r['caveat']}.")
        L.append("")
    with open(os.path.join(outdir, "puf_keys.md"), "w") as f:
        f.write("\n".join(L))


# ---------------------------------------------------------------- self-test (make test)
def selftest():
    res = []
    def out(ok, name, msg):
        res.append(ok)
        print(("PASS" if ok else "FAIL") + f" keys/{name}" + (": " if not ok else " ") + msg)
    # repetition failure by hand: r = 3, p = 0.1 -> 3 p^2 q + p^3 = 0.028; r = 5, p = 0.1 -> 10 p^3 q^2 + 5 p^4 q + p^5 = 0.00856
    a, b = rep_fail(3, 0.1), rep_fail(5, 0.1)
    out(abs(a - 0.028) < 1e-12 and abs(b - 0.00856) < 1e-12, "repetition_by_hand",
        f"rep 3 at p 0.1: {a:.6f} (by hand 0.028); rep 5: {b:.6f} (by hand 0.00856)")
    # BCH dimensions: the textbook table (n, t) -> k
    tab = {(15, 1): 11, (15, 2): 7, (15, 3): 5, (31, 3): 16, (63, 3): 45, (127, 10): 64, (255, 18): 131, (255, 1): 247, (1023, 1): 1013}
    got = {nt: bch_k(int(math.log2(nt[0] + 1)), nt[1]) for nt in tab}
    out(got == tab, "bch_dimensions", "k of " + ", ".join(f"BCH({n},t={t})={got[(n, t)]}" for n, t in tab) + " (textbook values)")
    naive = {nt: nt[0] - int(math.log2(nt[0] + 1)) * nt[1] for nt in tab}
    out(naive != tab, "negative_bch_naive", "the naive k = n - m t disagrees with the table (e.g. BCH(15,t=3): "
        f"{naive[(15, 3)]} vs 5), so the check can fail")
    # BCH block tail by hand: n = 15, t = 1, p = 0.01: 1 - q^15 - 15 p q^14
    p = 0.01
    hand = 1 - (1 - p) ** 15 - 15 * p * (1 - p) ** 14
    out(abs(binom_tail(15, p, 2) - hand) < 1e-14, "bch_tail_by_hand", f"P(> 1 of 15 wrong) at p 0.01: {binom_tail(15, p, 2):.6e} (by hand {hand:.6e})")
    # leakage: unbiased -> 1 bit; r = 1 -> -log2 p1; r = 3, p1 = 0.6 by hand
    # r = 3: pairs {w, ~w}: weights j=0/3: max(q^3... ) -> sum_j C(3,j) max(p^j q^(3-j), q^j p^(3-j)) / 2 = (p^3 + 3 p^2 q) (two halves)
    hand3 = -math.log2(0.6 ** 3 + 3 * 0.6 ** 2 * 0.4)
    hv = (h_rep(7, 0.5), h_rep(1, 0.6), h_rep(3, 0.6))
    out(abs(hv[0] - 1) < 1e-12 and abs(hv[1] + math.log2(0.6)) < 1e-12 and abs(hv[2] - hand3) < 1e-12, "leakage_by_hand",
        f"h_rep(7, 0.5) = {hv[0]:.6f} (1), h_rep(1, 0.6) = {hv[1]:.6f} ({-math.log2(0.6):.6f}), h_rep(3, 0.6) = {hv[2]:.6f} (by hand {hand3:.6f})")
    # a design at a known case must meet the target; the same design at twice the error rate must not (negative control)
    d = design(0.05, 0.5)
    ok = d is not None and d["p_key_fail"] < FAIL_MAX and d["entropy_left"] >= KEY_BITS
    pr2 = rep_fail(d["rep_r"], 0.10)
    pb2 = binom_tail(d["bch_n"], pr2, d["bch_t"] + 1)
    pf2 = -math.expm1(d["blocks"] * math.log1p(-pb2)) if pb2 < 1 else 1.0
    out(ok, "design_known_case", f"p_e 0.05, unbiased: rep {d['rep_r']} + BCH({d['bch_n']},{d['bch_k']},t={d['bch_t']}) x {d['blocks']}, "
        f"{d['raw_bits']} raw bits, failure {d['p_key_fail']:.2e} (< 1e-6), entropy left {d['entropy_left']:.1f}")
    out(pf2 >= FAIL_MAX, "negative_design_double_ber", f"the same code at p_e 0.10 fails with {pf2:.2e} (must be >= 1e-6)")
    # a source with no entropy to spare makes no key
    out(design(0.05, 0.95) is None, "negative_biased_no_key", "p1 0.95 (min-entropy 0.074 bit a bit): no design (refused as expected)"
        if design(0.05, 0.95) is None else "p1 0.95: a design was found though the source is nearly constant")
    # Clopper-Pearson: 0 of 10 -> upper 0.3085; 5 of 10 -> 0.1871-0.8129 (textbook)
    c0, c5 = clopper_pearson(0, 10), clopper_pearson(5, 10)
    out(abs(c0[1] - 0.30850) < 1e-4 and abs(c5[0] - 0.18709) < 1e-4 and abs(c5[1] - 0.81291) < 1e-4, "clopper_pearson",
        f"0/10 -> {c0[0]:.4f}-{c0[1]:.4f} (0-0.3085); 5/10 -> {c5[0]:.4f}-{c5[1]:.4f} (0.1871-0.8129)")
    # the committed report equals what the committed inputs give
    recs = [evaluate(r) for r in cell_inputs()]
    tmp = os.path.join(ROOT, "build", "keys")
    write(recs, tmp, CMD)
    same = all(open(os.path.join(tmp, f)).read() == open(os.path.join(ROOT, "reports", f)).read()
               if os.path.isfile(os.path.join(ROOT, "reports", f)) else False for f in ("puf_keys.md", "puf_keys.json"))
    # negative control: the same inputs with one cell's worst BER doubled must give a different report
    bad = cell_inputs()
    nb = bad[1]["ber_bits"]; nu = min(nb, 2 * round(bad[1]["ber_used"] * nb))
    bad[1]["ber_used"], bad[1]["ber_ci95"] = nu / nb, clopper_pearson(nu, nb)
    tmpn = os.path.join(ROOT, "build", "keys_neg")
    write([evaluate(r) for r in bad], tmpn, CMD)
    differs = open(os.path.join(tmpn, "puf_keys.md")).read() != open(os.path.join(tmp, "puf_keys.md")).read()
    out(differs, "negative_report_stale", f"{bad[1]['cell']} with its worst BER doubled gives a different report "
        f"({'detected' if differs else 'NOT detected'})")
    out(same, "report_current", "reports/puf_keys.md and .json equal the regenerated ones" if same else
        "reports/puf_keys.md/.json differ from build/keys/ (run make puf-keys)")
    return all(res)


CMD = "make puf-keys"

if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(ROOT, "reports"))
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    if a.selftest:
        selftest()
        sys.exit(0)
    recs = [evaluate(r) for r in cell_inputs()]
    write(recs, a.out, CMD)
    for r in recs:
        d = r["design"]
        print(f"INFO keys/{r['cell']}: p_e {r['p_e_design']:.4f} p1 {r['p1']:.4f} -> " +
              (f"rep {d['rep_r']} + BCH({d['bch_n']},{d['bch_k']},t={d['bch_t']}) x {d['blocks']}, {d['raw_bits']} raw bits, "
               f"{r['area_per_key_um2']:.0f} um^2, {r['energy_per_key_pj']:.2f} pJ" if d else "no key"))
