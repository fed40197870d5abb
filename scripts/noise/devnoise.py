"""Device noise for ngspice transients (issue 18 part 1; seeded, issue 24).

ngspice computes no device noise in `.tran`.  `instrument(text, ...)` rewrites a
SPICE netlist so that every sky130 transistor instance

    X<n> D G S B sky130_fd_pr__nfet_01v8 ... w=W l=L

gets a drain-current noise source between its drain and source whose density
follows the device's own bias at every time point:

    X<n> nzd<k> G nzs<k> B sky130_fd_pr__nfet_01v8 ... w=W l=L   (drain and source moved)
    N<k> D nzd<k> S nzs<k> nzm_<fit> w=W l=L m=M dev={nzid*4096+k}

N<k> is the compiled element scripts/noise/devnoise.va (OpenVAF -> OSDI,
build/noise/devnoise.osdi, loaded by the deck's `pre_osdi`): sense branches
D-nzd<k> and S-nzs<k> give the drain and source terminal currents (their half
difference is the channel current, the charge of a moving gate cancelling), and
a current from D to S injects amplitude(Id, Vds) times unit noise.  The white density is written in
terms of |Id| and |Vds| (the fitted expressions; white_density_np below is the
numpy twin the fit uses):

    vte = UT (1 + a sqrt(|Id|/I0) + a2 |Id|/I0),  I0 = exp(li0) W/L
    I_F = |Id| / (1 - exp(-|Vds|/vte)),  I_R = I_F - |Id|,  IC = I_F/I0
    S_white = q (I_F + I_R) y(IC) (ce + (1 - ce) |Id|/I_F)
    y(IC) = exp(p0 + p1 x + p2 x^2 + p3 x^3 + p4 x^4),  ce = exp(c0 + c1 x + c2 x^2),  x = log10(IC) in [-4, 3]
    times (1 + |Vds|/VQ)^(q0 + q1 x), VQ = 0.1 V: the saturation Vds term (issue 39)

q0 and q1 are 0 in every fit that meets the limits without them (devnoise_fit.py
fits them only where the form without them does not: pfet_01v8 w=0.84 and
pfet_01v8_hvt w=1.1 l=0.16 at ff); they belong to the 25 C fit of the card and
act at every temperature (devnoise.va's lnsw reads them from the card).

With y = ce = 1 this is the shot noise of the forward and reverse channel
currents, 2q(I_F + I_R): 2qI in saturated weak inversion and 4kT g_ds0 at
Vds = 0.  y(IC) and ce hold what the kit's BSIM4 channel noise (tnoimod=1)
adds: they are fitted to the kit's own `.noise` by scripts/noise/devnoise_fit.py,
and so is the flicker density S_fl(f0), a quadratic in ln|Id| and ln|Vds|
(injected as S_fl(f0) f0/f).  UT is kT/q at the circuit temperature.  Because
the model reads the device's own current, a mismatch draw or a corner moves the
noise with the current.

Unit noise is seeded and repeatable: sample n of every stream is a Gaussian
from an integer hash of (seed, device id, stream, n), linearly interpolated
between samples (devnoise.va).  Nothing draws from ngspice's generator, so
the same seed gives the same samples bit for bit on every run, another seed
other samples, and a mismatch draw is the same with and without noise.  Every
copy of a subcircuit gets its own device ids (the parameter nzid passed down
the hierarchy).  unit_density_np gives the unit sources' spectra:
white 2 nt sinc^4(f nt); 1/f the octave sum, 1/(pi f) in its band.

The constants are fitted per device type, drawn width and length (the sizes
the cells use); a device must match a fitted width within W_TOL and its length
within L_TOL, or it is refused naming the cell, the device and the rule.
"""
import json
import math
import os
import re

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PARAMS = os.path.join(HERE, 'devnoise_params.json')
PDK = os.environ.get('PDK_ROOT', '/opt/pdk')
LIB = os.path.join(PDK, 'sky130A', 'libs.tech', 'combined', 'sky130.lib.spice')
KB = 1.380649e-23
Q = 1.602176634e-19
WHITE_KEYS = ('li0', 'a', 'p0', 'p1', 'p2', 'p3', 'c0', 'c1', 'p4', 'a2')
CARD_KEYS = WHITE_KEYS + ('c2',)   # c2 (ce quadratic in x) is 0 in a fit without it
GMAX_DEFAULT = 1e3  # S: no bound on |Id|/|Vds| (a fit without gmax)
L_TOL = 0.005      # um: a device length must match a fitted length to this
W_TOL = 0.005      # a device width must be within 0.5 % of a fitted width (every drawn width has its fit)
VA = os.path.join(HERE, 'devnoise.va')
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
OSDI = os.path.join(REPO, 'build', 'noise', 'devnoise.osdi')
ID_STRIDE = 4096   # device ids: nzid * ID_STRIDE + k (k < ID_STRIDE devices a subcircuit)
FLICKER_CF = 3 ** -0.5   # 1/f octave weight: the equal-weight octave sum has 1/(pi f) (unit_density_np)
FLICKER_FLOOR_OCT = 1    # at least this many 1/f octaves
TEMP_TOL = 2.0     # C: a fit without cold/hot sets serves only its own temperature to this
VQ = 0.1           # V: the Vds scale of the saturation term (q0, q1; devnoise.va lnsw's 0.1)
Q_KEYS = ('q0', 'q1')   # the saturation Vds term's constants (0 when a fit has none)


