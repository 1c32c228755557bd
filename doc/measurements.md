# ISAVO measurements

How each bench of ISAVO measures its figures and why, with the figures of the runs each paragraph
names. The README has the block diagram, the commands and the results table of the last CI run.

## State

This state (the issue on the supply monitor's thresholds and the shifter drawn, after the issue on
the buffer rebuilt class-AB): the whole macro at transistor level (six xschem leaf cells wired by a
hand-written SPICE level, control logic in SystemVerilog through d_cosim on a Verilator build)
meets every built row at the five corners. The buffer has a class-AB output stage and its output
noise is simulated against the oscillator. The ladder with its 44 switches, the buffer and the
level shifter are drawn in Magic Tcl, DRC- and LVS-clean, and every bench simulates their
extractions with the other leaves as schematics. The supply monitor (isavo_mon) reads VDDL present
from a replica of the shifters' own fight, so lok falls 0.12-0.16 V above the least VDDL at which a
shifter flips at every corner and VDDA, and VDDA good from VDDA alone, at least 0.21 V over the
lowest VDDA at which VOUT holds 1 LSB at full scale, both with hysteresis; a VDDL dip either leaves
the sequencer running or restarts its whole hold (design review MR15-MR18; monitor and monitor_tran
benches, CI run of b328849). A real-number SystemVerilog model (model/isavo_model.sv) takes its
physical parameters from block runs; the sequencer has its self-checking bench around the model, an
Icarus reset test and the stock OpenROAD flow; the datasheet is doc/datasheet.md. Open
(signoff/pending): two stretch goals, the plan's shifter delay budget, three misses of the monitor
outside the locked corners, the layout of the bias, the output switch and the monitor, and the
macro's assembly.

## Results

