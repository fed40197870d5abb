# acmira_sqrt: design notes

What the block does: it computes Iout = sqrt(I1·I2·I3/I5) with a six-transistor translinear loop
in weak inversion (behavioural reference: the paper "A new CMOS current-mode controllable-gain square rooting circuit using MOSFET in subthreshold" (Al-Suhaibani, Al-Absi, 2015), section 2 (Proposed circuit)).
The netlist, the bulk wiring, the cascodes and the error analysis below are our own.
The LVS reference is `sqrt_loop.cdl`.

## Topology

Node names are the ones used in `sqrt_loop.cdl`.

```
left branch (sets G)                       right branch (carries I4 = I6)
G (pin I3, current pushed in)              G
 |-- MC3 (gate H) --D3-- M3 (gate J) -GND   M5: gate G, source F (pin I5, I5 pulled out), drain VDD
 M1: gate G, source H (pin I1, I1 out)      M4: gate F, source E, drain VDD
 M2: gate H, source J (pin I2, I2 out)      M6: diode at E, source GND
 M3: gate J, source GND                     M7: gate E, drain D7 -- MC7 (gate F) -- B
                                            Mb: PFET diode at B, Ma: mirror -> IOUT
```

The loop is GND →J (VGS3) →H (VGS2) →G (VGS1), and it comes back down as G →F (VGS5) →E (VGS4) →GND (VGS6).
In weak inversion each VGS is about V0 + n·UT·ln(I), so I3·I2·I1 = I5·I4·I6. M4 and M6 are in series,
so I4 = I6 and I4 = sqrt(I1·I2·I3/I5). M7 copies I6, and Mb/Ma turn that copy into the output.
M3's drain is connected to node G through the cascode MC3. This closes a local feedback loop: the current
pushed into G (I3) sets VGS3, and M2 and M1 act as source followers that carry exactly the currents
pulled out of pins I2 and I1.
The nodes have only one high-impedance point, G. J, H, F and E are follower or diode sources.

Pin directions: **I3 is pushed into the cell. I1, I2 and I5 are pulled out of the cell** (external sinks).
Iout flows out of IOUT. Node voltages at tt/25 C with I2 = I3 = I5 = 30 nA, for I1 = 10 / 30 / 500 nA:

| node | voltage |
|---|---|
| J (I2 pin) | 0.39 V |
| H (I1 pin) | 0.77 V |
| G (I3 pin) | 1.12 / 1.16 / 1.27 V |
| F (I5 pin) | 0.73 / 0.77 / 0.88 V |
| E | 0.37 / 0.39 / 0.44 V |

These voltages are the compliance that the driving current sources must provide.
IOUT needs roughly 1.8 − 1.09 − 0.1 V of headroom, so it is fine at ≤ 0.9 V. The test holds IOUT at **0.9 V**.

## Device type and bulk ties

We compared the candidate devices at W/L = 15/0.5, bulk = source, tt/25 C. The figure of merit is the local
slope s = dVGS/dlnI from 3 nA to 1 µA:

| device | s from 3 nA to 1 µA (mV per e-fold) |
|---|---|
| nfet_01v8 | 37.1 → 41.3 |
| nfet_01v8_lvt | 35.2 → 39.0 |
| pfet_01v8 | 39.5 → 57.3 |
| pfet_01v8_lvt | 35.5 → 50.7 |
| pfet_01v8_hvt | 37.5 → 53.6 |

The square-root error comes mostly from how much this slope changes with current (see below).
The PFETs have lower mobility, so at these currents they sit about 3× closer to moderate inversion. Their
change in slope is 4–5× larger, which would push the error well above 5 %.
We therefore use **nfet_01v8** for the whole loop. lvt would behave about the same; the standard device
also gives more VGS headroom on the low side.

Body effect: in a stacked loop, four loop devices have their source above ground. With a common
substrate, their threshold and slope would shift with source voltage, and the loop equation would no longer
hold. So **every loop nfet has bulk = source**. In SKY130 that means each floating-source NFET sits in its own
**isolated p-well inside deep n-well**. The deep n-well and its n-well ring go to VDD.