def ut(temp):
    return KB * (temp + 273.15) / Q


def load_params(path=PARAMS):
    if not os.path.isfile(path):
        raise SystemExit('FAIL noise: %s missing (python3 scripts/noise/devnoise_fit.py)' % path)
    with open(path) as f:
        return json.load(f)['types']


def _white_one(par, vds, idd, w, l, temp, q=(0.0, 0.0)):
    """white density (A^2/Hz) of one fit (the expressions of devnoise.va lnsw); q: the
    card's saturation Vds term (q0, q1), the 25 C fit's at every temperature."""
    u = ut(temp)
    i0 = math.exp(par['li0']) * w / l
    vd = np.abs(vds) + 1e-9
    idd = np.abs(idd) + 1e-18
    vte = u * (1 + par['a'] * np.sqrt(idd / i0) + par['a2'] * idd / i0)
    i_f = np.minimum(idd / (-np.expm1(-vd / vte)), idd + par.get('gmax', 1e3) * vte)
    x = np.clip(np.log(i_f / i0) / math.log(10), -4, 3)
    y = np.exp(par['p0'] + x * (par['p1'] + x * (par['p2'] + x * (par['p3'] + x * par['p4']))))
    r = idd / i_f
    ce = np.exp(par['c0'] + x * (par['c1'] + x * par.get('c2', 0.0)))
    return Q * i_f * (2 - r) * y * (ce + (1 - ce) * r) * np.exp((q[0] + q[1] * x) * np.log1p(vd / VQ))


def _flicker_one(par, vds, idd):
    li = np.log(np.abs(idd) + 1e-18)
    lc = np.clip(li, par['li_lo'], par['li_hi'])
    lv = np.log(np.maximum(np.abs(vds), 0.01))
    return np.exp(par['kf'] + par['af'] * lc + par['bf'] * lv + par['cf'] * lc ** 2 + par['df'] * lc * lv
                  + 2 * np.minimum(li - lc, 0) + np.maximum(li - lc, 0))


def temp_sets(par):
    """[(temperature C, fit)] of a device's fit: the base fit (temp_fit, 25 C when not
    stated) and, when the fit file has them, the fits at a cold and a hot temperature
    (par['_cold'], par['_hot'] from pick())."""
    t0 = par.get('temp_fit', 25.0)
    c, h = par.get('_cold'), par.get('_hot')
    if c and h:
        return [(c['temp_fit'], c), (t0, par), (h['temp_fit'], h)]
    return [(t0 - 65.0, par), (t0, par), (t0 + 100.0, par)]


def lagrange(temp, sets):
    """weights of the three fit temperatures at temp, held to their range (devnoise.va lag)."""
    (ta, _), (tb, _), (tc, _) = sets
    t = min(max(temp, ta), tc)
    return [(t - tb) * (t - tc) / ((ta - tb) * (ta - tc)), (t - ta) * (t - tc) / ((tb - ta) * (tb - tc)),
            (t - ta) * (t - tb) / ((tc - ta) * (tc - tb))]


def white_density_np(par, vds, idd, w, l, temp):
    """numpy twin of devnoise.va's white density (A^2/Hz): ln S interpolated in
    temperature through the fits at three temperatures (one fit: that fit)."""
    sets = temp_sets(par)
    q = tuple(par.get(k, 0.0) for k in Q_KEYS)
    if sets[0][1] is sets[2][1]:
        return _white_one(par, vds, idd, w, l, temp, q)
    wts = lagrange(temp, sets)
    return np.exp(sum(k * np.log(_white_one(p, vds, idd, w, l, temp, q)) for k, (_, p) in zip(wts, sets)))