Figures of the CI run of d06334f, the run of the README's results table (SIGNOFF PASS for isavo,
isavo_ladder and isavo_buf). The datasheet (doc/datasheet.md) has each figure at each corner from
the same run. In short, at
tt, ss_cold, ff_hot, fs_cold and fs_hot: the full-scale step settles to 1 LSB in 0.671, 1.095,
0.443, 0.758 and 0.601 us with no overshoot over 0.001 mV either way, and the wake-up overshoots
by 6.27, 5.57, 6.43, 5.12 and 4.65 mV (design review MR11; the class-A buffer overshot a step by
54.8-153.4 mV in the CI run of 52f5c8c). The phase margin is 84.6-86.7 deg with 1 pF, 70.9-73.3
deg with 50 pF and 60.6-62.7 deg with 100 pF. The active current is 170.4, 96.2, 344.3, 131.9
and 244.8 uA (over the project's 300 uA goal at ff_hot only). The output noise at code 0 is 96.6,
90.6, 105.5, 85.2 and 110.7 nV/rtHz at 450 kHz, and the DAC's phase-noise contribution at 450 kHz
-113.6, -114.1, -112.8, -114.7 and -112.4 dBc/Hz at its worst code (code 0); at tt code 0 the
density is 414, 173, 108 and 97 nV/rtHz at 1 kHz, 10 kHz, 100 kHz and 450 kHz, 100.6 uV rms over
1 kHz-1 MHz. The model at tt: settling differs from the transistors' by 0.037 us on the full-scale
steps and 0.047 us on the wake-up, overshoot by 0.00000001 and 2.08 mV. The mismatch samples are
new dies (this issue added and resized devices, and the kit draws mismatch in netlist order).
The design notes (Issue: the buffer class-AB, noise, model, layout) have the design history.

The drawn ladder (doc/ladder-placement.md has the placement map): 201 x 281 um; 15 MSB legs in
common centroid in the middle of one row of 52 unit slots, the R-2R units beside them, a dummy
unit at each end, the 44 switches in one row above, each reference bus fed at both ends. The drawn
buffer: 34,529 um2 (isavo_buf.area_um2, same run): six rows of devices in guard rings, the
divider's units in one array with dummies, the input pair in common centroid, the mirror and
cascode pairs interdigitated.

![isavo_ladder layout](isavo_ladder_layout.png)

![isavo_buf layout](isavo_buf_layout.png)

## Measurements

Each bench's measurement text is a file of its own, benches/meas/BENCH.meas, included by the bench
after its analysis and by the bench's tests; the stability bench includes stability_pair.meas in its
loop over codes and stability.meas after it. Figures print as `name = number`. LSB is always the
run's own endpoint LSB, (V(1023) - V(0))/1023, from V(0) and V(1023) read in the same run. "No
figures": the measurement prints its reason, ending "no figures", and ends ngspice with exit status
1. A failed ngspice `meas` keeps its old value, so each measured value starts at 1e9 and is checked.

### inl

Rows inl, inl_mismatch, and the stretch rows dnl_max, dnl_min. The readings are static,
and each code is a pseudo-transient: backward-Euler steps of at most ts = 10 us, tens of the
buffer's closed-loop time constants, each in effect a DC solve started from the last one; the code
steps every tc = 5 ts through each register's buf_1, and V(k) is VOUT at k tc, interpolated between
two steps of code k, at least two full steps after its step. meas/inl.meas takes the readings and checks them; the
endpoint fit (meas/endpoint_fit.meas) is shared with the ladder bench.
- inl_mv: max over k of |INL(k)|, INL(k) = V(k) - V(0) - k LSB; inl_code: the first k where it is largest.
- dnl_max_lsb, dnl_min_lsb: the largest and least DNL(k) = (V(k) - V(k-1))/LSB - 1, k = 1 to 1023.
- lsb_mv: the endpoint LSB.
- No figures: fewer than 1024 readings of VOUT (no VOUT, or a short run: ngspice clamps an index past
  a vector's end), or V(0) or V(1023) more than 50 mV off the ideal 0.2 V and 1.5986 V.

### ladder

Row ladder_inl, signoff/isavo_ladder.toml. The ladder alone, driven through the 21
code shifters (reset off) with the references through 10 ohm; a .dc sweep of the code from 0 to
1023. The same figures as inl from V(vlad), by the same endpoint fit.
- No figures: fewer than 1024 points, or V(0) or V(1023) more than 25 mV off 0.1 V and 0.7993 V.

### buf

Row buf_inl, signoff/isavo_buf.toml. The buffer alone, awake, an ideal 5 uA drawn from
ib, its divider tap fb on its inverting gate fbg, no load; a .dc sweep of vin from 0.1 V to 0.8 V in
10 mV steps (71 readings; in 1 mV steps every step fell back to gmin stepping).
- inl_mv: the largest |vo - line| over the readings, the line through the two endpoints; gain: that
  line's slope; offset_mv: vo - 2 vin at vin = 0.1 V.
- No figures: not 71 readings of vo and vin, vin not from 0.1 V to 0.8 V, or vo more than 25 mV off
  0.2 V or 1.6 V at the ends.

### vddl_off

Row vddl_off_mismatch; second review case 1. VDDA ramps from 0 with VDDL and all 24
lines at 0, references up from t = 0: once in 1 us, then, on the same die, in 1 ms.
- iref_fast_ua, iref_slow_ua: the mean |VREFH current| over each run's last 5 us, 5-10 us after
  VDDA is up (meas/vddl_off_ramp.meas after each run); iref_ua: the larger. ivdda_ua and vout_mv:
  the larger mean |VDDA current| and mean |VOUT| of the two (meas/vddl_off.meas).
- No figures: a reading missing, a run that ends less than 10 us after its ramp, or a ramp not
  measured.

### settle

Row settling. Code 0 to 10 us, 1023 to 20 us, 0 to 30 us; the code lines switch 1 ns
after the CLK edges at 10 and 20 us. Finals: V(1023) is VOUT at 19.99 us, V(0) at 29.99 us.
- t_settle_up_us: from the edge at 10 us to the last sample (5 ns apart at most) in 10-19.99 us with
  |VOUT - V(1023)| over 1 LSB; t_settle_dn_us: from the edge at 20 us, in 20-29.99 us, against V(0).
- t_settle_us: the larger of the two.
- overshoot_up_mv: the peak of VOUT in 10-19.99 us minus V(1023); overshoot_dn_mv: V(0) minus the
  least VOUT in 20-29.99 us (design review MR3). lsb_mv; v1023 and v0 as read.
- No figures: an endpoint missing or more than 50 mV off the ideal transfer, or VOUT outside 1 LSB
  of final in the last 1 us of a segment (not settled within it).

### wakeup

Rows wakeup, ready_margin, ready_margin_mismatch, gates_before_ready, step_at_ready.
EN rises at 2.052 us, 2 ns after a CLK edge (the longest synchroniser wait), with code 1023 until
12.052 us, then code 0. V(1023) is VOUT at 12.05 us, V(0) at 22.05 us.
- t_wake_us: from EN's rise to the last sample (10 ns apart at most) in 2.052-12.05 us with
  |VOUT - V(1023)| over 1 LSB.
- t_ready_us: from EN's rise to READY's first rise through 0.8 V; ready_margin_us: t_ready_us -
  t_wake_us (negative when READY comes first; design review DR7).
- overshoot_mv: the peak of VOUT in 2.052-12.05 us minus V(1023) (design review MR3). lsb_mv.
- gn_rail_us, gp_rail_us (design review MR10): from the last sample in 2.052-12.05 us with the
  output switch's NMOS gate more than 50 mV under VDDA (gn), or its PMOS gate more than 50 mV over
  0 V (gp), to READY's first rise; gate_margin_us: the smaller of the two.
- Second wake-up (design review MR10): EN low 22.152-23.052 us at code 0, so READY rises again on
  the CLK edge at 27.75 us, 21 us after its first rise; CODE goes to 1023 2 ns after that edge (the
  code register takes it on the next one) and back to 0 at 31.252 us. t_step_up_us: from READY's
  second rise to the last sample before 31.252 us with |VOUT - V(1023)| over 1 LSB; t_step_dn_us:
  from 31.252 us to the last sample before 34.752 us outside 1 LSB of V(0); t_step_ready_us: the
  larger of the two. V(1023), V(0) and the LSB are those of the first wake-up.
- No figures: an endpoint missing or more than 50 mV off the ideal transfer, VOUT outside 1 LSB of
  V(1023) in the last 1 us of the segment, no READY rise after EN; VDDA or a gate not read, or a
  gate never away from its rail after EN; no second READY rise, or one not 21 us after the first;
  a run shorter than 34.752 us; VOUT already at a step's final when it is taken, or outside 1 LSB of
  it in the last 1 us of its segment.

### stability

Rows phase_margin, pm_open; design review DR9. Passes: switch closed, then open,
each at codes 0, 512 and 1023, ac from 0.1 Hz to 1 GHz at 20 points a decade. The loop is broken at
the divider tap: Tv = -v(fb)/v(fbg) with Vstb injecting; Ti = -i/(1 + i), i = i(Vstb) from fb to
fbg, with Istb injecting; T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, exact for
any linear loading at the break).
- `ugf_mhz_c<code>`: where |T| first falls through 0 dB (interpolated between points);
  `pm_deg_c<code>`: 180 deg plus the phase of T there.
- `gm_db_c<code>`: the least -|T| in dB over the points where the phase is at or below -180 deg;
  where it never gets there, -|T| at 1 GHz (a lower bound).
- `t0_db_c<code>`: |T| at 0.1 Hz; `vo_c<code>`: vo at the operating point, switch closed.
- pm_deg, ugf_mhz, gm_db: the least of the three codes, switch closed; `pm_open_deg_c<code>` and
  pm_open_deg (the least): the phase margin with the switch open.
- No figures: vo more than 50 mV off 2 (VREFL + (VREFH - VREFL) code/1024) with the switch closed,
  a pass where |T| never falls through 0 dB, or other than three passes of each state.

### noise

Row noise_ldac; design review P3. The analog level at codes 0, 512 and 1023, output
switch closed, 20 pF varactor load, the references through the bench's 10 ohm from ideal sources;
.noise without KLU (KLU breaks .noise), densities in V^2/Hz (`set sqrnoise`, so that a negative
term stays negative), at VOUT. Each code: an operating point; the kit's own .noise at 450 kHz alone;
the correction below; .noise from 1 kHz to 1 MHz at 20 points a decade, and at 450 kHz alone with
each noise generator's value (the last .noise argument, 1), which meas/noise_code.meas reads.
- The fully-on switches. The kit's g5v0d10v5 models (BSIM4 4.5, holistic thermal noise, tnoimod 1)
  give a MOS in deep triode a negative channel noise, about -2.4 x 4kT gds for a ladder switch, and
  read a fully-on PMOS 17% low (scratch deck, design notes). Every MOS at rest, |vds| under 1% of
  its vdsat in the kit's run (the ladder's 22 conducting switches and the idle ones beside them,
  both of the output switch's transistors, the shifters' and the logic's rail devices: 291-313 at
  tt), has the holistic partition turned off on its own model (altermod rnoia = 0, rnoib = 0;
  reset restores the kit's models before the next code). Its channel generator is then
  4kT gds^2/IdovVds, the Johnson noise of the channel at vds = 0, and its drain and source
  resistors give 4kT/R unchanged: together 2.5-3.2% under 4kT Ron, Ron = 1/gds + Rd + Rs from its
  operating point. ngspice refers each term to VOUT by the same adjoint solution as the kit's own
  term of that device, so the replacement is 4kT Ron times the device's own transfer to VOUT. Every
  other device keeps the kit's noise; the figures come from the corrected runs.
- `vn1k_nv_c<code>`, `vn10k_nv_c<code>`, `vn100k_nv_c<code>`: the density at VOUT (nV/rtHz) at 1,
  10 and 100 kHz, points of the sweep; `vn450k_nv_c<code>`: at 450 kHz, the run at that frequency
  alone; `vn_int_uv_c<code>`: ngspice's integral of the sweep, 1 kHz to 1 MHz (uV rms).
- `kv_khz_mv_c<code>`: the bench tank's slope df/dV at the code's VOUT (`vout_c<code>`, the operating
  point), tank of benches/model/tank.py (L = 4.1 nH, C = 7.0501 pF + 0.46170 pF/sqrt(1 + V/0.7 V):
  13.8 kHz/mV at 0.2 V, 3.5 kHz/mV at 1.6 V); `ldac_dbc_c<code>` = 10 log10((Kv vn450k / 450 kHz)^2
  / 2). ldac_dbc: the largest of the three (the row's figure); vn450k_nv: the largest density at 450 kHz.
- `terms_c<code>`: the devices with a noise term; `at_rest_c<code>`: the MOS taken as at rest;
  `vn450k_kit_nv_c<code>`: the kit's own total at 450 kHz before the correction (signed). A text
  line names the three largest terms at 450 kHz with their share of the total.
- No figures: VOUT more than 50 mV off 0.2 V + 1.4 V code/1024; a sweep other than 1 kHz to 1 MHz
  with 1, 10 and 100 kHz on it; a 450 kHz run of other than one point at 450 kHz; a device's term
  at 450 kHz negative or not a number (a device's term is ngspice's total of its generators, named
  after them: every noisy device has a 1/f generator); terms that do not add up to ngspice's total
  within 1e-6; a total at any point of the sweep that is not positive (a nan term anywhere makes it
  nan); no integral; other than three codes.
- `make plots` draws doc/isavo_noise.png (the density against frequency at the three codes at tt)
  from the wrdata files noise_c<code>.txt that the bench writes into its run folder.

### supply

Rows i_active, i_powerdown, vout_pd. Means over windows of one transient, never an operating point.
- iactive_ua: the mean VDDA current over 15-20 us, enabled at code 512.
- ipd_ua: the mean over 30.1-40.1 us, EN low since 20 us (power-down after activity; design review DR8).
- midscale_shift_mv: the mean VOUT over 75-80 us (VDDA 3.6 V) minus the mean over 55-60 us (3.0 V).
- vout_pd_mv: the largest |VOUT| over 30.1-40.1 us, the pin in power-down after activity (row vout_pd).
- No figures: a window without VDDA current or VOUT, or a run shorter than 80 us (ngspice's meas
  avg over a window past the run's end gives 0 without failing).

### startup

Row bias_startup; design review DR10, MR2. Three bias cells, each into its real next
stages (ib1 into the buffer, ib2 into the output switch's gate drive, both enabled with the bias): a,
en steps at 2 us with VDDA steady; b and c, VDDA ramps from 0 in 1 us and in 1 ms with en high. A
cell's current is its ib1, the current the buffer receives; its final is the mean over 1.00-1.01 ms.
- t_start_a_us, t_start_b_us, t_start_c_us: from the case's reference (en's step at 2 us; VDDA final
  at 1 us; VDDA final at 1 ms) to the last sample (50 ns apart at most) with the cell's current
  outside 5% of its final, floored at 0. A cell whose final current is under 1 uA has not started,
  and its figure is the run after its reference (1008, 1009 and 10 us).
- t_start_us: the largest of the three; ibias_ua: case a's final current.
- No figures: a case's current missing, or a run shorter than 1.01 ms.

### ls

The row ls_delay_rise of signoff/isavo_ls.toml: the drawn level shifter alone (extracted,
capacitance only), its input driven through the kit's buf_1 on VDDL, footer on, reset off, out
loaded as the heaviest line's (two ladder switch gates and 10 fF of route). tpd_rise_ns: in at
VDDL/2 to out at VDDA/2, out rising (MN2 against MP2, the hard edge), the first crossing after the
edge of in; tpd_fall_ns the same for out falling. An edge that never comes reads its whole 100 ns
window.
- No figures: a missing or short vector, supplies not steady, in not rising then falling, or a run
  shorter than the window.

### monitor

Rows mon_vddl_off, mon_vddl_on, mon_vddl_hyst, mon_vdda_off, mon_vdda_on, mon_vdda_hyst and their
mismatch rows; design review MR15-MR17, review of the plan Q1, Q2. The monitor with its real loads
and no logic: isavo_front (the monitor and the 24 shifters; the lines at code 1023 with the enables
high through the kit's buf_1 on VDDL, so that they follow VDDL), and the analog path from the
ladder's output on (bias, buffer, switch, varactor load) on its own copy of VDDA, the ladder's
output a source at its code-1023 value (0.799316 V), since the ladder is passive between its
references. The bench's shifter, one more isavo_ls, twice (xt30, xt36) on rails of its own.
- flip_30, flip_36: the least VDDL at which the shifter's out rises within 100 ns of its input stepping from
  0 to VDDL, footer on, at VDDA 3.0 and 3.6 V (bisection over 0.6-1.4 V, 6.3 mV).
- One pseudo-transient along a schedule of the rails at 1 mV/us in steps of 20 us (20 mV), each
  step in effect a DC solve started from the last (the INL bench's method), so that each latch
  takes the branch a slow ramp gives it: head_v, the lowest VDDA, from the corner's VDDA down, above
  which VOUT stays within 1 LSB (1.367 mV) of its value at the corner's VDDA; lok_off_30, lok_on_30,
  lok_off_36, lok_on_36, the VDDL at which lok crosses half of VDDA falling and rising (VDDL 1.7 ->
  0.8 -> 1.7 V at VDDA 3.0 and 3.6 V); ag_off_162 ... ag_on_198, the VDDA at which the monitor's
  node ag (VDDA good) crosses half of VDDA (VDDA 3.6 -> 1.6 -> 3.6 V at VDDL 1.62 and 1.98 V).
- vddl_off_margin_v: lok's fall less flip at the same VDDA, the worse end; vddl_on_v: the higher
  rise; vddl_hyst_v: the smaller rise less fall; vdda_off_margin_v: the lower fall of VDDA good
  less head_v; vdda_on_v: the higher rise; vdda_hyst_v: the smaller rise less fall.
- No figures: a reading missing, a reading at the edge of its sweep (a threshold not crossed), or
  the bisection at its top (no flip found).

### monitor_tran

Rows mon_pok_hold, mon_pok_hold_max, mon_joint, mon_noise, mon_dip_runts, mon_trip_delay; design
review MR18, review of the plan Q1, Q2, Q4. The monitor bench's circuit and its first part (flip,
head_v, the thresholds, for the floors), then, with the analog path's VDDA at 0 V, transients with
truncation-error control:
- pok_hold_min_us, pok_hold_max_us: pok_l's rise (over half of VDDL, VDDL over 0.6 V) after the
  later of lok's and VDDA good's rises, VDDL returning in 1 us with VDDA up and VDDA arriving in
  1 us with VDDL up; the shorter and the longer.
- joint_margin_v: both rails over 1 ms, together and each leading by 0.25 ms; at pok_l's rise, the
  least of VDDL less (the greater flip + 0.05 V) and VDDA less (head_v + 0.1 V).
- noise_extra_edges: one ramp of VDDL (VDDA up) and one of VDDA (VDDL up) over 1 ms, each with
  seeded noise (rndseed 1, uniform, 40 mV peak to peak, a point each 5 us): lok's edges less one
  plus VDDA good's edges (VDDA over 1.5 V) less one; noise_pp_mv the noise drawn.
- Dips of VDDL, 10 ns edges, 50 ns to 10 us, 20 us apart, VDDA up, the lines as when awake: to 0 V,
  and to the greater flip less 0.05 V (sag_v). dip_runts counts each dip that moves lok (under half
  of VDDA) without exactly one rise of pok_l in its window at least 0.2 us after lok's rise, and
  each dip that leaves lok high but pok_l low after VDDL is back; the run log has a line for each
  dip. trip_delay_us: lok's fall after VDDL crosses lok's falling threshold at the corner's VDDA
  (between its readings at 3.0 and 3.6 V), the longest over the sags of 2 us and more.
  dip_clear_ns: the shortest dip to 0 V that moved lok and gave a clean release.
- No figures: a reading missing, or no dip to 0 V that cleared.

### vddl_loss

Rows vddl_loss_vout, vddl_loss_ivdda and the stretch row vddl_loss_ipeak; design
review MR9, P4. No logic: VDDA and VDDL ramp up together in 1 us, the 24 lines at code 1023 leave
the kit's buf_1 on VDDL, the enables rise at 1.2, 2.2 and 3.2 us as the sequencer's would. VDDL
falls to 0 from 10 us, once in 1 us, then, on the same die, in 100 us; the lines follow it.
- vout_fast_mv, vout_slow_mv: |VOUT| 10 us after VDDL passes 0.8 V on its way down; ivdda_fast_ua,
  ivdda_slow_ua: the mean VDDA current over the 0.5 us before that time; ipeak_fast_ua,
  ipeak_slow_ua: the largest VDDA current from 10 us to that time, as the run's time steps sample it
  (meas/vddl_loss_fall.meas after each run). vout_mv, ivdda_ua, iref_ua (mean |VREFH current| at
  the reading) and ipeak_ua: the larger of the two falls (meas/vddl_loss.meas).
- No figures: VDDL never passing 0.8 V, a run that ends before its reading, a reading missing, or
  a fall not measured.

### supply_order

Rows order_ready_early, order_misses, order_ready_lsb, pok_hold; design review
MR13, P5. The whole macro with the sequencer through d_cosim; the host drives CLK, RST_N, EN and
CODE (700) at 1.8 V levels of its own. V: VDDL up at 1 us with VDDA at 0, RST_N released at 1 us,
EN high at 2.052 us; VDDA arrives over 11-12 us. R: VDDL falls over 24-25 us with EN high, stays
at 0 to 27 us and returns over 27-28 us. Enables read at 1.5 V inside isavo_analog, READY and
pok_l at 0.8 V; LSB here is the nominal 1.367 mV (0.7 V over 512), as the run has no endpoints.
- ready_early: 1 if READY's first rise comes before VDDA reaches 0.95 of its final value.
- order_misses: in V, bias_en before VDDA in range, or buf_en, out_en, READY not each after the one
  before; in R, the same with bias_en against pok_l's rise.
- ready_lsb: |VOUT at READY's rise less VOUT just before the next event| (23.9 us in V, 39.9 us in
  R), the worse case; pok_hold_us: from VDDL's rise through 1.6 V to pok_l's rise; ready_v_us,
  ready_r_us: READY's rise after VDDA in range and after VDDL at 1.6 V.
- No figures: a reading these checks need is missing (an edge that never comes, a run shorter than
  39.9 us).

### system

Rows system, system_tt, vddl_off_iref; design review DR6-DR8, second review case 1.
CLK edges at 50 ns + k 100 ns; EN and CODE move 2 ns after an edge. Each failed check is one miss.
- A, VDDA up with VDDL at 0: VOUT under 10 mV at 3.5 us; mean VDDA and mean VREFH current over
  3-3.5 us each under 1 uA.
- B, reset with EN low: VOUT under 10 mV at 7.5 us; mean VDDA current over 7-7.5 us under 1 uA.
- C, wake-up at code 1023 from 8.052 us: at READY's first rise through 0.8 V, VOUT within 1 LSB of
  V(1023), VOUT at 18.05 us.
- D, code 0 (V(0) at 28.05 us), then 14 codes of 5 us each: each within 2 LSB of the endpoint line
  V(0) + k LSB at the end of its segment.
- E, EN low from 98.052 us: VOUT under 10 mV at 118 us; mean VDDA current over 113-118 us under 1 uA.
- F, wake-up at code 300 with EN dropped 1.5 us later: at 123 us VOUT under 10 mV and READY under
  0.5 V; mean VDDA current over 122.5-123.5 us under 1 uA.
- G, wake-up at code 700, code 300 then 600 during it: at READY's rise VOUT within 1 LSB of its value
  at 134 us, which is within 2 LSB of the line at 600.
- H, EN low, wake-up at code 900, RST_N low 142-144 us: at 143.5 us VOUT under 10 mV and READY under
  0.5 V; at 154 us READY at least 0.8 V and VOUT within 2 LSB of the line at 900.
- misses: the number of failed checks (miss_a to miss_h by phase); ready_us: from EN's rise at
  8.052 us to READY's first rise; iref_vddl_off_ua: phase A's mean VREFH current; lsb_mv.
- No figures: a reading that these checks need is missing (no vector, a READY edge that never
  comes, a run shorter than 154 us).

### The sequencer

Rows ctrl_bench, ctrl_reset, ctrl_route and the four ctrl slack rows; command
benches run once, no_corners. Files: tb/isavo_ctrl_tb.sv and tb/ctrl_bench.sh, tb/isavo_ctrl_reset_tb.sv
and tb/ctrl_reset.sh, flow/isavo_ctrl/config.mk, flow/isavo_ctrl/constraint.sdc, flow/ctrl_flow.sh and
flow/ctrl_flow_figures.sh.
- ctrl_bench (Verilator, isavo_ctrl driving the real-number model, CLK edges at 50 ns + k 100 ns, inputs
  2 ns after an edge): failures, the failed checks; checked at every falling edge: buf_en only with
  bias_en, out_en only with buf_en, ready only with out_en; the code lines equal CODE's decode one
  edge after an edge where the synchronised EN (a reference synchroniser of the pins) was high, else
  0, and 0 whenever bias_en is 0; buf_en, out_en and ready 8, 18 and 44 edges after bias_en, which
  rises on the third edge after EN; READY within 5 us of EN; |VOUT| < 10 mV once out_en has been low
  1 us; at each READY rise VOUT within 1 LSB of its final (VOUT 5 us later) and that final within
  2 LSB of 2 (VREFL + (VREFH - VREFL) CODE/1024). Scenarios: reset with CODE moving; wake-up at 1023;
  eight codes; power-down after activity; EN dropped before and after out_en; an EN glitch between
  edges and a drop over three edges; codes changing during wake-up; RST_N before and after READY;
  VDDL lost while awake (1.8 V to 0 in 0.9 us, 4 us at 0) and back with EN high; VDDA lost with EN
  low, EN raised, VDDA back 10 us later (0 to 3.3 V in 1 us). The sequencer's pok comes from the
  model's supply monitor: every output 0 from 1 ns after pok falls and at each falling edge while it
  is low; pok low for at least two rising edges after VDDL is back at 1.8 V; bias_en on the fifth or
  sixth edge after pok rises (reset release and EN's synchroniser); READY never high with VDDA under
  3.0 V. ready_rises: the READY rises judged (7, all of them, or a failure).
- ctrl_reset (Icarus, four-state): unknown_outputs, the output bits (25) found X or Z, summed over
  samples 1 ns after RST_N falls, at each edge while it is low (EN and CODE unknown) and at each
  edge after its release with known inputs (wake-up, codes, power-down), at power-up and mid-run;
  samples: how many.
- ctrl_flow (the stock OpenROAD flow, sky130hd, 10 MHz, in build/flow): route_violations, the
  detailed router's last count plus the antenna check's net and pin violations; setup and hold
  slack at slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V): OpenSTA on the routed netlist
  with its extracted SPEF, one corner's Liberty alone, 5% derate; design_area_um2 and std_cells,
  OpenROAD's standard-cell line on the routed result (no fill or tap cells).
- No figures: a build, simulation, flow or OpenSTA run that fails; a bench that does not reach its
  end; a report line missing (tests/run-ctrl: tests/cases/ctrl_*).

The CI run's figures of the sequencer are in the README's results table; the scratch run of
ctrl_flow on commit 7ac181c read the same slacks, area and cell count.

### Tests

`make test` runs tests/run-meas over tests/cases/meas_*.sp: each a small ngspice deck
that makes signals with a known answer on the bench's node names and includes the same measurement
file. They check known answers (tight enough to catch a factor of 2, a swapped edge or sign), both
orders where a figure is the worst of several (settle up and down; the stability and noise codes
with the worst first, in the middle and last; each of startup's cases), and garbled input (endpoints
off, a signal that never settles, a missing vector, a short run; a noise term that is negative, as
a negative resistor's, or not a number), which passes only when the measurement
refuses with its "no figures" line and exit status 1. They run in ngspice's HSPICE compatibility
mode, as the benches do under signoff. The runner prints a line a case and ends with
`meas: N passed, N failed`; a case listed in tests/misses with its reason prints as a listed miss
and does not fail. `make check` runs the tests, then signoff, and fails if either fails.

### model

Rows model_inl, model_step_settle, model_step_overshoot, model_wake_settle,
model_wake_overshoot; milestone three, design review MR12. A command bench (benches/model/model.py)
with the real-number model model/isavo_model.sv. At the run's corner it simulates, through the
corner's header and the cells (the ladder is its extraction), four block decks of benches/model,
takes the model's parameters from them (benches/model/extract.py), writes them to isavo_params.txt
in the run folder, runs the model over all 1024 codes in Icarus (benches/model/isavo_model_codes.sv,
each code held 3 us, VOUT read at its end) and through the wake block's sequence
(benches/model/isavo_model_wake.sv), and runs benches/inl.sp and its measurement unchanged at the
same corner for the transistors' 1024 readings. The model's equations are in its header: the
ladder solved as its network; the buffer's static transfer beta vo = vin - vos - E(vo); its
dynamics the two-pole Miller loop with slew limits; the output switch's soft close.
- ladder_dc: 44 operating points of the ladder, its switch gates at VDDA or 0 and ideal references:
  each leg alone on VREFH and alone on VREFL, each R-2R bit the same, everything on VREFH, everything
  on VREFL. The units' ratios are a least-squares fit of KCL at vlad and n0-n5 (nodes that meet
  only resistors, so the switches' leakage is not in them); their scale is the VREFH current of each
  leg alone on VREFH less the current with every switch on VREFL; each switch's resistance is its
  drop over its unit pair's current. r_leg_mean_kohm, r_leg_spread_ohm, r_pair_spread_ohm (every
  pair of units, series and output units doubled), ron_h_ohm, ron_l_ohm (the means the model uses),
  ron_h_spread_ohm, ron_l_spread_ohm, ron_term_ohm. The model adds the bench's 10 ohm at each reference.
- buf_dc: bias, buffer and output switch at vin = 0.1 to 0.8 V (15 points, vo 0.2 to 1.6 V); at
  each point the divider ratio beta = v(fb)/v(vo), the loop gain T = -v(fb)/v(fbg) at 0.1 Hz with
  the bench's break source Vstb injecting, and the input difference vin - v(fb). The loop gain is
  fitted as a function of the output, 1/T(vo) = lg_g0 + lg_g1 vo + lg_gk/(vo - lg_vk) (least squares
  on the relative error, the knee lg_vk searched below the lowest vo: the driver nearing triode);
  E(vo) = beta times the integral of 1/T from vo_ref (the middle point, vo 0.9 V) to vo is the input
  error that the finite gain costs; the offset vos is the mean over the points of vin - v(fb) - E(vo),
  a constant. Its common-mode dependence is fitted as its own term (vin - v(fb) - E(vo) = vos' +
  k_cm (vin - 0.45 V)) and printed, not modelled: buf_cm_uv, its span over the 0.7 V input range;
  buf_vos_resid_uv, the largest distance of a point from the constant offset (what the model
  misses). loop_gain_db and loop_gain_max_db: the least and largest measured T; loop_gain_fit_pct:
  the fit's largest error in T; buf_gain = 1/beta; beta_spread_ppm; buf_vos_uv; buf_gain_err_uv,
  E over the range.
- buf_step: ladder, bias, buffer, switch and the 20 pF load woken in the sequencer's order, code 512
  to 520 at 8 us, v(VOUT) and v(vlad) written. tau_lad_ns: the area of vlad's normalised error (the
  ladder's Elmore delay, the model's one-pole lag); fn_mhz (wn/2 pi) and zeta: the least-squares fit
  over the first microsecond of the second-order response vo'' + 2 zeta wn vo' + wn^2 vo = wn^2
  vlad/beta, driven by the measured vlad, to VOUT (both normalised by their steps; a simplex on log wn
  and log zeta); step_fit_err_pct, the fit's largest error in percent of the step; tau_settle_us,
  VOUT's error area over the step (ladder and loop together).
- wake: the same blocks with the sequencer's counts (bias_en at 1 us, buf_en 0.8 us and out_en 1.8 us
  later), code 1023 to 13 us, 0 to 19 us, then the settle bench's full-scale steps with the buffer
  awake (1023 at 19 us, 0 at 25 us), out_en low at 31 us; v(VOUT), the bias current, v(vo) and the
  output switch's gates written. t_bias_us: bias_en to the bias current into the buffer staying
  within 5% of its value before buf_en; sr_close_v_us: the pin's steepest rise after out_en (the
  largest slope of a chord over a tenth of the rise, its start at 10-80%), while the switch's NMOS
  half carries it up as a follower of its ramping gate; t_close_ns: where the line of that chord
  leaves the pin's level at out_en; t_full_us: the last time either gate is more than 50 mV from
  its value at 13 us (the PMOS half closed); dv_full_mv: the pin's largest excursion within 50 ns of
  that time from its value 50 ns before (the PMOS gate's kick); sr_up_v_us and sr_dn_v_us: the
  steepest rise and fall (the same chords) of the full-scale steps, the output stage's slew rates;
  tau_pd_ns: the pin's area after out_en falls over its value then; ibias_ua. The transistors'
  figures of the same waveform, as the settle and wakeup benches define theirs: tr_wake_settle_us
  (out_en to VOUT within 1 LSB of V(1023)), tr_up_settle_us, tr_dn_settle_us (each code step to
  VOUT within 1 LSB of its final; each interpolated at the last crossing, and each within its band
  over its segment's last microsecond), tr_wake_overshoot_mv, tr_up_overshoot_mv,
  tr_dn_overshoot_mv (the largest excursion past the final), tr_lsb_mv.
- sr_int_v_us: the first stage's slew rate (the Miller integrator's limit, its tail current over
  the Miller capacitor). While the output stage is at its limit the integrator runs on at sr_int
  less that limit (it winds up), and the step overshoots. It is the value at which a copy of the
  model's equations in extract.py (merged_step) gives the full-scale up and down overshoots nearest
  the transistors' (least squares over the two; the lowest such value where several reach them: a
  buffer that does not overshoot slews at its first stage's rate, as the class-AB buffer does, so
  sr_int is then the slower measured slope); fit_overshoot_up_mv and fit_overshoot_dn_mv are that
  copy's.
