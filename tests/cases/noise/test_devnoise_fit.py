#!/usr/bin/env python3
"""The device-noise fits (scripts/noise/devnoise_fit.py, issue 24 part 2) against the
extracted netlists and the limits, without ngspice (devnoise_fit.py --check), and the
compiled element's saturation Vds term against the twin (two short ngspice runs):

  committed   scripts/noise/devnoise_params.json against build/cells/*/*.pex.spice: every
              drawn (model, w, l) has its own entry, every entry within the limits: PASS
  boundary    a copy with figures exactly at the limits (saturation 0.75 and 1.25,
              equilibrium strong inversion 0.90 and 1.10, flicker fitted on 8 points at 4
              values of Vds): PASS
  damaged     copies just past a limit (0.7499, 1.2501, 0.8999, 1.1001, 7 points, 3 Vds;
              the 125 C and -40 C sets too, and a missing cold set
              values), one entry
              removed, one constant (c2) removed: each must FAIL naming the device and the
              figure; a netlist fixture with a device that has no fit (w=0.43): FAIL naming it
              and its cell; one with m=2: FAIL; a glob that matches nothing: FAIL
  twin        devnoise_fit.white_density_np with c2 = 0 equals devnoise.white_density_np
              (the lead's form), and with c2 != 0 equals the formula written out here; with
              the saturation Vds term (q0, q1 != 0) both equal the written-out factor, and
              q0 = q1 = 0 is the fit without the keys
  element     devnoise.va with q0, q1 != 0 against the twin (noise current ratio within 1 %);
              a copy without the term (tests/cases/noise/vds_term_dropped.patch) must miss it

Prints PASS/FAIL noisefit/... lines; exit 1 on any FAIL."""
import copy
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..', '..'))
FIT = os.path.join(REPO, 'scripts', 'noise', 'devnoise_fit.py')
PARAMS = os.path.join(REPO, 'scripts', 'noise', 'devnoise_params.json')
PEX = os.environ.get('ACMIRA_PEX_GLOB', os.path.join(REPO, 'build', 'cells', '*', '*.pex.spice'))
sys.path.insert(0, os.path.join(REPO, 'scripts', 'noise'))
sys.path.insert(0, os.path.join(REPO, 'py'))
import numpy as np  # noqa: E402
import devnoise as DN  # noqa: E402
import devnoise_fit as F  # noqa: E402

FAILS = 0


def res(name, ok, info):
    global FAILS
    print('%s noisefit/%s: %s' % ('PASS' if ok else 'FAIL', name, info), flush=True)
    FAILS += not ok