def flicker_f0_np(par, vds, idd, temp=None):
    """numpy twin of the flicker density at f0 (A^2/Hz), interpolated like the white."""
    sets = temp_sets(par)
    if temp is None or sets[0][1] is sets[2][1]:
        return _flicker_one(par, vds, idd)
    wts = lagrange(temp, sets)
    return np.exp(sum(k * np.log(_flicker_one(p, vds, idd)) for k, (_, p) in zip(wts, sets)))


DEV_RE = re.compile(r'^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$', re.I)
FIT_KEYS = CARD_KEYS + ('kf', 'af', 'bf', 'cf', 'df', 'li_lo', 'li_hi', 'f0')


def _param(rest, key):
    m = re.search(r'(?:^|\s)%s\s*=\s*([^\s]+)' % key, rest, re.I)
    return m.group(1) if m else None


def osdi_path():
    """build/noise/devnoise.osdi, compiled from devnoise.va when missing or older
    (into a temporary file renamed in place: parallel benches may ask at once)."""
    if not os.path.isfile(OSDI) or os.path.getmtime(OSDI) < os.path.getmtime(VA):
        import subprocess
        import tempfile
        os.makedirs(os.path.dirname(OSDI), exist_ok=True)
        fd, tmp = tempfile.mkstemp(suffix='.osdi', dir=os.path.dirname(OSDI))
        os.close(fd)
        p = subprocess.run(['openvaf', VA, '-o', tmp], capture_output=True, text=True)
        if p.returncode != 0 or not os.path.getsize(tmp):
            os.remove(tmp)
            raise SystemExit('FAIL noise: openvaf could not compile %s: %s' % (VA, (p.stdout + p.stderr)[-500:]))
        os.replace(tmp, OSDI)
    return OSDI


def model_name(model, par):
    return 'nzm_%s_w%s_l%s' % (model.split('__')[-1], ('%g' % par['w_fit']).replace('.', 'p'),
                               ('%g' % par['l_fit']).replace('.', 'p'))


def noct_for(tstop, nt):
    """1/f octaves for a transient of tstop: the slowest octave's sample time
    nt 2^noct reaches tstop (trnoise's 1/f also spans the run)."""
    if not tstop:
        return 10
    return int(min(24, max(FLICKER_FLOOR_OCT, math.ceil(math.log2(max(tstop / nt, 2))))))


