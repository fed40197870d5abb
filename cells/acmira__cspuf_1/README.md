# acmira__cspuf_1 — current-starved race PUF bit (13 sites, 6.24 x 3.33 um)

EN=0: Q and QB precharged to VPWR.  EN=1: each node discharges through its
own foot nfet (gate VBN); the faster side loses, the cross-coupled pair
latches it; Y = !Q (VPWR buffer, mirror dummy on QB).  Layout:
`acmira::store::pair cspuf`; like the srampuf, row B of the cross-coupling
is met1 tapping the Q column at row A's height.

## Bias scheme

VBN is a shared bias line, not a logic input: one diode-connected nfet
(sky130_fd_pr__nfet_01v8, W 0.42, L 0.15, the feet's size) fed by IREF from
VPWR, shared by a bank of cells; every foot mirrors IREF.  The feet stay on
during precharge, so each cell draws about 2 x IREF from VPWR whenever VBN
is up: gate VBN off (IREF off) between readouts.

- MC (scripts/store/mc.py --cell cspuf, mc_report.md here): IREF = 4 uA,
  VBN 0.78 V, EN high 20 ns.
- Offset test (scripts/store/offset.py): IREF = 100 nA (VBN about 0.50 V),
  10 nA offset, 60 ns: resolves at tt and ss but slowly.  At 100 nA and 1 uA
  the MC bank had not resolved within 60 / 20 ns (ones 0.13 / 0.33 on small
  runs, bits still at the precharge value), hence 4 uA for the MC.

## Figures (tt_mm, 25 C, 1.8 V, parasitic netlist, 32 chips x 32 bits)

| figure | value |
|---|---|
| ones ratio | 0.493 (per chip sd 0.103) |
| inter-chip HD mean / sd | 0.498 / 0.088 |
| reproducibility (seeds 1, 2 redrawn) | identical |
| invalid readouts | 1 of 1088 (FAIL) |
| energy per evaluation (VPWR+VPB over one 24 ns cycle + bias share) | mean 142 fJ, min 84, max 347 fJ (FAIL, bound 100 fJ) |
| resolve time EN rise -> Y valid | mean 7.7 ns, max > 20 ns |

## Status: open

Bias and uniqueness are fine; the cell is slow and its energy is set by the
crowbar between the pfets of the pair and the feet while a near-balanced race
resolves (the max is a chip with slow bits).  Not fixed here: a faster
regeneration (stronger latch nfets relative to the feet, or releasing the
feet to full VPWR once the race has a winner) is the design change to try.
Liberty: no .desc.tcl (VBN is an analog bias, Y no function of EN; char/ has
no kind for it).
