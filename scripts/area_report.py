"""Per-cell area beside the kit's nearest cell (hs platform and hd LEFs, read
in place).  Writes cells/<cell>/report.md (one line) and reports/area.md.
usage: area_report.py lef/acmira.lef [outdir-root]"""
import os
import re
import sys


def env_dir(name):
    """PDK_ROOT / FLOW_HOME from the environment (held once, in env.mk); none typed here."""
    v = os.environ.get(name)
    if not v:
        sys.exit("area_report.py: %s is not set (export it; `make` exports it from env.mk)" % name)
    return v

ROOT = sys.argv[2] if len(sys.argv) > 2 else "."
HS = os.path.join(env_dir("FLOW_HOME"), "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef")
HD = os.path.join(env_dir("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
# our cell -> the kit cell of the same function and drive
NEAREST = {"inv_1": "inv_1", "inv_2": "inv_2", "inv_4": "inv_4", "buf_2": "buf_2",
           "tiehi_1": "conb_1", "tielo_1": "conb_1", "decap_4": "decap_4", "decap_8": "decap_8",
           "tap_1": "tapvpwrvgnd_1", "fill_1": "fill_1", "fill_2": "fill_2", "fill_4": "fill_4",
           "fill_8": "fill_8", "arbsw_1": "mux2_1", "arbsw_2": "mux2_2", "arblatch_1": "nand2_1",
           "ropuf_1": "nand2_1", "hdrtg_1": "ebufn_1", "hdrtg_2": "ebufn_2", "srampuf_1": "dlxtp_1", "srampuf_2": "dlxtp_1",
           "cspuf_1": "dlxtp_1", "trng_1": "dlxtp_1",
           "buf_1": "buf_1", "buf_4": "buf_4", "buf_8": "buf_8", "clkbuf_2": "clkbuf_2", "clkbuf_8": "clkbuf_8",
           "dlygate_1": "dlygate4sd1_1", "invlp_1": "inv_1", "invlp_2": "inv_2", "buflp_2": "buf_2"}


def sizes(path):
    txt = open(path).read()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO (\S+).*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", txt, re.S)}


ours, hs, hd = sizes(sys.argv[1]), sizes(HS), sizes(HD)
rows = ["# Cell areas beside the kit", "",
        "Generated from lef/acmira.lef and the kit LEFs by scripts/area_report.py.", "",
        "| cell | size (um) | area (um2) | hs cell | hs area | ours/hs | hd cell | hd area | ours/hd |",
        "|---|---|---|---|---|---|---|---|---|"]
for cell in sorted(ours):
    w, h = ours[cell]
    fn = cell.split("__", 1)[1]
    k = NEAREST.get(fn)
    line = f"{cell}: {w:.2f} x {h:.2f} um = {w*h:.3f} um2"
    cols = [cell, f"{w:.2f} x {h:.2f}", f"{w*h:.3f}"]
    for lib, tab in (("sky130_fd_sc_hs", hs), ("sky130_fd_sc_hd", hd)):
        name = f"{lib}__{k}" if k else None
        if name in tab:
            kw, kh = tab[name]
            line += f"; {name} {kw:.2f} x {kh:.2f} = {kw*kh:.3f} um2 (ours {w*h/(kw*kh):.2f}x)"
            cols += [name, f"{kw*kh:.3f}", f"{w*h/(kw*kh):.2f}"]
        else:
            cols += ["-", "-", "-"]
    rows.append("| " + " | ".join(cols) + " |")
    d = os.path.join(ROOT, "cells", cell)
    if os.path.isdir(d):
        with open(os.path.join(d, "report.md"), "w") as f:
            f.write(line + "\n")
os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
with open(os.path.join(ROOT, "reports", "area.md"), "w") as f:
    f.write("\n".join(rows) + "\n")
print("\n".join(rows))