def instrument(text, temp=None, nt=10e-12, scale=1.0, flicker=True, params=None, cell=None, info=None,
               seed=1, tstop=None, corner='tt', fine=None):
    """Return (netlist text with a noise source on every transistor, number of devices).

    seed: the noise seed (an integer; reseed_lines changes it between analyses of one
    process).  fine: None, or (ntf, tf0, tf1, tfp): the white sample time ntf from tf0 to tf1 (s),
    repeated every tfp (0: once), the windows where a bench's node held through a switch is
    released (benchnoise.py).  scale multiplies the injected noise power (1 = the model; the negative
    controls of the validation use 10 and 0.5).  tstop sets the 1/f octaves.  temp (C,
    the bench's): refused outside the fitted temperatures of any device (the element
    itself reads the circuit temperature); None skips that check.  corner (tt, ss, ff: the
    bench's model section without _mm): the fits of that section at 25 C are the base set
    (the cold and hot sets are tt's); a section without fits is refused.
    info (a list) receives one dict per device: k, subckt, name, model, w, l, m.
    The returned text starts with the `pre_osdi` control block and ends with the
    model cards; every subcircuit holding transistors (directly or below) gets a
    parameter nzid, and every instance of one passes its own, so each copy has
    its own noise streams."""
    P = params or load_params()
    lines = text.splitlines()
    # subcircuits that hold transistors, directly or through their instances
    defs, cur = {}, None
    for line in lines:
        s = line.strip()
        m0 = re.match(r'^\.subckt\s+(\S+)', s, re.I)
        if m0:
            cur = m0.group(1).lower()
            defs[cur] = dict(dev=False, calls=set())
        elif re.match(r'^\.ends', s, re.I):
            cur = None
        elif cur and DEV_RE.match(s) and re.search(r'fet', DEV_RE.match(s).group(6), re.I):
            defs[cur]['dev'] = True
        elif cur and re.match(r'^X', s, re.I):
            defs[cur]['calls'].add(_subckt_of(s))
    noisy = {k for k, v in defs.items() if v['dev']}
    grew = True
    while grew:
        grew = False
        for k, v in defs.items():
            if k not in noisy and v['calls'] & noisy:
                noisy.add(k)
                grew = True
    out, n, sub, models = [], 0, None, {}
    kin, xin = 0, 0     # device and instance counters of the current scope
    for line in lines:
        s = line.strip()
        m0 = re.match(r'^\.subckt\s+(\S+)', s, re.I)
        if m0:
            sub = m0.group(1)
            kin, xin = 0, 0
            out.append(line + (' nzid=0' if sub.lower() in noisy else ''))
            continue
        if re.match(r'^\.ends', s, re.I):
            sub = None
            kin, xin = 0, 0
            out.append(line)
            continue
        m = DEV_RE.match(s)
        if m and re.search(r'fet', m.group(6), re.I):
            name, d, g, src, b, model, rest = m.groups()
            where = sub or cell or '(top level)'
            if model not in P:
                raise SystemExit('FAIL noise: cell %s device %s: model %s has no fitted noise parameters '
                                 '(scripts/noise/devnoise_params.json; rule: only fitted device types)' % (where, name, model))
            try:
                w, l = float(_param(rest, 'w')), float(_param(rest, 'l'))
            except (TypeError, ValueError):
                raise SystemExit('FAIL noise: cell %s device %s: no numeric w= / l= (rule: plain um values)' % (where, name))
            par = pick(P, model, w, l, corner)
            if par is None:
                raise SystemExit('FAIL noise: cell %s device %s: %s w=%g l=%g has no noise fit for the %s models '
                                 '(rule: only fitted corners)' % (where, name, model, w, l, corner))
            if abs(l - par['l_fit']) > L_TOL:
                raise SystemExit('FAIL noise: cell %s device %s: l=%g but %s noise was fitted at l=%s '
                                 '(rule: length within %g um of a fit)' % (
                                     where, name, l, model, '/'.join(sorted({'%g' % e['params']['l_fit'] for e in P[model]})), L_TOL))
            if abs(w / par['w_fit'] - 1) > W_TOL:
                raise SystemExit('FAIL noise: cell %s device %s: w=%g l=%g but %s noise was fitted at w=%s for l=%g '
                                 '(rule: width within %g %% of a fitted width)' % (
                                     where, name, w, l, model,
                                     '/'.join('%g' % e['params']['w_fit'] for e in P[model] if abs(e['params']['l_fit'] - l) <= L_TOL),
                                     l, W_TOL * 100))
            if temp is not None:
                sets = temp_sets(par)
                lo, hi = (sets[0][0], sets[2][0]) if sets[0][1] is not sets[2][1] else (sets[1][0] - TEMP_TOL, sets[1][0] + TEMP_TOL)
                if not lo - 1e-9 <= temp <= hi + 1e-9:
                    raise SystemExit('FAIL noise: cell %s device %s: %s w=%g l=%g noise is fitted for %g..%g C, the bench '
                                     'runs at %g C (rule: no extrapolation in temperature)' % (where, name, model, w, l, lo, hi, temp))
            mult = _param(rest, 'm')
            mult = float(mult) if mult else 1.0
            if kin >= ID_STRIDE:
                raise SystemExit('FAIL noise: cell %s: more than %d transistors in one subcircuit (rule: device ids)' % (where, ID_STRIDE))
            mn = model_name(model, par)
            models[mn] = par
            if info is not None:
                info.append(dict(k=n, subckt=sub or '(top level)', name=name, model=model, w=w, l=l, m=mult))
            dev = '{nzid*%d+%d}' % (ID_STRIDE, kin) if sub else '%d' % kin
            out.append('%s nzd%d %s nzs%d %s %s%s' % (name, n, g, n, b, model, rest))
            out.append('Nnz%d %s nzd%d %s nzs%d %s w=%g l=%g m=%g dev=%s' % (n, d, n, src, n, mn, w, l, mult, dev))
            n += 1
            kin += 1
            continue
        if re.match(r'^X', s, re.I) and _subckt_of(s) in noisy:
            xin += 1
            nz = '{nzid*%d+%d}' % (ID_STRIDE, xin) if sub else '%d' % xin
            out.append(line + ' nzid=%s' % nz)
            continue
        out.append(line)
    head = ['.control', 'pre_osdi %s' % osdi_path(), '.endc']
    noct = noct_for(tstop, nt)
    if fine is not None:
        ntf, tf0, tf1, tfp = fine
        if not (0 < ntf <= nt and 0 <= tf0 < tf1 and (tfp == 0 or tfp > tf1 - tf0)):
            raise SystemExit('FAIL noise: %s: fine window (ntf %g s, %g..%g s, every %g s) is not a finer sample time '
                             'over a time span (rule: 0 < ntf <= nt, tf0 < tf1, a period longer than the window)' % (
                                 cell or '(deck)', ntf, tf0, tf1, tfp))
    win = ' ntf=%.6g tf0=%.6g tf1=%.6g tfp=%.6g' % fine if fine is not None else ''
    cards = ['.model %s devnoise %s nt=%.6g scale=%.6g seed=%d flicker=%d noct=%d cf_oct=%.9g%s' % (
        mn, card_params(par), nt, scale, int(seed), 1 if flicker else 0,
        noct, FLICKER_CF, win) for mn, par in sorted(models.items())]
    return '\n'.join(head + out + cards) + '\n', n


