"""Connectivity check of a cell without devices (tap, fill, decap-free):
the CDL states `* acmira-connect: A=B C D=E` -- pins joined by '=' must be
one extracted node, and every group must be a distinct node.  Magic names a
merged node after one of its labels, so the extracted subckt's port list
shows one name per node.
usage: connect_check.py extracted.spice cell.cdl cell"""
import re
import sys

spice, cdl, cell = sys.argv[1:4]
groups = []
for line in open(cdl):
    m = re.match(r"\*\s*acmira-connect:\s*(.*)", line)
    if m:
        groups = [g.split("=") for g in m.group(1).split()]
ports = None
text = open(spice).read()
m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M)
if m:
    ports = m.group(1).split()
devices = [l for l in text.splitlines() if l and l[0] in "XMRC"]
if ports is None:
    print(f"FAIL cells/{cell} connect: no subckt {cell} in {spice}")
    sys.exit(1)
errs = []
if devices:
    errs.append(f"{len(devices)} devices extracted, none expected")
for g in groups:
    present = [p for p in g if p in ports]
    if len(present) != 1:
        errs.append(f"group {'='.join(g)} is {len(present)} extracted nodes ({' '.join(present) or 'none'}), expected 1")
if len(ports) != len(groups):
    errs.append(f"extracted nodes {ports} != {len(groups)} expected groups")
if errs:
    print(f"FAIL cells/{cell} connect: " + "; ".join(errs))
    sys.exit(1)
print(f"PASS cells/{cell} connect: nodes {' '.join('='.join(g) for g in groups)}")
