// Device noise for ngspice transients: one drain-current noise source per
// transistor whose density follows the device's own bias at every time point
// (scripts/noise/devnoise.py instruments a netlist with it; compiled with
// OpenVAF into build/noise/devnoise.osdi and loaded by ngspice's `osdi`).
//
//   X<k> di G si B sky130_fd_pr__... (drain moved to di, source to si)
//   N<k> D di S si <model of the device's fit> w=W l=L m=M dev=K
//
// Branches (d, di) and (s, si) are sense resistors of rs (0.1 Ohm): Id is half the
// difference of the transistor's drain and source terminal currents, the channel
// current plus half the difference of the two terminals' charge currents (the
// charge a moving gate pushes into drain and source alike cancels: a clear or
// precharge switch opening).  The noise current flows from d to s, outside the
// sense branches, so the noise itself is not sensed; the charge current of a
// moving drain is (issue 39).  The density reads the bias
// through a correlation estimate, not the instantaneous |Id| and |Vds|:
//   P = LP[Id Vds],  Q = LP[Vds^2]   (first-order low-pass of tau_e sample times)
//   |Vds|_e = sqrt(Q),  |Id|_e = max(P, 0) / sqrt(Q)
// At a steady bias these are |Id| and |Vds|.  Near Vds = 0 (a node held through a
// conducting device) the instantaneous |Id|/|Vds| carried the charge current
// C dVds/dt over a Vds that crosses 0, and the density burst (kT/C of 100 fF held
// by a pfet at gate 0.9 V: 1.40x the kit at NT 10 ps, 1.12x at 50 ps); in P/Q
// the charge current enters as C LP[Vds dVds/dt] = (C/2) d/dt Q, the derivative
// of a bounded quantity, so its mean is 0 and P/Q is the channel conductance.
// White density (A^2/Hz, one-sided), in terms of |Id| and |Vds| (scripts/noise/
// devnoise.py has the same expressions in numpy, fitted to the kit's .noise by
// devnoise_fit.py):
//   vte = $vt (1 + a sqrt(|Id|/I0) + a2 |Id|/I0),  I0 = exp(li0) W/L
//   I_F = |Id| / (1 - exp(-|Vds|/vte)),  r = |Id|/I_F,  x = log10(I_F/I0) in [-4, 3]
//   S_white = q I_F (2 - r) exp(p0 + p1 x + ... + p4 x^4) (ce + (1 - ce) r),  ce = exp(c0 + c1 x + c2 x^2)
//             x (1 + |Vds|/0.1 V)^(q0 + q1 x)
//   (q0, q1: the Vds term of the 25 C fit of a corner whose kit density the rest of the form
//   does not follow, 0 elsewhere; lnsw reads them from the card, so at every temperature)
// Flicker at f0: ln S_fl = kf + af lc + bf lv + cf lc^2 + df lc lv (+ Id^2 / Id outside
// the fitted current range), injected as S_fl(f0) f0 / f.
//
// Unit noise, seeded and repeatable: a counter-based generator.  Sample k of
// stream (seed, dev, j) is a Gaussian from a 32-bit integer hash of (seed,
// dev, j, k) (lowbias32 mixing, Box-Muller); the waveform is the linear
// interpolation of the samples at t = k T (as trnoise does), so
//   white: T = nt,  one-sided density 2 nt sinc^4(f nt)  (2 nt at low f);
//          inside the fine window [tf0, tf1) (repeated every tfp) T = ntf (streams of their own): a bench
//          whose node is held through a switch and then released (a clear or
//          precharge device) resolves that node's bandwidth there only
//          (scripts/noise/benchnoise.py NT: each bench's windows)
//   1/f:   cf_oct times the sum over octaves j = 0..noct of stream j + 1 at T = nt 2^j
//          (equal weights: Voss), density 1/(pi f) within 5 % from about 0.4/(nt 2^noct)
//          to 0.03/nt, within 25 % to 0.12/nt
//          (scripts/noise/devnoise.py unit_density_np gives the exact sum).
// $bound_step(T/2) keeps at least two time points a sample.  Sample 0 (t = 0)
// is 0 in every stream: the operating point a transient starts from has no noise.
// Nothing here draws from ngspice's random generator: a mismatch draw
// (setseed + reset) is the same with and without noise, and a seed gives the
// same samples on every run.  Device ids are reals (nzid 4096 + k down the
// hierarchy) hashed as two 26-bit words.
`include "disciplines.vams"
`include "constants.vams"

