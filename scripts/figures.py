"""Per-cell bench figures: cells/<cell>/figures.tsv (committed).

The long benches (`make mc`, `make figures`) write the figures a datasheet
quotes (energy per readout bit, ones ratio, HD, kit-equivalent comparison);
scripts/views/gen_datasheets.tcl renders them, and the benches that also run
in `make test` compare their fresh measurement with the committed value, so
a stale figure fails the suite.

One row a figure: key, value, unit, source (the bench that wrote it),
description.  A bench replaces only the rows of its own source.
"""
import fcntl
import os

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
HEAD = 'key\tvalue\tunit\tsource\tdescription'


def path(cell):
    return os.path.join(REPO, 'cells', cell, 'figures.tsv')


def load(cell):
    """{key: (value, unit, source, description)}; {} when the cell has none."""
    p = path(cell)
    if not os.path.isfile(p):
        return {}
    out = {}
    for line in open(p).read().splitlines()[1:]:
        k, v, u, s, d = line.split('\t')
        out[k] = (v, u, s, d)
    return out


def update(cell, source, rows):
    """rows: list of (key, value, unit, description); value formatted by the caller."""
    if not os.path.isdir(os.path.dirname(path(cell))):
        raise SystemExit('figures: no cell folder cells/%s' % cell)
    # benches of one cell may finish together (make -j): one writer at a time
    lockdir = os.path.join(REPO, 'build', 'figures')
    os.makedirs(lockdir, exist_ok=True)
    with open(os.path.join(lockdir, cell + '.lock'), 'w') as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        _update(cell, source, rows)


def _update(cell, source, rows):
    keep = [(k, *r) for k, r in load(cell).items() if r[2] != source]
    new = [(k, v, u, source, d) for k, v, u, d in rows]
    for r in new:
        if '\t' in ''.join(r) or '\n' in ''.join(r):
            raise SystemExit('figures: tab or newline in a field of %s' % (r,))
    keys = [r[0] for r in new]
    if len(set(keys)) != len(keys):
        raise SystemExit('figures: repeated key in %s' % keys)
    rows_all = [r for r in keep if r[0] not in keys] + new
    with open(path(cell), 'w') as f:
        f.write(HEAD + '\n' + ''.join('\t'.join(r) + '\n' for r in rows_all))


def check(cell, key, measured, rel_tol):
    """(ok, message): measured value against the committed figure."""
    f = load(cell)
    if key not in f:
        return False, 'no committed figure %s in %s (run the bench with --update)' % (key, path(cell))
    ref = float(f[key][0])
    err = abs(measured - ref) / abs(ref) if ref else abs(measured)
    return err <= rel_tol, 'measured %.4g against committed %.4g %s (%+.1f %%, bound %.0f %%)' % (
        measured, ref, f[key][1], 100.0 * (measured - ref) / ref if ref else 0.0, 100.0 * rel_tol)