- vov_close_v: the output switch's NMOS half's overdrive at the ramp's current (its saturation
  voltage as a square-law follower, I = (k/2) Vgt^2 = C sr_close at Vgt = vov_close). As the pin
  nears vo the half goes into triode and the pin's rate tapers, sr_close (2 Vgt - Vds) Vds /
  vov_close^2 with Vgt = lvl + vov_close - pin, Vds = vo - pin (lvl: the ramp's line); the buffer
  carries that current. It is the value at which these equations (extract.taper, driven by the
  run's own vo and the ramp's line) give the pin nearest the run's (least squares, 1 ns steps,
  from the pin at half its rise to 100 ns before t_full; a log grid from 1 mV to 2 V, then golden
  section); taper_fit_rms_mv is that fit's rms difference. No figures when the drop vo - pin at
  half the rise is under a tenth of the rise, or when the best value is at the grid's end.
- inl_err_lsb: the largest |INL_model(k) - INL_tr(k)| over all codes in the transistors' endpoint
  LSB, each INL with its own endpoint fit; err_code: the first code where it is largest. inl_mv,
  inl_code, lsb_mv, dnl_max_lsb, dnl_min_lsb: the model's; inl_tr_mv, inl_tr_code, lsb_tr_mv: the
  transistors' (checked against the inl bench's own inl_mv in the same run). inl_codes.csv in the
  run folder: code, vout_model_v, vout_tr_v.
