#!/usr/bin/env python3
"""Which cells and bench devices the device-noise model covers (issue 24 part 2).

Every extracted netlist build/cells/<cell>/<cell>.pex.spice and every kit cell
or bench transistor that a noisy bench instantiates goes through
scripts/noise/devnoise.py instrument(): it must find a fit for every
transistor (same model, length within L_TOL, width within W_TOL of a fitted
width) or refuse naming the cell, the device and the rule.

PASS/FAIL lines:
  noise/coverage/<cell>          the cell's every transistor has a fit
  noise/coverage/bench_<what>    the bench-only transistors (the cspuf bank's
                                 bias diode, the kit hs inv_1 of store/fresh.py)
  noise/coverage/refuse_*        negative cases that must be refused: a width
                                 just past W_TOL on each side, a length just past
                                 L_TOL, a model without a fit (`nokit` suffix), a
                                 device without numeric w=, a bench temperature one
                                 degree past the fitted range on each side
  noise/coverage/accept_*        the limit cases just inside (and at the range's ends)
and one line `COVERAGE <n> of <m> cells with devices` (reports/targets.tsv
noise_fit_cells reads it from build/noise/coverage.result).
usage: coverage.py [--cells build/cells]
"""
import argparse
import glob
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
import devnoise as DN  # noqa: E402

# transistors that the noisy benches add beside the cells (scripts/store/mc.py cspuf
# bank bias; scripts/store/fresh.py drives VSW's header from the kit's hs inv_1)
BENCH = {
    'cspuf_bias': 'XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4',
}
KIT_PEX = {'kit_hs_inv_1': os.path.join(REPO, 'build', 'views', 'kit_pex_hs', 'sky130_fd_sc_hs__inv_1.pex.spice')}


def try_inst(text, cell):
    """(ok, devices or the refusal)."""
    try:
        _, n = DN.instrument(text, 25.0, cell=cell, params=PARAMS)
        return True, n
    except SystemExit as e:
        return False, str(e)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--cells', default=os.path.join(REPO, 'build', 'cells'))
    a = ap.parse_args()
    global PARAMS
    PARAMS = DN.load_params()
    lines, n_ok, n_dev = [], 0, 0
    pex = sorted(glob.glob(os.path.join(a.cells, 'acmira__*', 'acmira__*.pex.spice')))
    ncells = len([d for d in glob.glob(os.path.join(REPO, 'cells', 'acmira__*')) if os.path.isdir(d)])
    for p in pex:
        cell = os.path.basename(os.path.dirname(p))
        text = open(p).read()
        if 'sky130_fd_pr__' not in text:
            continue      # tap, tie without devices ... nothing to cover
        n_dev += 1
        ok, info = try_inst(text, cell)
        n_ok += ok
        lines.append('%s noise/coverage/%s: %s' % ('PASS' if ok else 'FAIL', cell,
                                                   '%d transistors fitted' % info if ok else info))
    for what, line in BENCH.items():
        ok, info = try_inst(line + '\n', what)
        lines.append('%s noise/coverage/bench_%s: %s' % ('PASS' if ok else 'FAIL', what, 'fitted' if ok else info))
    for what, path in KIT_PEX.items():
        if not os.path.isfile(path):
            lines.append('FAIL noise/coverage/bench_%s: %s not built' % (what, os.path.relpath(path, REPO)))
            continue
        ok, info = try_inst(open(path).read(), what)
        lines.append('%s noise/coverage/bench_%s: %s' % ('PASS' if ok else 'FAIL', what,
                                                         '%d transistors fitted' % info if ok else info))
    # negative cases: each must be refused, and for the rule it breaks
    fits = [e['params'] for e in PARAMS['sky130_fd_pr__nfet_01v8']]
    lens = sorted({f['l_fit'] for f in fits})
    # a fitted width and length whose neighbours lie farther than the tolerances, so that
    # the case just past one rule meets no other fit
    fit = next(f for f in fits
               if all(abs(m - f['l_fit']) > 3 * DN.L_TOL for m in lens if m != f['l_fit'])
               and all(abs(g['w_fit'] / f['w_fit'] - 1) > 3 * DN.W_TOL for g in fits
                       if g is not f and abs(g['l_fit'] - f['l_fit']) <= DN.L_TOL))
    w0, l0 = fit['w_fit'], fit['l_fit']
    step = DN.W_TOL * 1.2
    cases = {
        'refuse_width_above': ('X1 d g s b sky130_fd_pr__nfet_01v8 w=%.6g l=%g' % (w0 * (1 + step), l0), 'width within'),
        'refuse_width_below': ('X1 d g s b sky130_fd_pr__nfet_01v8 w=%.6g l=%g' % (w0 * (1 - step), l0), 'width within'),
        'refuse_length': ('X1 d g s b sky130_fd_pr__nfet_01v8 w=%g l=%.6g' % (w0, l0 + DN.L_TOL * 1.2), 'length within'),
        'refuse_model': ('X1 d g s b sky130_fd_pr__nfet_01v8_nokit w=%g l=%g' % (w0, l0), 'only fitted device types'),
        'refuse_no_width': ('X1 d g s b sky130_fd_pr__nfet_01v8 l=%g' % l0, 'plain um values'),
    }
    for name, (line, rule) in cases.items():
        ok, info = try_inst(line + '\n', 'case_' + name)
        caught = (not ok) and rule in info
        lines.append('%s noise/coverage/%s: %s' % ('PASS' if caught else 'FAIL', name,
                                                   ('refused: ' + info) if not ok else 'accepted (%s)' % line))
    # limit cases just inside W_TOL / L_TOL must be accepted
    inside = {
        'accept_width_inside': 'X1 d g s b sky130_fd_pr__nfet_01v8 w=%.6g l=%g' % (w0 * (1 + DN.W_TOL * 0.8), l0),
        'accept_length_inside': 'X1 d g s b sky130_fd_pr__nfet_01v8 w=%g l=%.6g' % (w0, l0 + DN.L_TOL * 0.8),
    }
    for name, line in inside.items():
        ok, info = try_inst(line + '\n', 'case_' + name)
        lines.append('%s noise/coverage/%s: %s' % ('PASS' if ok else 'FAIL', name, 'accepted' if ok else info))
    # the temperature rule: the fitted range's end accepted, one degree past it refused
    sets = DN.temp_sets(DN.pick(PARAMS, 'sky130_fd_pr__nfet_01v8', w0, l0))
    lo, hi = (sets[0][0], sets[2][0]) if sets[0][1] is not sets[2][1] else (sets[1][0] - DN.TEMP_TOL, sets[1][0] + DN.TEMP_TOL)
    line = 'X1 d g s b sky130_fd_pr__nfet_01v8 w=%g l=%g\n' % (w0, l0)
    for name, t, want in (('accept_temp_hot_end', hi, True), ('accept_temp_cold_end', lo, True),
                          ('refuse_temp_above', hi + 1, False), ('refuse_temp_below', lo - 1, False)):
        try:
            DN.instrument(line, t, params=PARAMS, cell='case_' + name)
            ok, info = True, 'accepted at %g C' % t
        except SystemExit as e:
            ok, info = False, str(e)
        good = ok if want else (not ok and 'extrapolation in temperature' in info)
        lines.append('%s noise/coverage/%s: %s' % ('PASS' if good else 'FAIL', name, info))
    lines.append('COVERAGE %d of %d cells with devices (%d cells in the library)' % (n_ok, n_dev, ncells))
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
