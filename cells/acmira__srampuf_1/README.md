# acmira__srampuf_1 — SRAM power-up PUF bit (11 sites, 5.28 x 3.33 um)

A cross-coupled inverter pair (Q/QB) powered from the switched rail VSW
(a header switch, acmira__hdrtg_1/_2, turns it on for a readout); which side
wins at power-up is set by the devices' mismatch.  Y = !Q through a read
inverter on VPWR; a mirror dummy inverter (YD) loads QB the same way.  The
two halves are drawn as a matched pair (`acmira::store::pair`).

Benches: scripts/store/offset.py (an injected offset forces the response, tt
and ss, both signs), scripts/store/fault.py (cross-coupling cut, planted
fault), scripts/store/mc.py (`make mc`: 32 chips x 32 bits, mc_report.md
here), scripts/store/kit_equiv.py (the same bench with hd inv_1 instead of
our devices).  The datasheet quotes their figures (figures.tsv).

## Layout bias: fixed (was 0.693)

| layout | ones ratio (32 x 32) | inter-chip HD mean |
|---|---|---|
| before: li rows A (gate A -> QB) and B (gate B -> Q) at two heights | 0.693 | 0.429 |
| now: row B on met1, leaving the Q column at row A's height | 0.523 | 0.503 |

The cross-coupling rows tapped their drain columns at different heights,
and the column's li and contact resistance carries the crowbar current
while the pair powers up, so the two gates saw different points of the
p-drain -> n-drain divider.  Row B is now met1 (mcon on the Q column at
the height where row A joins the QB column, mcon on gate pad B); both
gates tap their columns at the same height.  The cell outline, the pins
and every device are unchanged; met1 over the middle band now appears as
an OBS (x 1.865..3.025, tracks 3 and 4).

What is still not mirrored: the two gate pads stay at the heights of rows
A and B (the crossing), and row B's met1 adds about 0.1 fF to Q.  A variant
with both pads on one row (row A's li rising to row B, met1 from the Q
column at row B's height) was tried and gave 0.383 on 8 chips x 32 bits: the
sensitivity to tens of ohms in the extracted networks is high, and that
variant is not used.  Same seed set, 8 chips: C-only of the old layout
0.50; the present layout with the gate-branch R shorted 0.47, with the
column R shorted 0.54.

## Energy per readout bit

The cell's own energy is counted as a header would deliver it: VPWR energy
plus VDD x the charge through VSW, from the start of the VSW ramp to the
last valid Y (the ideal ramp of the bench hands part of that back; both are
in mc_report.md).  The header switch's own overhead per EN on/off cycle
(acmira__hdrtg_1, scripts/arb/energy.py, tt, VSW unloaded; HDR_FJ in
scripts/store/mc.py) is shared by the 32-bit bank.  The header's Ron (about
1.5 kohm) is not in this bench: it slows the VSW ramp, not the charge the
bank draws.  Bound 39 fJ per bit (store/mc/energy_per_bit); the figure is in
the datasheet.