- The model's wake-up and full-scale steps against the transistors': the model through the wake
  block's sequence (model_wake.txt in the run folder, VOUT every 10 ns), its figures as the
  transistors' (model_wake_settle_us, model_up_overshoot_mv, ...), and the largest differences:
  step_dt_settle_us, the larger |model - transistors| of the up-step's and down-step's settling
  time (row model_step_settle, at most 0.1 us, one 10 MHz clock); step_d_overshoot_mv, the same of
  their overshoots (row model_step_overshoot, at most 5 mV: 17.5 kHz at 1.6 V, an eighth of the
  150 kHz channel spacing); wake_dt_settle_us and wake_d_overshoot_mv, the wake-up's (rows
  model_wake_settle and model_wake_overshoot, the same limits). The rows are at tt, as model_inl.
- No figures: an ngspice run with a non-zero exit or an error line in its log, a data file missing,
  short or garbled, a configuration missing, an endpoint off (as in inl), a step, wake-up or
  pull-down that does not settle in its run, a gate of the output switch that never leaves its rail,
  a loop-gain fit that is not positive, the model refusing its parameter file or printing a message.

### fhss

Stretch row fhss_error. A command bench (benches/model/fhss.py): the same block runs and
the model over 1024 codes at the run's corner, then the one table (benches/model/tank.py): the tank
of the plan, L = 4.1 nH, C = Cfix + Cj0/sqrt(1 + V/0.7 V); each of the 64 channels 910.20 + 0.15 k
MHz goes to the code nearest its voltage on the ideal line 0.2 V + 1.4 V code/1023. The corner's
model transfer is aligned on its two endpoints (V(0) to 0.2 V, V(1023) to 1.6 V) and the reached
frequency is the tank's at the aligned voltage of the table's code.
- freq_err_khz: the largest |reached - target| over the channels; err_channel: where. quant_err_khz:
  the same table on the ideal line (its own rounding, 6.67 kHz at channel 11). model_inl_mv,
  model_inl_code, model_dnl_max_lsb, model_dnl_min_lsb, model_lsb_mv: the model's own transfer.
  fhss_channels.csv in the run folder: channel, f_target_mhz, code, f_reached_mhz, err_khz.
