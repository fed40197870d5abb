#!/usr/bin/env python3
"""(c) Planted fault: acmira__srampuf_1 with its cross-coupling cut (made in
build/store/fault by cut_cross.tcl) must fail LVS against the hand CDL and
fail the power-up offset test; the undamaged cell must pass both (checked by
offset.py and check_cell.sh, and here for LVS).
Prints PASS/FAIL store/fault/<name>."""
import os
import subprocess
import sys
sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import benchlib as B  # noqa: E402

CELL = 'acmira__srampuf_1'
out = os.path.join(B.REPO, 'build', 'store', 'fault')
os.makedirs(out, exist_ok=True)
env = dict(os.environ, OUT=out)
for f in (CELL + '.spice', CELL + '.pex.spice'):
    if os.path.exists(os.path.join(out, f)):
        os.remove(os.path.join(out, f))
p = subprocess.run([os.path.join(B.REPO, 'scripts', 'magic.sh'), os.path.join(HERE, 'cut_cross.tcl')],
                   env=env, capture_output=True, text=True)
open(os.path.join(out, 'magic.txt'), 'w').write(p.stdout + p.stderr)
lay = os.path.join(out, CELL + '.spice')
if not os.path.isfile(lay):
    print('FAIL store/fault/cut_cross_lvs: damaged copy not extracted (see %s/magic.txt)' % out)
    sys.exit(1)
cdl = os.path.join(B.REPO, 'cells', CELL, CELL + '.cdl')
lvs = os.path.join(B.REPO, 'scripts', 'lvs.sh')
good = subprocess.run([lvs, B.pex_path(CELL).replace('.pex.spice', '.spice'), cdl, CELL, os.path.join(out, 'good.lvs.txt')],
                      capture_output=True, text=True).stdout.strip()
bad = subprocess.run([lvs, lay, cdl, CELL, os.path.join(out, 'cut.lvs.txt')], capture_output=True, text=True).stdout.strip()
fails = 0
if good == 'LVS match' and bad.startswith('LVS MISMATCH'):
    print('PASS store/fault/cut_cross_lvs: undamaged "%s", cut copy "%s"' % (good, bad[:120]))
else:
    print('FAIL store/fault/cut_cross_lvs: undamaged "%s", cut copy "%s"' % (good, bad[:160])); fails += 1
r = subprocess.run([sys.executable, os.path.join(HERE, 'offset.py'), '--cells', CELL, '--pex',
                    '%s=%s' % (CELL, os.path.join(out, CELL + '.pex.spice')), '--out', os.path.join(out, 'offset'),
                    '--tag', 'fault_offset'], capture_output=True, text=True)
caught = [l for l in r.stdout.splitlines() if l.startswith('FAIL ')]
if caught and r.returncode != 0:
    print('PASS store/fault/cut_cross_powerup: the power-up offset test fails on the cut copy: %s' % caught[0][5:150])
else:
    print('FAIL store/fault/cut_cross_powerup: the power-up offset test did not catch the cut: %s' % r.stdout.replace('\n', ' | ')[:300]); fails += 1
sys.exit(1 if fails else 0)
