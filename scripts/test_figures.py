#!/usr/bin/env python3
"""make test: the committed-figure check of scripts/figures.py must be able
to fail.  In a scratch copy (build/figures_test, never the source tree): a
figure written, then checked against a value 5 % off (must FAIL at 3 %),
1 % off (must PASS), and a missing key (must FAIL); update() keeps the rows
of other sources."""
import os
import shutil
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

root = os.path.join(figures.REPO, 'build', 'figures_test')
shutil.rmtree(root, ignore_errors=True)
os.makedirs(os.path.join(root, 'cells', 'acmira__probe_1'))
figures.REPO = root
figures.update('acmira__probe_1', 'bench_a', [('energy', '20.00', 'fJ', 'probe energy')])
figures.update('acmira__probe_1', 'bench_b', [('hd', '0.500', '', 'probe HD')])
figures.update('acmira__probe_1', 'bench_a', [('energy', '21.00', 'fJ', 'probe energy')])
cases = [('stale figure 5 % off is caught', figures.check('acmira__probe_1', 'energy', 22.05, 0.03)[0] is False),
         ('figure 1 % off passes', figures.check('acmira__probe_1', 'energy', 21.21, 0.03)[0] is True),
         ('missing figure is caught', figures.check('acmira__probe_1', 'nokey', 1.0, 0.03)[0] is False),
         ('update keeps other sources, replaces its own', figures.load('acmira__probe_1') ==
          {'hd': ('0.500', '', 'bench_b', 'probe HD'), 'energy': ('21.00', 'fJ', 'bench_a', 'probe energy')})]
for name, ok in cases:
    print('%s faults/figures_%s' % ('PASS' if ok else 'FAIL', name.replace(',', '').replace(' ', '_').replace('%', 'pct')))