- No figures: as for model, and a transfer that does not rise from code 0 to 1023.

### Model figures at tt on the class-AB buffer

From `signoff sim model --corner tt --samples 0` on the tree of commit 664f884 (111 CPU-s),
transistors / model: up-step settle 0.662 / 0.626 us, down-step
0.668 / 0.626 us, overshoots 0 / 0; wake-up 1.255 / 1.302 us, its overshoot 6.12 / 4.01 mV;
step_dt_settle_us 0.042, wake_dt_settle_us 0.047, wake_d_overshoot_mv 2.11, inl_err_lsb 0.000125
(code 533). Parameters that differ from the class-A table below: fn 4.923 MHz, zeta 1.320; sr_up
4.92, sr_dn 5.11, sr_int 4.92 V/us; sr_close 1.715 V/us from 72.9 ns after out_en, vov_close 0.245 V
(fit within 3.0 mV rms), t_full 1.731 us, dv_full -1.23 mV; vos 45.9 uV. fhss on the same tree:
freq_err_khz 5.63 at tt, 5.74 at ss_cold (model_inl_mv 0.172 and 0.153). The corner table below is the class-A buffer's.

### Model figures at every corner

From `signoff sim model` at each corner, --samples 0, tree of commit e7b15d2, scratch runs (CI runs
the model bench at tt only, its figures are in the README's results table); each pair is
transistors / model, from the wake block run and the model through its sequence. The model's INL
agrees with the transistors' within 0.0010 LSB at every code and corner but one: at fs_cold code 176
reads 0.0023 LSB, where the transistors' staircase reading stands 3.3 uV off its neighbours (the
next largest difference there is 0.00049 LSB). The settling times agree within 0.066 us everywhere
but the wake-up at ss_cold (0.114 us; the PMOS half closes on the pin's overshoot there, and the
transistors' larger overshoot sets their time); the model's down-steps settle 0.04-0.06 us early at
every corner. The full-scale overshoots agree within 0.8 mV (the up-step's is what sr_int is fitted
to); the wake-up's within 1.9 mV at tt, fs_cold and 3.3 mV at ss_cold, but the model's is 7.9 and
8.8 mV larger at fs_hot and ff_hot, where the switch's ramp is fastest and the model's abrupt
handover from ramp to joined pin leaves more current in the output stage (design notes, Issue: the
buffer class-AB, noise, model, layout -- model). The dynamics rows are at tt.

| corner | inl_err_lsb (code) | inl_mv model / transistors | buf_vos_uv | buf_cm_uv | buf_vos_resid_uv | fn_mhz, zeta | sr_up / sr_dn / sr_int V/us | up-step settle tr / model us | down-step settle tr / model us | up overshoot tr / model mV | wake tr / model us | wake overshoot tr / model mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.00028 (533) | 0.17167 / 0.17186 | 90.83 | 1.79 | 1.01 | 6.749, 1.214 | 5.23 / 9.29 / 6.53 | 0.561 / 0.518 | 0.489 / 0.436 | 111.0 / 110.2 | 1.001 / 1.021 | 20.8 / 22.7 |
| ss_cold | 0.00020 (555) | 0.15268 / 0.15282 | 52.11 | 1.13 | 0.65 | 5.161, 1.292 | 2.84 / 3.96 / 3.23 | 0.851 / 0.793 | 0.761 / 0.715 | 54.7 / 54.3 | 1.146 / 1.032 | 25.0 / 21.7 |
| ff_hot | 0.00094 (491) | 0.18609 / 0.18669 | 242.98 | 3.81 | 2.32 | 8.329, 1.106 | 10.23 / 19.58 / 15.64 | 0.358 / 0.322 | 0.337 / 0.293 | 150.2 / 150.2 | 0.570 / 0.533 | 19.5 / 28.3 |
| fs_cold | 0.00231 (176) | 0.18152 / 0.18166 | 86.87 | 1.77 | 0.97 | 6.322, 1.159 | 3.88 / 6.34 / 4.82 | 0.682 / 0.632 | 0.535 / 0.487 | 137.6 / 137.3 | 1.245 / 1.253 | 20.4 / 21.8 |
| fs_hot | 0.00101 (512) | 0.17549 / 0.17444 | 126.92 | 2.69 | 1.64 | 6.747, 1.174 | 7.01 / 12.05 / 9.49 | 0.481 / 0.432 | 0.451 / 0.406 | 110.9 / 110.5 | 0.784 / 0.718 | 16.6 / 24.5 |

At tt, on the class-AB buffer (the model bench in the CI run of d06334f), the parameters are: unit
pair 192.07 kOhm (all 28 equal within 1 micro-ohm), ron_h 70.66 ohm, ron_l 53.93 ohm; beta 0.5,
offset 45.94 uV, loop gain 103.3 dB (vo 0.2 V) to 112.5 dB, fitted as 1/T = 1.491e-6 +
4.254e-7 vo + 4.128e-7/(vo - 0.1220 V); the common-mode term 0.23 uV over the input range (not
modelled); tau_lad 39.5 ns; the loop 4.907 MHz, zeta 1.315; slew 4.88 V/us up and 5.10 V/us down,
4.88 V/us at the first stage; the switch's ramp 1.715 V/us from 79.3 ns after out_en with the
follower's overdrive vov_close 0.245 V, fully on at 1.736 us with a -1.22 mV kick; t_bias 0.145
us, tau_pd 28.8 ns. The model's built-in defaults are the tt figures of the same circuit (model bench
on 664f884). The table's own rounding is 6.67 kHz (quant_err_khz, channel 11); with the model's
INL the largest error is 5.63-5.82 kHz at the five corners (fhss, CI run of d06334f).
`make model-doc` draws doc/model_inl.png and doc/model_dynamics.png from a fresh model run at tt
(its wake block run and the model through the same sequence); `make plots` runs it and draws the
residual frequency error per channel, doc/isavo_fhss.png, from fresh fhss runs.