| device | type | W (µm) | L (µm) | nf | bulk node | well |
|---|---|---|---|---|---|---|
| M1 | nfet_01v8 | 15 | 0.5 | 4 | I1 (H) | isolated p-well #1 (DNW) |
| M2 | nfet_01v8 | 15 | 0.5 | 4 | I2 (J) | isolated p-well #2 (DNW) |
| M3 | nfet_01v8 | 15 | 0.5 | 4 | GND | substrate |
| M4 | nfet_01v8 | 15 | 0.5 | 4 | E | isolated p-well #3 (DNW) |
| M5 | nfet_01v8 | 15 | 0.5 | 4 | I5 (F) | isolated p-well #4 (DNW) |
| M6 | nfet_01v8 | 15 | 0.5 | 4 | GND | substrate |
| M7 | nfet_01v8 | 15 | 0.5 | 4 | GND | substrate |
| MC3 | nfet_01v8 | 15 | 0.5 | 4 | D3 | isolated p-well #5 (DNW) |
| MC7 | nfet_01v8 | 15 | 0.5 | 4 | D7 | isolated p-well #6 (DNW) |
| Mb | pfet_01v8 | 1.5 | 6 | 1 | VDD | n-well (shared with Ma) |
| Ma | pfet_01v8 | 1.5 | 6 | 1 | VDD | n-well (shared with Mb) |

Notes on the table:
- Six p-wells need isolation, and each has a different bulk node. They can be six deep-n-well pockets, or
  p-well islands inside one deep n-well separated by n-well tied to VDD, whichever DRC accepts.
- M3, M6 and M7 can sit in the ordinary grounded p-well.
- The cascodes have the same size as the loop devices and are also bulk = source. This makes their VGS
  match M2 and M4 exactly (next section).
- 15 µm is split into nf = 4 fingers of 3.75 µm, so matched pairs can be interdigitated or laid out
  common-centroid: M3/M6/M7 (one grounded island), M1/M5 (both gate G) and M2/M4.
- The CDL writes W as the total width, which is what the models expect.

## Balancing the drain voltages

DIBL of this device at 30 nA is 9 mV/V at VDS = 0.4 V and 7 mV/V at VDS = 1 V. One e-fold of current is
only s0 = 38 mV of VGS, so a 100 mV VDS imbalance around the loop already costs about 1 % of output.
The error in ln(I4) is σ·(ΣVDS_left − ΣVDS_right)/(2·s0).

The VDS of each device follows from the topology:

| device | VDS |
|---|---|
| M2 | VDD − VGS3 |
| M1 | VDD − VGS3 − VGS2 |
| M4 | VDD − VGS6 |
| M5 | VDD − G + VGS5 |
| M6 | VGS6 (diode) |
| M3 | set by MC3 |

- **MC3** has its gate at H = VGS3 + VGS2 and carries I3. That gives VDS3 = VGS3 + VGS2(I2) − VGS_MC3(I3) = VGS3
  whenever I2 = I3: M3 then looks like a diode, like its partner M6.
  Without MC3, M3 would sit at VDS ≈ 1.2 V and the output would be about 7 % low (simulated).
- **MC7** has its gate at F = VGS6 + VGS4(I4) and carries I4, so VDS7 = VGS6 = VDS6 exactly. The output copy
  therefore has no DIBL error. The simulated M7/M6 current ratio is −0.2 %, and the remainder is VGS(MC7) vs VGS(M4).
- The remaining imbalance is Δ = ΣVDS_left − ΣVDS_right ≈ VGS1 − VGS5 = s0·ln(I1/I5).
  For I1 > I5 the left side sees the larger VDS, so the DIBL error is **negative** and grows like ln(I1/I5).
  The curvature error (next section) is positive and grows like ln²(I1/I5), so the two partly cancel.
  This is why I1 is the top follower and I3 is the bottom device. We tried putting I1 at the bottom: with a
  cascode that gives a VDS error of −s0·ln(I1/I2), which adds to the curvature, and the worst-case error was 3.9 %.
