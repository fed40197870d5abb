"""Waveform look-ups on ngspice data that refuse to extrapolate.

    from acmira import wave
    d = wave.read_wrdata(path, stop=8e-9)     # columns; raises unless the
                                              # scale reaches 8 ns
    wave.at(d['time'], d['v(y)'], 5.9e-9)      # linear interpolation

An aborted ngspice run still writes its data up to the abort (TOOLCHAIN.md):
a look-up past the last sample must not return the last sample as if it were
the value asked for.  Every look-up here raises WaveError when asked for a
point outside the data (before the first or after the last sample), allowing
only REL_SLACK of the data's span for the digits ngspice prints (the deck's
stop times are written with at most 6 significant digits, wrdata prints 9).
"""
import bisect
import os

REL_SLACK = 1e-9


class WaveError(ValueError):
    """A look-up outside the data, or a data file that is missing, empty or short."""


def _inside(t, x, what):
    """x within [t[0], t[-1]] up to the slack; raises WaveError otherwise."""
    if len(t) < 2:
        raise WaveError('%s at %.9g: %d sample(s), no waveform' % (what, x, len(t)))
    slack = REL_SLACK * (t[-1] - t[0])
    if x < t[0] - slack or x > t[-1] + slack:
        raise WaveError('%s at %.9g outside the data %.9g .. %.9g (no extrapolation)'
                        % (what, x, t[0], t[-1]))


def at(t, y, x):
    """y at x, linear between the samples; raises WaveError outside the data."""
    _inside(t, x, 'at()')
    i = bisect.bisect_left(t, x, 1)
    if i >= len(t):             # within the slack past the last sample
        return y[-1]
    if t[i] == t[i - 1]:
        return y[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def integ(t, y, t0, t1):
    """Integral of y over [t0, t1] (trapezoids on the linear interpolation)."""
    if t1 < t0:
        raise WaveError('integ(): window %.9g .. %.9g ends before it starts' % (t0, t1))
    _inside(t, t0, 'integ() start')
    _inside(t, t1, 'integ() end')
    s = 0.0
    for i in range(max(1, bisect.bisect_right(t, t0)), min(len(t), bisect.bisect_left(t, t1) + 1)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        f = lambda x: y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        s += 0.5 * (f(a) + f(b)) * (b - a)
    return s


def window_max(t, ys, t0, t1):
    """Largest value of any of ys over [t0, t1] (samples inside, ends interpolated)."""
    if t1 < t0:
        raise WaveError('window_max(): window %.9g .. %.9g ends before it starts' % (t0, t1))
    m = max(at(t, y, x) for x in (t0, t1) for y in ys)
    for i in range(bisect.bisect_left(t, t0), bisect.bisect_right(t, t1)):
        m = max(m, max(y[i] for y in ys))
    return m


def cross(t, v, level, after=0.0, rising=None):
    """First time after `after` that v crosses level (linear interpolation);
    None when it does not cross within the data.  `after` must be inside it."""
    _inside(t, after, 'cross() after')
    for i in range(max(1, bisect.bisect_left(t, after)), len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if a == 0 and b == 0:
            continue
        if (a < 0 <= b and rising in (None, True)) or (a > 0 >= b and rising in (None, False)):
            if b == a:
                return t[i]
            return t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
    return None


def read_wrdata(path, stop=None, start=None):
    """Columns of an ngspice wrdata file.

    With `set wr_vecnames` (a header line): {name: [values]}, the scale under
    its own name ('time', or the swept source); without: {0: scale, 1: ...}
    in file order.  stop / start: the scale must reach them (up to the slack
    above), else WaveError: a run that stopped short is not read."""
    if not os.path.isfile(path):
        raise WaveError('%s: no data file (the simulation wrote none)' % path)
    with open(path) as f:
        rows = [line.split() for line in f if line.strip()]
    if not rows:
        raise WaveError('%s: empty data file' % path)
    try:
        float(rows[0][0])
        names = list(range(len(rows[0])))
    except ValueError:
        names, rows = rows[0], rows[1:]
    if len(rows) < 2:
        raise WaveError('%s: %d data row(s), no waveform' % (path, len(rows)))
    bad = [k for k, r in enumerate(rows) if len(r) != len(names)]
    if bad:
        raise WaveError('%s: row %d has %d columns, expected %d' % (path, bad[0] + 1, len(rows[bad[0]]), len(names)))
    cols = {h: [float(r[i]) for r in rows] for i, h in enumerate(names)}
    s = cols[names[0]]
    slack = REL_SLACK * abs(s[-1] - s[0])
    if stop is not None and s[-1] < stop - slack:
        raise WaveError('%s: data end at %.9g, before the stop %.9g (the run stopped short)' % (path, s[-1], stop))
    if start is not None and s[0] > start + slack:
        raise WaveError('%s: data start at %.9g, after %.9g' % (path, s[0], start))
    return cols