![model and transistor INL at tt](model_inl.png)

![the model's wake-up and full-scale steps against the transistors' at tt](model_dynamics.png)

### Tests of the model benches

tests/run-model (also run by `make test` and `make check`) feeds
tests/cases/model_*.txt, written with known answers by tests/cases/make_model_cases.py, to each
extraction of benches/model/extract.py, to the table of benches/model/tank.py, and to the model in
Icarus. Known answers: a nodal solution of a known ladder network, with and without switch leakage;
a known buffer (offset, the loop gain's function, with and without a common-mode term); the closed
form of a lag and a second-order loop, overdamped and ringing (wn, zeta, tau_lad); wake rows built
from ramps, bumps and a kick (slew rates, the switch's ramp and start, the gates' rails, the kick
read or hidden, the transistors' settling and overshoot figures); the equations' copy against the
same closed form and its slew limits, and the first stage's slew found again from its own
overshoots; the model's waveform against the transistors' in both orders of the worst step; the
model with an ideal parameter set, the 10 ohm reference INL against an independent nodal solution,
a known offset and loop gain, and its slew rates in the wake sequence against the equations' copy.
The worst-of figures are tried in both orders (the largest INL difference, frequency error and
overshoot difference first and last); garbled input is refused (a short row, a missing
configuration, column or file, a swapped current, a negative loop gain, a step down, a run that
does not settle or ends early, a gate that never moves, a short or off-grid staircase, an unknown,
garbled or out-of-range model parameter). It ends with `model: N passed, N failed`.

## Commands

    make          # netlists from xschem, the Verilator object for d_cosim, then the system bench at tt
    make test     # the tests of every figure script: tests/run-meas, run-ctrl, run-model, run-doc
    make check    # CI's check: build, the tests, signoff run on every configuration in signoff/, print signoff/pending

    make layout       # the ladder's .mag and GDS under build/layout (Magic, the kit's generators)
    make layout-doc   # doc/isavo_ladder_layout.png and doc/ladder-placement.md from a fresh drawing
    make crossings    # outside CI: each block's shortest bench at the crossings, table in doc/crossings.md
    make ladder-wires # outside CI: the inl bench at tt with the ladder's wire resistance (layout/ladder_wires.py) beside the capacitance-only figure (3.3 CPU-minutes)

    make plots        # the datasheet's plots from fresh signoff sim runs in build/plots (9.4 min, two at a time), and make model-doc
    make model-doc    # doc/model_inl.png: the model's INL against the transistors' at tt, from a fresh model run
    make datasheet-tables RUN="CI run of <commit>"   # the datasheet's tables from build/signoff/isavo and isavo_ladder
    make test-doc     # the tests of doc/datasheet_tables.py and doc/plots.py (tests/run-doc)

`make bench-NAME` runs one bench at tt while designing (`signoff sim signoff/isavo.toml NAME --corner tt`).
`bash .ci/run` installs what the check needs (matplotlib into make's python3, from pip; apt packages
where missing), runs `make check` on a clean build, and prints its wall time and its CPU time (user
+ system of itself and all its children, in CPU-minutes) at its end.