- Mb and Ma: Mb is a diode at 0.96–1.09 V, and Ma is held at 0.9 V. At L = 6 µm this costs ≤ 0.15 %.

## Weak-inversion check (tt, 25 C)

| I1 | VGS range | Vth (model, op) | gm/Id range |
|---|---|---|---|
| 10 nA | 0.343–0.390 V | 0.630–0.633 V | 26.1–26.5 V⁻¹ |
| 30 nA | 0.382–0.390 V | 0.630–0.633 V | 26.1 V⁻¹ |
| 500 nA | 0.386–0.496 V | 0.630–0.633 V | 24.1–26.1 V⁻¹ |

The largest current is M1 at I1 = 500 nA, with VGS − Vth = −0.135 V.
All loop devices have VGS − Vth between −0.29 and −0.13 V, and gm/Id is 24–26.5 V⁻¹, against a weak-inversion limit of
1/(n·UT) = 26.1 V⁻¹ for n = 1.49. So the loop is in weak inversion, although M1 at 500 nA is approaching the
moderate-inversion corner. Its gm/Id is 8 % below the low-current value, and that is where the error
below comes from.
The PFET mirror runs near threshold (VSG 0.96–1.09 V vs |Vth| 1.0 V, gm/Id 13–17 V⁻¹). This does not matter for a
1:1 mirror with L = 6 µm.

## Error bound (tt, 25 C)