module devnoise(d, di, s, si);
  inout d, di, s, si;
  electrical d, di, s, si;
  electrical npv, nvv;   // internal: the low-passed Id Vds (pW as V) and Vds^2 (nV^2 as V)
  electrical na, nf;     // internal: the white and 1/f amplitudes (uA as V), low-passed
  branch (d, di) bs;
  branch (s, si) bss;

  // the fit (model card, one per device type and drawn width)
  parameter real li0 = -9;
  parameter real a = 0;
  parameter real a2 = 0;
  parameter real p0 = 0;
  parameter real p1 = 0;
  parameter real p2 = 0;
  parameter real p3 = 0;
  parameter real p4 = 0;
  parameter real c0 = 0;
  parameter real c1 = 0;
  parameter real c2 = 0;
  // the saturation Vds term (devnoise_fit.py fits it only where the form without it misses the
  // limits; 0 = none): ln S gains (q0 + q1 x) ln(1 + |Vds|/0.1 V), the same at every temperature
  parameter real q0 = 0;
  parameter real q1 = 0;
  // the largest channel conductance at Vds -> 0 the element believes (S): devnoise_fit.py --gmax
  parameter real gmax = 1e3 from (0:inf);
  parameter real kf = -200;
  parameter real af = 0;
  parameter real bf = 0;
  parameter real cf = 0;
  parameter real df = 0;
  parameter real li_lo = -30;
  parameter real li_hi = 0;
  parameter real f0 = 1e9;
  // the same constants fitted at a cold and a hot temperature (suffix _c, _h): the
  // log density is interpolated in temperature through the three fits (Lagrange,
  // quadratic; the temperature held to [tc, th]); equal sets give one fit for all
  parameter real tc = -40;
  parameter real t0 = 25;
  parameter real th = 125;
  parameter real li0_c = -9;
  parameter real a_c = 0;
  parameter real a2_c = 0;
  parameter real p0_c = 0;
  parameter real p1_c = 0;
  parameter real p2_c = 0;
  parameter real p3_c = 0;
  parameter real p4_c = 0;
  parameter real c0_c = 0;
  parameter real c1_c = 0;
  parameter real c2_c = 0;
  parameter real kf_c = -200;
  parameter real af_c = 0;
  parameter real bf_c = 0;
  parameter real cf_c = 0;
  parameter real df_c = 0;
  parameter real li_lo_c = -30;
  parameter real li_hi_c = 0;
  parameter real li0_h = -9;
  parameter real a_h = 0;
  parameter real a2_h = 0;
  parameter real p0_h = 0;
  parameter real p1_h = 0;
  parameter real p2_h = 0;
  parameter real p3_h = 0;
  parameter real p4_h = 0;
  parameter real c0_h = 0;
  parameter real c1_h = 0;
  parameter real c2_h = 0;
  parameter real kf_h = -200;
  parameter real af_h = 0;
  parameter real bf_h = 0;
  parameter real cf_h = 0;
  parameter real df_h = 0;
  parameter real li_lo_h = -30;
  parameter real li_hi_h = 0;
  // the bench
  parameter real nt = 10e-12 from (0:inf);     // white sample time (s)
  parameter real scale = 1 from [0:inf);       // noise power factor (1 = the model)
  parameter integer seed = 1;                  // noise seed of the run
  parameter integer flicker = 1 from [0:1];
  parameter integer noct = 10 from [1:24];     // 1/f octaves
  parameter real cf_oct = 0.57735027;          // 1/f octave weight, sqrt(1/3) (devnoise.py)
  parameter real rs = 0.1 from (0:inf);        // sense resistor (Ohm): 10 uV at 100 uA, below the
                                               // extracted wiring; 1 mOhm left floating nodes without an operating point
  // density floor (A^2/Hz) under both square roots: the shot noise of 3 pA, nothing
  // to any node; it keeps d(amplitude)/d(Id) bounded at Id = 0 (sqrt(Id) would
  // give the Newton iteration an infinite slope there)
  parameter real sfloor = 1e-30 from (0:inf);
  // the bias estimate P/Q is low-passed over tau_e sample times, and the amplitudes
  // reach the noise current through a second low-pass of tau_nt sample times (the
  // sample time: the fine one where the bench has a window): the density follows
  // the bias with their summed lag, and the Newton iteration of a time step sees
  // the noise current through the low-passes, not moving with its own effect on Id.
  // Shorter windows leave the charge current's share in P/Q too often negative,
  // and P clamped at 0 biases the density up (kT/C of 100 fF held by a pfet at gate
  // 0.9 V, NT 10 ps: 1.92x the kit at tau_e = tau_nt = 0.25, 1.22x at 1, 1.15x at 2).
  parameter real tau_e = 2 from (0:inf);
  parameter real tau_nt = 2 from (0:inf);
  parameter real vfl = 1e-6 from (0:inf);
  // the fine window: sample time ntf from tf0 to tf1 (s), repeated every tfp (s; 0:
  // once); ntf = 0 (default): none
  parameter real ntf = 0 from [0:inf);
  parameter real tf0 = 0 from [0:inf);
  parameter real tf1 = 0 from [0:inf);
  parameter real tfp = 0 from [0:inf);
  // the instance
  (* type="instance" *) parameter real w = 1 from (0:inf);
  (* type="instance" *) parameter real l = 0.15 from (0:inf);
  (* type="instance" *) parameter real m = 1 from (0:inf);
  (* type="instance" *) parameter real dev = 0 from [0:9e15];   // device id (nzid 4096 + k)

  real id, vds, pve, vve, vde, ide, idd, vd, tk, wc, w0, wh, sw, sfl, uw, uf, tt, amp_w, amp_f, ts, gl, tw;
  integer fine;

  analog function integer mix;   // lowbias32 on a 32-bit word (shifts made logical)
    input v;
    integer v;
    integer z;
    begin
      z = v ^ ((v >> 16) & 65535);
      z = z * 2146121005;            // 0x7feb352d
      z = z ^ ((z >> 15) & 131071);
      z = z * (-2073254261);         // 0x846ca68b
      mix = z ^ ((z >> 16) & 65535);
    end
  endfunction

  analog function real gauss;    // sample n of stream (a, b, c): Box-Muller on two 24-bit uniforms
    input a_, b_, c_, n_;
    integer a_, c_, n_;
    real b_;
    integer h1, h2, bh, bl;
    real u1, u2;
    begin
      bh = floor(b_ / 67108864.0);                 // the id in two 26-bit words
      bl = b_ - bh * 67108864.0;
      h1 = mix(n_ ^ mix(c_ ^ mix(bl ^ mix(bh ^ mix(a_)))));
      h2 = mix(h1 ^ 1431655765);
      u1 = (((h1 >> 8) & 16777215) + 0.5) / 16777216.0;
      u2 = (((h2 >> 8) & 16777215) + 0.5) / 16777216.0;
      gauss = sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2);
    end
  endfunction

  analog function real unit;     // stream (a, b, c) at sample time T, linearly interpolated at t
    input a_, b_, c_, t_, T_;
    integer a_, c_;
    real b_, t_, T_;
    integer n;
    real q, f;
    begin
      q = t_ / T_;
      n = floor(q);
      f = q - n;
      // sample 0 is 0: no noise in the operating point at t = 0
      unit = (n >= 1 ? gauss(a_, b_, c_, n) * (1.0 - f) : 0.0) + gauss(a_, b_, c_, n + 1) * f;
    end
  endfunction


  // ln of the white density (A^2/Hz) of one fit at |Id| idd, |Vds| vd, thermal voltage vt_
  analog function real lnsw;
    input idd_, vd_, vt_, wl_, gm_, li0_, a_, a2_, p0_, p1_, p2_, p3_, p4_, c0_, c1_, c2_;
    real idd_, vd_, vt_, wl_, gm_, li0_, a_, a2_, p0_, p1_, p2_, p3_, p4_, c0_, c1_, c2_;
    real i0_, vte_, if_, x_, r_, y_, ce_;
    begin
      i0_ = exp(li0_) * wl_;
      vte_ = vt_ * (1.0 + a_ * sqrt(idd_ / i0_) + a2_ * idd_ / i0_);
      // I_F at most |Id| + gmax vte: the sensed terminal current carries the device's charge
      // currents, which near Vds = 0 would make |Id|/(1 - exp(-|Vds|/vte)) burst
      if_ = min(min(idd_ / (1.0 - exp(-vd_ / vte_)), idd_ + gm_ * vte_), 0.1);
      x_ = min(max(ln(if_ / i0_) / ln(10.0), -4.0), 3.0);
      r_ = min(idd_ / if_, 1.0);
      y_ = p0_ + x_ * (p1_ + x_ * (p2_ + x_ * (p3_ + x_ * p4_)));
      ce_ = exp(c0_ + x_ * (c1_ + x_ * c2_));
      lnsw = ln(`P_Q * if_ * (2.0 - r_) * max(ce_ + (1.0 - ce_) * r_, 1e-30)) + y_
             + (q0 + q1 * x_) * ln(1.0 + vd_ / 0.1);
    end
  endfunction

  // ln of the flicker density at f0 (A^2/Hz) of one fit
  analog function real lnsfl;
    input idd_, vd_, kf_, af_, bf_, cf_, df_, lo_, hi_;
    real idd_, vd_, kf_, af_, bf_, cf_, df_, lo_, hi_;
    real lic_, lc_, lv_;
    begin
      lic_ = ln(idd_);
      lc_ = min(max(lic_, lo_), hi_);
      lv_ = ln(max(vd_, 0.01));
      lnsfl = kf_ + af_ * lc_ + bf_ * lv_ + cf_ * lc_ * lc_ + df_ * lc_ * lv_
              + 2.0 * min(lic_ - lc_, 0.0) + max(lic_ - lc_, 0.0);
    end
  endfunction

  // Lagrange weights of the three fit temperatures at T (C)
  analog function real lag;
    input T_, ta_, tb_, tc_;
    real T_, ta_, tb_, tc_;
    begin
      lag = (T_ - tb_) * (T_ - tc_) / ((ta_ - tb_) * (ta_ - tc_));
    end
  endfunction

  analog begin
    I(bs) <+ V(bs) / rs;
    I(bss) <+ V(bss) / rs;
    // the channel current: half the difference of the drain and source terminal currents (the
    // charge a moving gate pushes into both terminals alike cancels; the transistor's source is si)
    id = 0.5 * (V(bs) - V(bss)) / rs;
    vds = V(di, si);
    tt = $abstime;
    tw = tt - tf0;
    if (tfp > 0.0 && tw > 0.0) tw = tw - floor(tw / tfp) * tfp;
    fine = (ntf > 0.0 && tt >= tf0 && tw < tf1 - tf0) ? 1 : 0;
    ts = fine ? ntf : nt;
    // the low-passes' time constants follow the sample time through their
    // conductance, not their capacitance (nt, constant): a capacitance that changed at
    // a window's edge would move the states; gl = nt / ts
    gl = nt / ts;
    // the bias estimate: P = LP[Id Vds] (W, as pW), Q = LP[Vds^2] (V^2, as 1e-9 V^2);
    // clamps (50 mW, 25 V^2): a diverging Newton iterate must not overflow them
    if (analysis("static") || $abstime <= 0.0) begin
      // the operating point: P and Q held at 0 apart from the circuit (as the
      // amplitudes were before them: in ngspice-45's transient operating point
      // analysis("static") is not true, and where a node sits at a few uV, a ring of
      // acmira__ropuf_1 with EN low, Newton updates of nodes solved with the circuit
      // did not settle); they rise within tau_e sample times
      I(npv) <+ gl * V(npv);
      I(nvv) <+ gl * V(nvv);
    end else begin
      I(npv) <+ gl * (V(npv) - 1e12 * min(max(id * vds, -5e-2), 5e-2));
      I(nvv) <+ gl * (V(nvv) - 1e9 * min(vds * vds, 25.0));
    end
    I(npv) <+ ddt(tau_e * nt * V(npv));
    I(nvv) <+ ddt(tau_e * nt * V(nvv));
    // vfl (1 uV) under the square root: d|Id|_e/dP stays bounded where P and Q are 0
    pve = V(npv) * 1e-12;
    vve = max(V(nvv) * 1e-9, 0.0);
    vde = sqrt(vve + vfl * vfl);
    ide = max(pve, 0.0) / vde;
    // clamps (10 mA, 5 V)
    idd = min(ide / m, 1e-2) + 1e-18;
    vd = min(vde, 5.0) + 1e-9;
    tk = min(max($temperature - `P_CELSIUS0, tc), th);
    wc = lag(tk, tc, t0, th);
    w0 = lag(tk, t0, tc, th);
    wh = lag(tk, th, tc, t0);
    sw = exp(wc * lnsw(idd, vd, $vt, w / l, gmax, li0_c, a_c, a2_c, p0_c, p1_c, p2_c, p3_c, p4_c, c0_c, c1_c, c2_c)
             + w0 * lnsw(idd, vd, $vt, w / l, gmax, li0, a, a2, p0, p1, p2, p3, p4, c0, c1, c2)
             + wh * lnsw(idd, vd, $vt, w / l, gmax, li0_h, a_h, a2_h, p0_h, p1_h, p2_h, p3_h, p4_h, c0_h, c1_h, c2_h));
    amp_w = sqrt(scale * m * (max(sw, 0.0) + sfloor) / (2.0 * ts));
    uw = fine ? unit(seed, dev, 26, tt, ntf) : unit(seed, dev, 0, tt, nt);
    amp_f = 0.0;
    uf = 0.0;
    if (flicker) begin
      sfl = exp(wc * lnsfl(idd, vd, kf_c, af_c, bf_c, cf_c, df_c, li_lo_c, li_hi_c)
                + w0 * lnsfl(idd, vd, kf, af, bf, cf, df, li_lo, li_hi)
                + wh * lnsfl(idd, vd, kf_h, af_h, bf_h, cf_h, df_h, li_lo_h, li_hi_h));
      amp_f = sqrt(scale * m * `M_PI * f0 * (sfl + sfloor));
      uf = unit(seed, dev, 1, tt, nt);
      if (noct >= 1) uf = uf + unit(seed, dev, 2, tt, nt * 2.0);
      if (noct >= 2) uf = uf + unit(seed, dev, 3, tt, nt * 4.0);
      if (noct >= 3) uf = uf + unit(seed, dev, 4, tt, nt * 8.0);
      if (noct >= 4) uf = uf + unit(seed, dev, 5, tt, nt * 16.0);
      if (noct >= 5) uf = uf + unit(seed, dev, 6, tt, nt * 32.0);
      if (noct >= 6) uf = uf + unit(seed, dev, 7, tt, nt * 64.0);
      if (noct >= 7) uf = uf + unit(seed, dev, 8, tt, nt * 128.0);
      if (noct >= 8) uf = uf + unit(seed, dev, 9, tt, nt * 256.0);
      if (noct >= 9) uf = uf + unit(seed, dev, 10, tt, nt * 512.0);
      if (noct >= 10) uf = uf + unit(seed, dev, 11, tt, nt * 1024.0);
      if (noct >= 11) uf = uf + unit(seed, dev, 12, tt, nt * 2048.0);
      if (noct >= 12) uf = uf + unit(seed, dev, 13, tt, nt * 4096.0);
      if (noct >= 13) uf = uf + unit(seed, dev, 14, tt, nt * 8192.0);
      if (noct >= 14) uf = uf + unit(seed, dev, 15, tt, nt * 16384.0);
      if (noct >= 15) uf = uf + unit(seed, dev, 16, tt, nt * 32768.0);
      if (noct >= 16) uf = uf + unit(seed, dev, 17, tt, nt * 65536.0);
      if (noct >= 17) uf = uf + unit(seed, dev, 18, tt, nt * 131072.0);
      if (noct >= 18) uf = uf + unit(seed, dev, 19, tt, nt * 262144.0);
      if (noct >= 19) uf = uf + unit(seed, dev, 20, tt, nt * 524288.0);
      if (noct >= 20) uf = uf + unit(seed, dev, 21, tt, nt * 1048576.0);
      if (noct >= 21) uf = uf + unit(seed, dev, 22, tt, nt * 2097152.0);
      if (noct >= 22) uf = uf + unit(seed, dev, 23, tt, nt * 4194304.0);
      if (noct >= 23) uf = uf + unit(seed, dev, 24, tt, nt * 8388608.0);
      if (noct >= 24) uf = uf + unit(seed, dev, 25, tt, nt * 16777216.0);
      uf = cf_oct * uf;
    end
    if (analysis("static") || $abstime <= 0.0) begin
      // the operating point: no noise, the amplitude nodes held at 0 (see P and Q)
      I(na) <+ gl * V(na);
      I(nf) <+ gl * V(nf);
    end else begin
      I(na) <+ gl * (V(na) - 1e6 * amp_w);
      I(nf) <+ gl * (V(nf) - 1e6 * amp_f);
    end
    I(na) <+ ddt(tau_nt * nt * V(na));
    I(nf) <+ ddt(tau_nt * nt * V(nf));
    $bound_step(ts / 2.0);
    I(d, s) <+ 1e-6 * (V(na) * uw + V(nf) * uf);
  end
endmodule