def check(out, pex=PEX):
    p = subprocess.run([sys.executable, FIT, '--check', '--out', out, '--from-pex', pex],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def expect_fail(name, rc, log, *words):
    fails = [ln for ln in log.splitlines() if ln.startswith('FAIL ')]
    hit = [ln for ln in fails if all(w in ln for w in words)]
    res(name, rc != 0 and bool(hit), ('caught: %s' % hit[0]) if hit else
        'not caught (exit %d, %d FAIL lines, none naming %s)' % (rc, len(fails), ' / '.join(words)))


with open(PARAMS) as f:
    BASE = json.load(f)
TMP = tempfile.mkdtemp(prefix='noisefit_')


def write(doc, name):
    path = os.path.join(TMP, name + '.json')
    with open(path, 'w') as f:
        json.dump(doc, f)
    return path


def entry(doc, typ, w, l):
    return F.find_entry(doc['types'], typ, w, l)


# committed file against the netlists
rc, log = check(PARAMS)
npass = sum(ln.startswith('PASS ') for ln in log.splitlines())
res('committed', rc == 0 and 'PASS noise/fit/coverage' in log,
    'exit %d, %d PASS lines%s' % (rc, npass, '' if rc == 0 else ': ' + ' | '.join(
        ln for ln in log.splitlines() if ln.startswith('FAIL '))[:600]))

NF = 'sky130_fd_pr__nfet_01v8'
PF = 'sky130_fd_pr__pfet_01v8'
# at the limits: passes
doc = copy.deepcopy(BASE)
e = entry(doc, PF, 1.07, 0.15)['fit']
e.update(sat_ratio_min=0.75, sat_ratio_max=1.25, eq_si_ratio_min=0.90, eq_si_ratio_max=1.10, flicker_points=8,
         flicker_vds_values=4)
rc, log = check(write(doc, 'boundary'))
res('boundary', rc == 0, 'figures exactly at the limits: exit %d' % rc)

# just past each limit: FAIL naming the device and the figure
for name, key, val, words in (('sat_min', 'sat_ratio_min', 0.7499, ('saturation', 'min 0.7499')),
                              ('sat_max', 'sat_ratio_max', 1.2501, ('saturation', 'max 1.2501')),
                              ('eq_min', 'eq_si_ratio_min', 0.8999, ('equilibrium strong inversion', 'min 0.8999')),
                              ('eq_max', 'eq_si_ratio_max', 1.1001, ('equilibrium strong inversion', 'max 1.1001')),
                              ('flicker', 'flicker_points', 7, ('flicker points 7',)),
                              ('flicker_v', 'flicker_vds_values', 3, ('flicker fitted at 3 Vds values',))):
    doc = copy.deepcopy(BASE)
    entry(doc, NF, 0.42, 0.15)['fit'][key] = val
    rc, log = check(write(doc, name))
    expect_fail('damaged_' + name, rc, log, NF + ' w=0.42 l=0.15', *words)

# the cold and hot sets: one just past a limit at 125 C, one set missing
# (name, device, key path to damage, value or None = delete, words the FAIL line must hold)
SET_CASES = (
    ('hot_sat_max', (PF, 1.07, 0.15), ('fit_hot', 'sat_ratio_max'), 1.2501,
     (PF + ' w=1.07 l=0.15 hot 125 C', 'saturation', 'max 1.2501')),
    ('cold_eq_min', (PF, 1.07, 0.15), ('fit_cold', 'eq_si_ratio_min'), 0.8999,
     (PF + ' w=1.07 l=0.15 cold -40 C', 'equilibrium strong inversion', 'min 0.8999')),
    ('no_cold', (NF, 0.7, 0.15), ('params_cold',), None, (NF + ' w=0.7 l=0.15', 'no cold set')),
    # the corner sets: ss missing, an ff set past a limit, an ff note dropped with no set
    ('no_ss', (NF, 0.42, 0.15), ('params_ss',), None, (NF + ' w=0.42 l=0.15', 'no ss set')),
    ('ff_sat_min', (NF, 0.42, 0.15), ('fit_ff', 'sat_ratio_min'), 0.7499,
     (NF + ' w=0.42 l=0.15 ff 25 C', 'saturation', 'min 0.7499')),
    ('ff_note_dropped', (PF, 1.07, 0.15), ('ff_unfitted',), None, (PF + ' w=1.07 l=0.15', 'no ff set')),
)
for name, dev, path, val, words in SET_CASES:
    doc = copy.deepcopy(BASE)
    e = entry(doc, *dev)
    for k in path[:-1]:
        e = e[k]
    if val is None:
        del e[path[-1]]
    else:
        e[path[-1]] = val
    rc, log = check(write(doc, name))
    expect_fail('damaged_' + name, rc, log, *words)

# an entry removed: the drawn device is named with its cells
doc = copy.deepcopy(BASE)
doc['types'][NF] = [x for x in doc['types'][NF] if x is not entry(doc, NF, 0.425, 0.15)]
rc, log = check(write(doc, 'removed'))
expect_fail('damaged_removed', rc, log, 'coverage', NF + ' w=0.425 l=0.15', 'acmira__')

# a constant removed
doc = copy.deepcopy(BASE)
del entry(doc, 'sky130_fd_pr__nfet_01v8_lvt', 0.65, 0.15)['params']['c2']
rc, log = check(write(doc, 'no_c2'))
expect_fail('damaged_no_c2', rc, log, 'sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15', 'missing', 'c2')

# netlist fixtures: a device without a fit; a device with m=2; no netlist at all
rc, log = check(PARAMS, os.path.join(HERE, 'unfitted_w.pex.spice'))
expect_fail('pex_unfitted', rc, log, 'coverage', NF + ' w=0.43 l=0.15', 'unfitted_w')
res('pex_fitted_device_passes', 'FAIL noise/fit/coverage: %s w=0.42 ' % NF not in log,
    'the fixture\'s fitted device (nfet_01v8 w=0.42) is not reported missing')
rc, log = check(PARAMS, os.path.join(HERE, 'multiplier.pex.spice'))
expect_fail('pex_multiplier', rc, log, 'multiplier', 'm=2')
rc, log = check(PARAMS, os.path.join(TMP, 'none', '*.pex.spice'))
expect_fail('pex_none', rc, log, 'no extracted netlist matches')

# the numpy twin
vds = np.array([1e-6, 1e-3, 0.05, 0.4, 1.8])
idd = np.array([3e-10, 2e-7, 5e-6, 8e-5, 1.5e-4])
for typ, w, l in ((NF, 0.42, 0.15), (PF, 1.07, 0.15), ('sky130_fd_pr__pfet_01v8_hvt', 1.0, 0.2)):
    par = dict(entry(BASE, typ, w, l)['params'])
    p0 = dict(par, c2=0.0)
    a, b = F.white_density_np(p0, vds, idd, w, l, 25.0), DN.white_density_np(p0, vds, idd, w, l, 25.0)
    res('twin_c2_zero_%s_w%g' % (typ.split('__')[1], w), np.allclose(a, b, rtol=1e-12, atol=0),
        'c2 = 0: devnoise_fit and devnoise agree to %.1e' % float(np.max(np.abs(a / b - 1))))
    ut = DN.KB * 298.15 / DN.Q
    ref = []
    for v, i in zip(vds, idd):
        i0 = math.exp(par['li0']) * w / l
        vte = ut * (1 + par['a'] * math.sqrt(i / i0) + par['a2'] * i / i0)
        i_f = i / (1 - math.exp(-(v + 1e-9) / vte))
        x = min(max(math.log10(i_f / i0), -4), 3)
        y = math.exp(sum(par['p%d' % k] * x ** k for k in range(5)))
        ce = math.exp(par['c0'] + par['c1'] * x + par['c2'] * x * x)
        r = i / i_f
        ref.append(DN.Q * (i_f + (i_f - i)) * y * (ce + (1 - ce) * r))
    a = F.white_density_np(par, vds, idd, w, l, 25.0)
    res('twin_c2_%s_w%g' % (typ.split('__')[1], w), np.allclose(a, ref, rtol=1e-6, atol=0) and par['c2'] != 0,
        'c2 = %.4g: written-out formula agrees to %.1e' % (par['c2'], float(np.max(np.abs(a / np.array(ref) - 1)))))
    # the saturation Vds term (issue 39): devnoise_fit, devnoise and the written-out factor
    # (1 + |Vds|/0.1 V)^(q0 + q1 x) agree; with q0 = q1 = 0 (and without the keys) nothing changes
    pq = dict(par, q0=0.25, q1=-0.07)
    a, b = F.white_density_np(pq, vds, idd, w, l, 25.0), DN.white_density_np(pq, vds, idd, w, l, 25.0)
    fac = []
    for v, i in zip(vds, idd):
        i0 = math.exp(par['li0']) * w / l
        vte = ut * (1 + par['a'] * math.sqrt(i / i0) + par['a2'] * i / i0)
        x = min(max(math.log10(i / (1 - math.exp(-(v + 1e-9) / vte)) / i0), -4), 3)
        fac.append((1 + (v + 1e-9) / 0.1) ** (0.25 - 0.07 * x))
    want = np.array(ref) * np.array(fac)
    z = dict(par, q0=0.0, q1=0.0)
    res('twin_vds_term_%s_w%g' % (typ.split('__')[1], w),
        np.allclose(a, b, rtol=1e-12, atol=0) and np.allclose(a, want, rtol=1e-6, atol=0)
        and np.allclose(DN.white_density_np(z, vds, idd, w, l, 25.0), DN.white_density_np(par, vds, idd, w, l, 25.0),
                        rtol=1e-14, atol=0) and 'q0' not in par,
        'q0 = 0.25, q1 = -0.07: devnoise_fit and devnoise agree to %.1e, the written-out factor to %.1e; '
        'q = 0 as without the keys' % (float(np.max(np.abs(a / b - 1))), float(np.max(np.abs(a / want - 1)))))


# the compiled element (scripts/noise/devnoise.va) applies the saturation Vds term as the twin
# does: one pfet_01v8 w=1.07 card without and with q0 = 0.3, q1 = -0.08 on a 9 kOhm channel
# (|Id| 0.1 mA, |Vds| 0.9 V), the same seed, flicker off: the ratio of the two noise currents'
# standard deviations must be the twin's sqrt(S ratio) within 1 %.  A copy of devnoise.va with
# the term dropped (tests/cases/noise/vds_term_dropped.patch) must miss it.
def vds_term_ratio(osdi, tag):
    """(element std ratio, twin sqrt(S ratio)) with the element compiled in OSDI."""
    import validate as V
    import benchlib as B
    P = DN.load_params()
    base = dict(DN.pick(P, PF, 1.07, 0.15))
    base.pop('_cold', None)
    base.pop('_hot', None)
    rd = os.path.join(REPO, 'build', 'noise', 'fitcheck', tag)
    std, bias = {}, {}
    for name, q in (('q_off', (0.0, 0.0)), ('q_on', (0.3, -0.08))):
        par = dict(base, q0=q[0], q1=q[1])
        head, card = V.element_text(PF, 1.07, 0.15, par, 10e-12, 1.0, False, 20e-9, 'nzm_vq_' + name)
        head = [('pre_osdi %s' % osdi) if ln.startswith('pre_osdi ') else ln for ln in head]
        deck = ['* the Vds term: %s' % name, '.option temp=25'] + head + [
            'Vd0 d0 0 dc %.9g' % (1e-4 * 9000.1), 'N0 d0 di0 0 si0 %s w=1.07 l=0.15 m=1 dev=0' % card.split()[1],
            'R0 di0 si0 9000', card, '.option method=trap', '.control', 'op', 'echo OPB $&i(Vd0) $&v(di0)',
            'set wr_singlescale', 'tran 2p 20n 0 2p', 'linearize i(Vd0)', 'wrdata %s.txt i(Vd0)' % name,
            'quit', '.endc', '.end']
        log, _ = B.run_ngspice(rd, name, '\n'.join(deck) + '\n')
        m = re.search(r'^OPB\s+(\S+)\s+(\S+)', log, re.M)
        d = V.read_arr(os.path.join(rd, name + '.txt'), 20e-9)
        i = d[:, 1][d[:, 0] > 2e-9]
        std[name], bias[name] = float(np.std(i - i.mean())), (abs(float(m.group(1))), abs(float(m.group(2))))
    s = {n: float(DN.white_density_np(dict(base, q0=q[0], q1=q[1]), np.array([bias[n][1]]), np.array([bias[n][0]]),
                                      1.07, 0.15, 25.0)[0]) for n, q in (('q_off', (0, 0)), ('q_on', (0.3, -0.08)))}
    return std['q_on'] / std['q_off'], math.sqrt(s['q_on'] / s['q_off'])


import re  # noqa: E402
sys.path.insert(0, os.path.join(REPO, 'scripts', 'store'))
try:
    got, want = vds_term_ratio(DN.osdi_path(), 'vds_term')
    res('element_vds_term', abs(got / want - 1) <= 0.01 and abs(want - 1) > 0.1,
        'scripts/noise/devnoise.va: noise current ratio with/without q %.5f, twin %.5f (within 1 %%)' % (got, want))
    dva = os.path.join(TMP, 'devnoise.va')
    shutil.copy(os.path.join(REPO, 'scripts', 'noise', 'devnoise.va'), dva)
    pp = subprocess.run(['patch', '-p0', '--no-backup-if-mismatch', dva], capture_output=True, text=True,
                        stdin=open(os.path.join(HERE, 'vds_term_dropped.patch')))
    po = subprocess.run(['openvaf', dva, '-o', os.path.join(TMP, 'devnoise_bug.osdi')], capture_output=True, text=True)
    if pp.returncode or po.returncode:
        res('damaged_element_vds_term', False, 'the damaged copy was not made (patch exit %d, openvaf exit %d)' % (
            pp.returncode, po.returncode))
    else:
        got, want = vds_term_ratio(os.path.join(TMP, 'devnoise_bug.osdi'), 'vds_term_damaged')
        res('damaged_element_vds_term', abs(got / want - 1) > 0.01,
            '%s: devnoise.va without the Vds term: ratio %.5f, twin %.5f' % (
                'caught' if abs(got / want - 1) > 0.01 else 'NOT caught', got, want))
except Exception as e:   # a run that cannot be made is a FAIL, never a skip
    res('element_vds_term', False, 'the element runs failed: %s: %s' % (type(e).__name__, e))

shutil.rmtree(TMP)
print('noisefit: %d failed' % FAILS)
sys.exit(1 if FAILS else 0)