Model each loop device as VGS(I, VDS) = V0 + s0·ln(I/I0) + h(I) − σ·VDS, where:
- I0 = 30 nA;
- s0 = n·UT at I0;
- h(I) = ∫ from I0 to I of (s(I') − s0) dlnI' is the departure from a pure exponential, and s(I) is the local slope.

Insert this into VGS3 + VGS2 + VGS1 = VGS6 + VGS4 + VGS5 with I3 = I5 = I0, write I4 = Iideal·(1 + ε), and keep first order:

    ε ≈ [h(I1) + h(I2) − 2·h(I4)] / (2·s0)  −  σ·Δ/(2·s0)  +  ε_mirror,   Δ ≈ s0·ln(I1·I2/I0²) (+ smaller terms)

With a slope that is linear in ln I, s = s0 + b·ln(I/I0), the first term becomes b·(x − ρ)²/(8·s0), where
x = ln(I1/I0) and ρ = ln(I2/I0). The second term becomes −σ·(x + ρ)/2. The curvature term therefore rises
quadratically with the input ratio. It is zero at I1 = I2, which is why the error is smallest near I1 ≈ I2.

Measured single-device numbers (`make bound`, nfet 15/0.5, bulk = source):
- s0 = 38.26 mV, i.e. n = 1.49;
- s = 37.71 / 39.50 / 41.43 mV at 10 / 125 / 500 nA;
- σ = 9.1 mV/V at VDS = 0.4 V and 6.8 mV/V at 1.0 V.

For I2 = 30 nA and I1 = 500 nA:
- the curvature term is h(500 n) − 2h(122 n), about 2.2 mV, so about +2.9 %;
- the DIBL term, with the device-by-device Δ and σ(VDS), is about −0.7 %;
- the loop total is about +2.1 %.

`tests/cases/sqrt/bound_estimate.py` solves the loop equation with the single-device VGS(I, VDS) curves and
the topology's VDS expressions, not with the circuit simulation. Its loop-only predictions over 10–500 nA:

| I2 | predicted loop-only e |
|---|---|
| 30 nA | +0.04 … +2.12 % |
| 90 nA | −0.72 … +0.91 % |
| 150 nA | −1.07 … +1.52 % |

The output path adds ε_mirror in [−0.35 %, 0]: M7 vs M6 is about −0.2 %, and Ma vs Mb is ≤ 0.15 %.
We also allow 0.3 % for model and interpolation error, since the first-order expansion ignores how b depends
on current. The bound is

    B = max( e_pred,max + 0.3 %,  |e_pred,min − 0.35 % − 0.3 %| ),  rounded up to 0.1 %

| I2 | bound B | asserted in `make test` |
|---|---|---|
| 30 nA | 2.4 % | max abs e ≤ 2.4 % |
| 90 nA | 1.4 % | max abs e ≤ 1.4 % |
| 150 nA | 1.9 % | max abs e ≤ 1.9 % |

For 30 nA the derived bound comes out equal to the paper's figure. That is a coincidence: it is derived from our device data, and
nothing in the test uses the paper's number.

**Error metric:** e(I1) = (Iout − Iideal)/Iideal with Iideal = sqrt(I1·I2·I3/I5), over 10 nA ≤ I1 ≤ 500 nA.
The reported figure is max|e| over that range.
- Below 10 nA the relative error is not meaningful, because the ideal value goes to 0. At I1 = 0 the output is 1.7 pA.
- `make test` also checks three more things: Iout is strictly monotonic; Iout(I1 = 0) < 2 nA; and
  Iout(I2)/Iout(30 nA) at 500 nA is within the summed bounds of sqrt(I2/30 nA).

## Other error sources

- **Mismatch.** This is the largest error by far. With tt_mm, σ of the signed gain error at 500 nA is about 5.5 %.
  Six loop devices plus M7 each contribute about σVth/(2·s0) or σVth/s0. The only remedies are larger W·L
  (sizes are fixed here), common-centroid layout, or a trim.
- **Temperature.** At −40 C, UT is smaller, so the relative curvature is larger: max abs e is 2.9 % at I2 = 30 nA.
  At 85 C it is 1.5 %.
- **Process corners.** The error is set by slope and DIBL ratios, so it moves only about ±0.1 % across ss/ff/sf/fs.
- **Leakage.** Junction leakage of the DNW pockets and the drains matters only below about 1 nA. It grows at high temperature.
- **Layout parasitics.** Deep n-well capacitance on E, F, H and J slows the loop; this is an AC issue, not a DC one.
  IR drop in the GND line between M3/M6/M7 turns directly into a VGS error: 1 mV is 2.6 %. Keep the grounded
  sources on one common, short strap.

## Layout: dummies

The layout (`layout/sqrt_layout.tcl`) draws every nfet group with the generators' `dummies 1` option, which
puts one dummy finger (W = 3.75 µm, L = 0.5 µm, same as a loop finger) at each end of the diffusion. A
dummy's gate, drain and source are tied to the group's S net. In every group S is also the bulk, so the
dummy has VGS = VDS = VBS = 0 and carries no current; it does not change the circuit. It gives the outer loop
fingers the same poly and diffusion surroundings as the inner ones.

- **Pocket devices** (M1, M2, M4, M5, MC3, MC7). Each one sits alone in its own isolated p-well, because the
  bulks differ and no two of them can share a diffusion. Each pocket therefore has its own two end dummies,
  tied to that pocket's source = bulk net (I1, I2, E, I5, D3, D7). Room allowed this: the pockets grew by the two
  dummy fingers plus the dummies' gate-contact level below the diffusion, and the layout went from 89.3 to 107.6 µm wide.
- **Grounded island.** The interdigitated M3/M6 row has two end dummies, and M7's row has two. All four are
  tied to GND, which is the S net and the p+ ring.
- **Not dummied: Ma/Mb** (pfet 1.5/6, nf = 1). `acmira::gen::fet` refuses `dummies 1` with an odd finger
  count: a dummy would share the drain strip. These two devices are outside the translinear loop, and the
  error budget above charges them ≤ 0.15 %.

`sqrt_loop.cdl` lists the 16 dummies one finger each (XD*). netgen merges parallel fingers, so the
reference has 18 devices after merging, the same as the layout. `layout/run_tests.sh` checks that the
dummies are really counted: LVS against the CDL with all dummies removed, or with only one pocket's pair
removed, must fail. With the dummies in, tt max|e| on the extracted netlist is 1.75 / 1.11 / 1.46 % at
I2 = 30 / 90 / 150 nA. Without them it was 1.75 / 1.11 / 1.47 %.
