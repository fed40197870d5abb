# acmira__cspuf_1 — current-starved race PUF bit (15 sites, 7.20 x 3.33 um)

EN=0: Q and QB precharged to VPWR, the two EN switches open.  EN=1: each
node discharges through latch nfet -> EN switch -> its own foot nfet (gate
VBN); the faster side loses, the cross-coupled pair latches it; Y = !Q
(VPWR buffer, mirror dummy on QB).  Layout: `acmira::store::pair cspuf`;
n band [Q gA TA gE SA gF VGND gF SB gE TB gB QB], the EN switch gates run up
through the p-band gap to the EN poly bar of the precharge gates; like the
srampuf, row B of the cross-coupling is met1 tapping the Q column at row
A's height.  Pins unchanged (EN, VBN, Y); the cell grew from 13 to 15 sites.

## Bias scheme

VBN is a shared bias line, not a logic input: one diode-connected nfet
(sky130_fd_pr__nfet_01v8, W 0.42, **L 4**) fed by **IREF = 1 uA** from VPWR,
shared by a bank of 32 cells: VBN 0.85 V (tt; 0.89 V ss).  The feet (W 0.42,
L 0.15) are short against the diode, so each foot carries about 6 uA (tt,
VDS 0.5 V): moderate inversion, not deep subthreshold.  IREF flows all the
time VBN is up (1.4 fJ per bit per 24 ns cycle in a 32-bit bank); the cells
draw nothing from VPWR while EN=0.  The race is decided by the mismatch of
the feet, EN switches and latch devices together.

- MC (scripts/store/mc.py --cell cspuf, mc_report.md here) and offset test
  (scripts/store/offset.py, 300 nA offset = about 5 % of a foot, 22 ns)
  both use this bias.  The nominal (no mismatch) cell prefers Q high by an
  equivalent of 100..200 nA (a 100 nA offset did not override it at tt, 200
  nA did): about 2-3 % of a foot current, small beside the mismatch (MC ones
  ratio 0.490).

## Figures (tt_mm, 25 C, 1.8 V, parasitic netlist, 32 chips x 32 bits)

| figure | before (13 sites; diode L 0.15, IREF 4 uA) | now |
|---|---|---|
| ones ratio | 0.493 (per chip sd 0.103) | 0.490 (per chip sd 0.098) |
| inter-chip HD mean / sd | 0.498 / 0.088 | 0.509 / 0.088 |
| reproducibility (seeds 1, 2 redrawn) | identical | identical |
| invalid readouts | 1 of 1088 (FAIL) | 0 of 1088 |
| energy per evaluation (VPWR+VPB over one 24 ns cycle + bias share) | mean 142 fJ, min 84, max 347 (FAIL, bound 100) | mean 36.5 fJ, min 35.2, max 38.4 |
| resolve time EN rise -> Y valid | mean 7.7 ns, max > 20 ns | mean 0.91 ns, max 1.56 ns |

Energy: bound 100 fJ met; the project aim for storage bits (< 39 fJ per
readout bit) is also met by every chip of this MC (max 38.4 fJ), with little
margin: about 23 fJ of it is the C V^2 of recharging Q/QB, Y and the
internal nodes, which only a smaller cell would cut.

## What changed and why

The old cell had two faults.  (1) The feet stay on while EN=0, so the pair
drew 2 x foot current from VPWR through the precharge pfets for the whole
precharge (about 45 fJ of the 4 ns precharge).  (2) At VBN 0.78 V from a
W 0.42 L 0.15 diode the feet sat near threshold: their current is
exponential in the threshold mismatch, so some cells (both feet weak, or a
weak diode on a chip) discharged Q and QB together at a fraction of a uA
and had not resolved after 20 ns; the crowbar during those slow races set
the energy maximum.  Stronger latch nfets do not help (they are in series
with the starved foot; a schematic trial with W 0.84 latch nfets gave the
same slow tail), so:

- an EN nfet (W 0.42) in series between each latch nfet and its foot: no
  path from VPWR while precharging;
- a stronger bias point with a long diode: feet about 6x IREF, so the
  spread of the foot currents is no longer exponential and every bit
  resolves within 1.6 ns, while the bias branch costs 1 uA per bank.

Liberty: VBN is an analog bias and Y no function of EN, so the desc is of kind
`blackbox`: pins, measured input capacitance and leakage (VBN held at 0 V,
its idle level), no function and no timing arcs.