def card_params(par):
    """model-card parameters of a fit: the base constants, the cold (_c) and hot (_h)
    ones and the three temperatures (devnoise.va interpolates between them)."""
    (tc, pc), (t0, p0), (th, ph) = temp_sets(par)
    keys = [k for k in FIT_KEYS if k != 'f0']
    out = ['%s=%.10g' % (k, p0.get(k, 0.0) if k == 'c2' else p0[k]) for k in FIT_KEYS]
    out.append('gmax=%.6g' % p0.get('gmax', GMAX_DEFAULT))
    out += ['%s=%.10g' % (k, p0.get(k, 0.0)) for k in Q_KEYS]
    out += ['%s_c=%.10g' % (k, pc.get(k, 0.0) if k == 'c2' else pc[k]) for k in keys]
    out += ['%s_h=%.10g' % (k, ph.get(k, 0.0) if k == 'c2' else ph[k]) for k in keys]
    out += ['tc=%g' % tc, 't0=%g' % t0, 'th=%g' % th]
    return ' '.join(out)


def _subckt_of(line):
    """subcircuit name of an X line (the last token that is not name=value)."""
    toks = [t for t in line.split()[1:] if '=' not in t]
    return toks[-1].lower() if toks else ''


def models_of(text):
    """names of the noise model cards in an instrumented netlist."""
    return re.findall(r'^\.model\s+(nzm_\S+)\s+devnoise', text, re.M)


def reseed_lines(text, seed):
    """.control lines that give every noise model of `text` the seed (after a reset)."""
    return ['altermod %s seed=%d' % (mn, int(seed)) for mn in models_of(text)]


def unit_density_np(f, nt, noct=None, kind='white'):
    """One-sided density (V^2/Hz) of the unit sources of devnoise.va at f:
    white: linear interpolation of unit-variance samples every nt, 2 nt sinc^4(f nt);
    flicker: FLICKER_CF^2 times the sum over octaves j = 0..noct of 2 nt 2^j sinc^4(f nt 2^j)
    (1/(pi f) within a few % in its band)."""
    f = np.asarray(f, float)
    if kind == 'white':
        return 2 * nt * np.sinc(f * nt) ** 4
    return FLICKER_CF ** 2 * sum(2 * nt * 2 ** j * np.sinc(f * nt * 2 ** j) ** 4 for j in range(0, noct + 1))


def pick(params, model, w, l=None, corner='tt'):
    """the fit of `model` whose width is nearest w (log distance), among the fits of
    length l: its 25 C constants (those of the ss or ff models for corner ss/ff), with the
    cold and hot fits (tt; when the file has them) under '_cold' and '_hot'.  A corner
    without its own fit is refused (None)."""
    fits = [e for e in params[model] if l is None or abs(e['params']['l_fit'] - l) <= L_TOL] or params[model]
    e = min(fits, key=lambda e: abs(math.log(w / e['params']['w_fit'])))
    base = e['params'] if corner in (None, 'tt') else e.get('params_' + corner)
    if base is None:
        return None
    par = dict(base)
    if e.get('params_cold') and e.get('params_hot'):
        par['_cold'], par['_hot'] = e['params_cold'], e['params_hot']
    return par


def white_density(params, model, w, l, vds, idd, temp):
    """Convenience: model density (A^2/Hz) of one device at a bias."""
    par = pick(params, model, w)
    return float(white_density_np(par, np.array([vds]), np.array([idd]), w, l, temp)[0])
