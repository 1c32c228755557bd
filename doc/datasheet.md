# ISAVO datasheet

10-bit voltage-output tuning DAC hard macro, SKY130, 0.2-1.6 V into a 20 pF varactor.

This is the macro's reference manual. Its tables of measured figures are generated from signoff
runs' values files by `python3 doc/datasheet_tables.py RUN_LABEL [FOLDER ...]` (`make
datasheet-tables RUN=...`), which rewrites each block between its `begin generated` and `end
generated` comments and names the run in the block; the plots (doc/isavo_*.png) are drawn by
`make plots` from fresh `signoff sim` runs, each footed with its commit and run folders. Every
figure says which netlists it comes from: extracted layouts with the other leaves as schematics,
schematics alone, or the real-number model (the labels are defined once, under Electrical
characteristics).

## General description

ISAVO turns a 10-bit code in the 1.8 V domain into a voltage of 0.2 to 1.6 V at VOUT, for the
varactor of a directly modulated LC oscillator in a frequency-hopping transmitter. Its main figure
is integral nonlinearity within 1.5 mV over all 1024 codes, endpoint fit and untrimmed, so that one
pre-distortion table computed from the varactor's C-V curve serves every die after a two-point
endpoint alignment (E. Lopelli, J. D. van der Tang, A. H. M. van Roermund, "A 1 mA Ultra-Low-Power
FHSS TX Front-End Utilizing Direct Modulation With Digital Pre-Distortion", IEEE Journal of
Solid-State Circuits, vol. 42, no. 10, 2007, section III-A).

The macro is isavo_ctrl (SystemVerilog on sky130_fd_sc_hd: EN and reset synchronisers, the code
register with a 4-to-15 thermometer decoder, the wake-up sequencer) and isavo_analog on 3.3 V
g5v0d10v5 devices:

- isavo_bias: a self-biased beta multiplier on a res_high_po resistor, with a start-up that draws
  nothing once started; two equal outputs, the current into the buffer in the table Supply and
  power-down.
- isavo_ls (24): skewed cross-coupled 1.8-to-3.3 V level shifters, 15 thermometer, 6 binary and 3
  enables; the 21 code shifters are reset by the bias enable, so every leg sits on VREFL in
  power-down and with VDDL at 0. A footer under each shifter's input pull-downs, opened by the
  supply monitor, keeps a reset from fighting inputs still driven during a slow VDDL fall.
- isavo_mon: the supply monitor on VDDA. VDDL present (lok) comes from a replica of one shifter's
  own fight, its input pull-down on VDDL against its latch's pull-up on VDDA, scaled down 200 times
  and handicapped, so it tracks the shifters over process, heat and VDDA: lok falls at VDDL
  0.96-1.26 V with VDDA at 3.0 V and 1.07-1.34 V at 3.6 V, 0.12-0.16 V above the least VDDL at which
  a shifter flips within 100 ns (0.80-1.16 V), and rises at 1.11-1.47 V, 0.11-0.15 V higher. With
  VDDL absent it resets the three enable shifters and, through the bias enable, the code shifters:
  the macro goes to power-down from any state. VDDA good reads VDDA alone: it falls at 1.88-2.80 V
  and rises at 1.98-2.91 V (hysteresis 0.10-0.12 V; the same within 0.02 V at VDDL 1.62 and
  1.98 V), at least 0.21 V over the lowest VDDA at which VOUT at code 1023 holds 1 LSB (1.62-2.01 V).
  Its line into the sequencer, pok ("VDDA good and VDDL present"), is held low 1.41-3.28 us after
  both are good and clears the sequencer as RST_N does. Figures: monitor and monitor_tran benches
  at the five corners, CI run of b328849 (the drawn buffer and level shifter extracted, a source in
  place of the ladder, the other leaves as schematics); the macro's power-down current with the
  monitor is 0.370 uA at ff_hot (row i_powerdown).

## Features

Each figure below is a row of the specification; the tables under Electrical characteristics give
the value at each corner and the run that made it.

- 10 bits, straight binary, sampled on CLK; all 21 switch lines from flops on one CLK edge.
- 0.2 to 1.5986 V nominal at VOUT from 0.1 and 0.8 V references (gain of two).
- INL within 1.5 mV (about 1.1 LSB), endpoint fit, untrimmed, at every corner on the extracted
  ladder (table Static characteristics), and in every sample of the mismatch run (table Mismatch).
- Full-scale step into 20 pF settled to 1 LSB within 2 us; wake-up from EN to 1 LSB within 5 us;
  READY raised a fixed count after EN, at least one clock after VOUT is within 1 LSB, for a wake-up
  with VDDA steady within 3.0-3.6 V (table Settling, wake-up and start-up; Application notes,
  Power-up order).
- Buffer phase margin of at least 55 deg with 5 to 50 pF, and with the output switch open (table
  Buffer loop).
- 300 uA or less from VDDA at mid-scale (tt, 25 C, 3.3 V); 1 uA or less in power-down at ff,
  125 C; VOUT held under 10 mV in power-down and with VDDL off; no reference current in power-down
  (table Supply and power-down).
- Safe through supply loss and in any power-up order: VDDL lost while awake puts the macro in
  power-down, and READY never rises before VDDA good (section Power-down).

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply (g5v0d10v5 devices) |
| VSS | supply | 0 V | one ground for both domains |
| VDDL | supply | 1.62 to 1.98 V | logic supply; 1.8 V at tt, 1.62 V at ss_cold, fs_cold and fs_hot, 1.98 V at ff_hot; its loss puts the macro in power-down |
| VREFH | input | 0.8 V | upper ladder reference; characterised through 10 ohm |
| VREFL | input | 0.1 V | lower ladder reference; characterised through 10 ohm; all legs sit on it in power-down |
| CLK | input | VDDL CMOS | 10 MHz; samples CODE and runs the sequencer |
| RST_N | input | VDDL CMOS | active low, asynchronous assert, released through two flops; low forces power-down |
| EN | input | VDDL CMOS | 1 active, 0 power-down; asynchronous, synchronised by two flops |
| CODE[9:0] | input | VDDL CMOS | straight binary, sampled on CLK while awake |
| READY | output | VDDL CMOS | high a fixed count after wake-up began (see Wake-up sequence and READY) |
| VOUT | output | 0 to 1.6 V | into the varactor (20 pF characterised, 5-50 pF stable); held under 10 mV in power-down |

## Operating conditions

The five corners at which every figure below is characterised (locked in the sign-off
configuration). Resistors and capacitors are at the kit's typical values unless named.

| corner | process (g5v0d10v5) | VDDA | VDDL | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.8 V | 25 C | typical |
| ss_cold | slow | 3.0 V | 1.62 V | -40 C | high |
| ff_hot | fast | 3.6 V | 1.98 V | 125 C | low |
| fs_cold | slow NMOS, fast PMOS | 3.6 V | 1.62 V | -40 C | typical |
| fs_hot | slow NMOS, fast PMOS | 3.0 V | 1.62 V | 125 C | typical |

References 0.8 V and 0.1 V, each through 10 ohm; load on VOUT a linear 20 pF with a reverse
n+/p-well junction of 2025 um2 for the varactor's leakage (the stability figures replace the
capacitor with 5, 20 and 50 pF); CLK 10 MHz. Eleven further crossings of process, resistors, supply
and temperature are run outside CI (`make crossings`, ISAVO crossings).

## Transfer function and LSB

    V(VOUT) = 2 x (VREFL + (VREFH - VREFL) x CODE / 1024)

nominally 0.2 V at code 0 and 1.5986 V at code 1023. The LSB is the endpoint LSB of the same run,
LSB = (V(1023) - V(0)) / 1023, about 1.367 mV. With V(k) the settled output at code k:

- INL(k) = V(k) - V(0) - k LSB, and INL = max over k of |INL(k)| (endpoint fit);
- DNL(k) = (V(k) - V(k-1)) / LSB - 1, k = 1 to 1023;
- "within 1 LSB of final": |VOUT - V_final| <= LSB, where the final value is read at the end of a
  segment held at least 10 us.

The ladder alone gives half of VOUT at vlad (0.1 to 0.7993 V); the buffer's gain of two is set by
matched units, so its gain error cancels in the endpoint fit.

## Electrical characteristics

Conditions: the operating conditions above; no mismatch except in the table Mismatch. Netlist:
"extracted ladder" is the drawn ladder, buffer and level shifter extracted (capacitance only), the
other leaves as schematics (for a figure of the ladder alone, its extraction alone); "extracted
buffer" and "extracted level shifter" are that one drawn leaf extracted the same way, in a bench
that holds no ladder; "schematics" is the schematics alone. The limit and state columns give each
row that judges the figure, with its corners: the specification's rows, the project's own rows,
and, marked "stretch", goals for figures that are characterised and reported only. A line without
a row is printed by the same bench for the record. The definitions of each figure are in ISAVO
measurements, section Measurements.

### Static characteristics

![Transfer, INL and DNL against code at the five corners](isavo_inl.png)

Plot: make plots, `signoff sim` inl at each corner without mismatch (build/plots/inl_CORNER), on
4644afc: the ladder and buffer extracted, the level shifter (not yet drawn) and the other leaves as
schematics; commit in the plot's foot.

<!-- begin generated: static -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| INL at VOUT, endpoint fit, 1024 codes | mV | 0.1718 | 0.1528 | 0.1838 | 0.1816 | 0.1756 | <= 1.5 mV | inl: met | extracted ladder |
| code of the largest INL |  | 171 | 171 | 171 | 171 | 789 | - | - | extracted ladder |
| DNL, greatest | LSB | 0.03605 | 0.03275 | 0.03956 | 0.03696 | 0.03415 | <= 0.5 LSB (stretch) | dnl_max: met (goal, printed only) | extracted ladder |
| DNL, least | LSB | -0.04454 | -0.04014 | -0.05148 | -0.04202 | -0.05197 | >= -0.5 LSB (stretch) | dnl_min: met (goal, printed only) | extracted ladder |
| endpoint LSB | mV | 1.367 | 1.367 | 1.367 | 1.367 | 1.367 | - | - | extracted ladder |
| INL at vlad, ladder alone | mV | 0.08603 | 0.07643 | 0.09516 | 0.09086 | 0.08741 | <= 0.75 mV | ladder_inl: met | extracted ladder |
| buffer alone, vo against its endpoint line, vin 0.1-0.8 V | mV | 0.0002068 | 0.0002152 | 0.001041 | 0.0001036 | 0.0006639 | <= 0.12 mV | buf_inl: met | extracted buffer |
| mid-scale shift, VDDA 3.0 to 3.6 V | mV | -0.0238 | -0.0227 | -0.02 | -0.0164 | 0.0027 | >= -1.367 mV, <= 1.367 mV (stretch) | midscale_shift: met (goal, printed only) | extracted ladder |
<!-- end generated: static -->

### Mismatch

Fixed-seed mismatch runs on transistors, every resistor unit and device drawing its own sample.

<!-- begin generated: mismatch -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.

| row | figure | samples | mean | sigma | least | largest (where) | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| inl_mismatch | inl.inl_mv | 30 | 0.2592 | 0.0619 | 0.1329 | 0.3857 (tt sample 20) | <= 1.5 mV, each of 30 samples at tt | met | extracted ladder |
| vddl_off_mismatch | vddl_off.iref_ua | 60 | 6.721e-05 | 8.75e-10 | 6.721e-05 | 6.721e-05 (ss_cold sample 4) | <= 1 uA, each of 30 samples at fs_cold, ss_cold | met | extracted ladder |
| ready_margin_mismatch | wakeup.ready_margin_us | 10 | 1.006 | 0.0497 | 0.9163 | 1.082 (ss_cold sample 10) | >= 0.1 us, each of 10 samples at ss_cold | met | extracted ladder |
| gates_before_ready_mismatch | wakeup.gate_margin_us | 10 | 1.029 | 0.112 | 0.8672 | 1.164 (ss_cold sample 10) | >= 0.2 us, each of 10 samples at ss_cold | met | extracted ladder |
<!-- end generated: mismatch -->

### Settling, wake-up and start-up

![Full-scale step up and down into 20 pF at the five corners](isavo_step.png)

Plot: make plots, `signoff sim` settle at each corner (build/plots/settle_CORNER), on 4644afc:
the ladder and buffer extracted, the level shifter and the other leaves as schematics. The code
lines switch 1 ns after the CLK edge at 0.

<!-- begin generated: dynamic -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| full-scale step to 1 LSB, worse direction | us | 0.6733 | 1.094 | 0.4432 | 0.7577 | 0.6015 | <= 2 us | settling: met | extracted ladder |
| full-scale step up, overshoot | mV | 0.0003539 | 0.0001568 | -0.0001721 | 0.0001381 | 0.0001878 | <= 10 mV | overshoot_up: met | extracted ladder |
| full-scale step down, undershoot | mV | 1.877e-05 | 4.671e-06 | 3.528e-05 | -4.555e-06 | 4.627e-05 | <= 10 mV | overshoot_dn: met | extracted ladder |
| wake-up, EN to 1 LSB of final (code 1023) | us | 3.354 | 3.679 | 2.959 | 3.519 | 3.305 | <= 5 us | wakeup: met | extracted ladder |
| READY after EN | us | 4.701 | 4.701 | 4.701 | 4.701 | 4.701 | - | - | extracted ladder |
| READY after VOUT within 1 LSB | us | 1.347 | 1.022 | 1.741 | 1.182 | 1.396 | >= 0.1 us | ready_margin: met | extracted ladder |
| wake-up overshoot | mV | 6.234 | 5.554 | 6.442 | 4.959 | 4.651 | <= 10 mV | wakeup_overshoot: met | extracted ladder |
| output switch's gates at their rails, before READY | us | 0.8659 | 1.068 | 1.113 | 0.4567 | 1.469 | >= 0.2 us | gates_before_ready: met | extracted ladder |
| code step at READY's rise to 1 LSB, worse direction | us | 0.7685 | 1.198 | 0.5392 | 0.8584 | 0.7015 | <= 2 us | step_at_ready: met | extracted ladder |
| bias start-up (worst of en step, 1 us and 1 ms ramps) | us | 0.1378 | 0.1295 | 0.2677 | 0.04941 | 0.188 | <= 2 us | bias_startup: met | extracted buffer |
| level shifter alone, in to out rising, VDDA 3.0 V, VDDL 1.62 V | ns | 32.11 | 29.67 | 35.7 | 24.57 | 36.5 | <= 50 ns (vdd 3.0, 3.6, vdd_lv 1.62) | ls_delay_rise: met | extracted level shifter |
| level shifter alone, in to out rising, VDDA 3.6 V, VDDL 1.62 V | ns | 25.85 | 23.28 | 29.56 | 19.8 | 30.59 | <= 50 ns (vdd 3.0, 3.6, vdd_lv 1.62) | ls_delay_rise: met | extracted level shifter |
| level shifter alone, in to out falling, VDDA 3.6 V, VDDL 1.62 V | ns | 0.9133 | 1.031 | 0.8507 | 1.03 | 1.098 | - | - | extracted level shifter |
<!-- end generated: dynamic -->

### Buffer loop

Loop gain T by double injection at the divider tap (voltage and current), at codes 0, 512 and
1023; each margin is the least of the three codes.

![Loop gain and phase at tt with 5, 20 and 50 pF](isavo_loop.png)

Plot: make plots, `signoff sim` stability at tt (build/plots/stability_tt), on 4644afc: the ladder
and buffer extracted, the level shifter and the other leaves as schematics.

<!-- begin generated: loop -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| phase margin, 5 pF (least of codes 0, 512, 1023) | deg | 85.22 | 85.55 | 84.63 | 84.86 | 85.29 | >= 55 deg (cload 5p, 20p, 50p) | phase_margin: met | extracted ladder |
| phase margin, 20 pF | deg | 80.73 | 81.26 | 79.71 | 80.55 | 80.89 | >= 55 deg (cload 5p, 20p, 50p) | phase_margin: met | extracted ladder |
| phase margin, 50 pF | deg | 71.99 | 73.25 | 70.85 | 71.96 | 72.59 | >= 55 deg (cload 5p, 20p, 50p) | phase_margin: met | extracted ladder |
| phase margin, 1 pF | deg | 86.36 | 86.71 | 85.66 | 86.02 | 86.33 | >= 55 deg (cload 1p, 100p) (stretch) | pm_wide: met (goal, printed only) | extracted ladder |
| phase margin, 100 pF | deg | 61.21 | 62.6 | 60.56 | 61.14 | 62.66 | >= 55 deg (cload 1p, 100p) (stretch) | pm_wide: met (goal, printed only) | extracted ladder |
| phase margin, output switch open | deg | 87.4 | 87.83 | 86.53 | 87.19 | 87.47 | >= 55 deg | pm_open: met | extracted ladder |
| unity-gain frequency, 5 pF (least) | MHz | 1.673 | 1.258 | 2.11 | 1.666 | 1.69 | - | - | extracted ladder |
| unity-gain frequency, 20 pF | MHz | 1.667 | 1.253 | 2.103 | 1.659 | 1.684 | - | - | extracted ladder |
| unity-gain frequency, 50 pF | MHz | 1.625 | 1.223 | 2.056 | 1.616 | 1.644 | - | - | extracted ladder |
| gain margin, 50 pF (least) | dB | 25.86 | 24.63 | 25.88 | 24.25 | 29.54 | - | - | extracted ladder |
| loop gain at 0.1 Hz, 20 pF (least of the three codes) | dB | 103.3 | 109.6 | 78.39 | 109.1 | 89.48 | - | - | extracted ladder |
| output noise at 450 kHz, code 0 | nV/rtHz | 96.65 | 90.55 | 105.5 | 85.18 | 110.7 | - | - | extracted ladder |
| output noise, 1 kHz-1 MHz, code 0 | uV rms | 100.6 | 93.14 | 111.5 | 88.65 | 115.2 | - | - | extracted ladder |
| DAC phase noise at 450 kHz (L_dac, worst of codes 0, 512, 1023) | dBc/Hz | -113.6 | -114.1 | -112.8 | -114.7 | -112.4 | <= -110 dBc/Hz | noise_ldac: met | extracted ladder |
<!-- end generated: loop -->

### Supply and power-down

Currents are means over windows of one transient, never an operating point: enabled at code 512
over 15-20 us; power-down over 30.1-40.1 us, 10 us after EN fell from activity.

<!-- begin generated: supply -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| VDDA current, enabled, code 512 | uA | 170.6 | 96.44 | 344.5 | 132.3 | 244.9 | <= 300 uA at tt; <= 300 uA (stretch) | i_active: met; i_active_corners: missed at ff_hot (goal, printed only) | extracted ladder |
| bias current into the buffer (ib1), en step | uA | 5.383 | 3.143 | 9.981 | 3.966 | 7.322 | - | - | extracted buffer |
| VDDA current, power-down after activity | uA | 0.2661 | 0.2165 | 0.37 | 0.441 | 0.1916 | <= 1 uA at ff_hot | i_powerdown: met | extracted ladder |
| VOUT in power-down, largest | mV | 5.382e-06 | 5.036e-06 | 1.886e-05 | 5.413e-06 | 2.361e-05 | <= 10 mV | vout_pd: met | extracted ladder |
| VREFH current, VDDA up with VDDL at 0 | uA | 8.132e-05 | 6.721e-05 | 0.01573 | 6.721e-05 | 0.004478 | <= 1 uA | vddl_off_iref: met | extracted ladder |
| whole-macro checks missed (system bench) |  | 0 | 0 | 0 | 0 | 0 | <= 0; <= 0 at tt | system: met; system_tt: met | extracted ladder |
| VOUT 10 us after VDDL falls through 0.8 V, worse of 1 us and 100 us falls | mV | 3.802e-06 | 3.128e-06 | 1.814e-05 | 3.349e-06 | 2.169e-05 | <= 10 mV | vddl_loss_vout: met | extracted ladder |
| VDDA current then (mean of the 0.5 us before) | uA | 0.115 | 0.08919 | 0.1842 | 0.1866 | 0.08907 | <= 1 uA | vddl_loss_ivdda: met | extracted ladder |
| VDDA current, peak during the fall (about 1 ns wide) | uA | 919.4 | 766.6 | 1051 | 1364 | 726.2 | <= 1000 uA (stretch) | vddl_loss_ipeak: missed at ff_hot, fs_cold (goal, printed only) | extracted ladder |
| READY rises before VDDA is in range |  | 0 | 0 | 0 | 0 | 0 | <= 0 | order_ready_early: met | extracted ladder |
| enables out of order after VDDA arrives or VDDL returns |  | 0 | 0 | 0 | 0 | 0 | <= 0 | order_misses: met | extracted ladder |
| VOUT at READY from its final, after VDDA arrives or VDDL returns | LSB | 0 | 0.001463 | 0 | 0.06875 | 0 | <= 1 LSB | order_ready_lsb: met | extracted ladder |
| pok held low after VDDL returns (from 1.6 V) | us | 1.86 | 2.697 | 1.665 | 2.475 | 2.625 | >= 0.2 us | pok_hold: met | extracted ladder |
<!-- end generated: supply -->

## Wake-up sequence and READY

isavo_ctrl counts CLK edges from the synchronised EN and releases the analog blocks in order:
the bias, then the buffer (the output switch still open), then the output switch, then READY. The
counts are parameters of the RTL: C_BUF = 8, C_OUT = 18, C_READY = 44. With EN rising 2 ns after a
CLK edge (the longest synchroniser wait) at 10 MHz:

| event | CLK edge after EN | time after EN |
|---|---|---|
| EN through the two synchroniser flops | 2 | 0.2 us |
| bias_en (bias and code lines released) | 3 | 0.3 us |
| buf_en (buffer biased, switch open) | 3 + C_BUF = 11 | 1.1 us |
| out_en (output switch closes, slowly) | 3 + C_OUT = 21 | 2.1 us |
| READY | 3 + C_READY = 47 | 4.7 us |

    EN      ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    bias_en ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    buf_en  _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    out_en  ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    VOUT    0 V ____________________/‾‾‾ (1 LSB of final) ‾‾‾‾‾‾
    READY   __________________________________________/‾‾‾‾‾‾
            0      0.3      1.1      2.1              4.7 us after EN (not to scale)

VOUT's rise starts after out_en and reaches 1 LSB of final at the time given for each corner in the
table Settling, wake-up and start-up. EN arriving up to 100 ns earlier in the clock period shortens
each time by as much. READY is a count, not a comparator: it is set from the worst corner so that,
with VDDA steady, it never rises before VOUT is within 1 LSB of final (design review DR7); the table
Settling, wake-up and start-up gives the margin at each corner, and the system bench counts a miss
if VOUT is not within 1 LSB at READY's edge. CODE may change during wake-up: the code lines follow
it with the switch open, and READY's time does not move. EN falling during wake-up returns
everything to power-down on one edge once the synchroniser has passed it.

![Wake-up from EN at code 1023: VOUT at the five corners, the sequencer's lines at tt](isavo_wakeup.png)

Plot: make plots, `signoff sim` wakeup at each corner (build/plots/wakeup_CORNER): the sequencer
through d_cosim on its Verilator build, on 4644afc: the ladder and buffer extracted, the level
shifter, the supply monitor as it was then and the other leaves as schematics.

## Power-down

EN low (after its two synchroniser flops) opens the output switch, drops READY and sets every
code line to 0 on one CLK edge, so every ladder leg sits on VREFL and the references carry no
current; the buffer and the bias follow one edge later (break before make). RST_N low forces the
same state at once. The output pull-down holds VOUT under 10 mV with the varactor's leakage at
125 C. With VDDA up and VDDL at 0 (logic unpowered), the three enable shifters resolve off and the
21 code shifters are held by the bias enable's reset, so the pin stays low, nothing is biased and
the references carry no current (rows vddl_off_iref and vddl_off_mismatch). Power-down current and
VOUT in power-down are in the table Supply and power-down.

VDDL lost while the macro is awake, from any state and at any rate of fall, puts it in the same
power-down state: the supply monitor resets the shifters (every leg on VREFL; bias, buffer and
output switch off; the pin pulled low) and cuts the shifters' input pull-downs, so no reset fights
a logic output still near VDDL. Within 10 us of VDDL falling through 0.8 V, VOUT is under 10 mV and
the VDDA current under 1 uA (rows vddl_loss_vout, vddl_loss_ivdda; the peak current during the
fall, about 1 ns wide, is printed as vddl_loss_ipeak). When VDDL returns, the monitor holds the
sequencer cleared for 1.41-3.28 us after VDDL present and VDDA good are both back (rows pok_hold,
mon_pok_hold, mon_pok_hold_max), so the macro stays in power-down until the sequencer's full
wake-up, which then runs in its order with EN still high.

A dip of VDDL is either seen or not, never half-seen: a dip that moves lok restarts pok_l's whole
hold, and one that does not leaves pok_l with VDDL (row mon_dip_runts, dips of 50 ns to 10 us to 0 V
and to the shifters' least VDDL less 0.05 V at every corner). A sag under lok's threshold drops lok
within 0.43-1.33 us (row mon_trip_delay). The shortest dip to 0 V that cleared the sequencer was
1 us at tt and ss_cold, 0.5 us at fs_cold, 0.1 us at fs_hot and 50 ns at ff_hot (monitor_tran
bench, CI run of b328849): the monitor reads VDDL through nA currents, so shorter dips can pass
unseen while the logic on VDDL loses its state. After any dip of VDDL below 1.62 V shorter than
1 us, the host asserts RST_N.

## Application notes

- **References.** Drive VREFH and VREFL from low-impedance sources; the INL figures hold with 10 ohm
  in each. The ladder's code-dependent reference current through that resistance is the largest
  share of the systematic INL budget: at VOUT about 17.4 V-ohm divided by the unit resistance with
  10 ohm in each reference (design review DR1), and in proportion to the reference impedance.
  Decoupling at the reference pins is the user's choice; no bench includes it.
- **Power sequencing.** The supplies may come and go in any order. Turning the macro off with EN
  before VDDL goes down is the gentle way: the sequencer then opens the output switch one edge
  before the buffer and the bias turn off. RST_N low and VDDL falling while awake both drop the
  three enables together, without that order, and both are characterised (system bench, phase H;
  vddl_loss bench, falls of 1 us and 100 us at code 1023). With VDDL already at 0, VDDA may ramp in
  1 us or 1 ms with the pin held low (vddl_off bench). With VDDL up and EN already high before VDDA
  arrives, nothing wakes and READY stays low until VDDA good rises (1.98-2.91 V over the corners,
  monitor bench, CI run of b328849), which can be well under the 3.0 V of the operating range; the
  wake-up then runs in its order (supply_order bench: VDDA 10 us after VDDL, and VDDL returning with
  EN high). With both rails ramping over 1 ms, together or either one 0.25 ms ahead, pok rises only
  with VDDL at least 0.13 V over the shifters' least VDDL plus 0.05 V and VDDA at least 0.13 V over
  the headroom plus 0.1 V (row mon_joint), so READY never comes while VDDA is under the headroom
  plus 0.1 V. CLK must run for the wake-up after either supply returns: the sequencer starts from
  its reset. After a dip of VDDL shorter than 1 us, assert RST_N (Power-down, above).
- **Power-up order.** Any order: VDDA first (the pin stays low, the references carry no current),
  or VDDL first with EN low or high (READY waits for VDDA good). READY marks VOUT within 1 LSB only
  for a wake-up with VDDA already steady within 3.0-3.6 V. With EN high while VDDA ramps up, READY
  can rise while VDDA is still ramping, and VOUT is then more than 1 LSB from its final value: this
  fails at ff_hot for VDDA ramps from 0 of 20, 40 and 80 us (READY with VDDA at 3.27, 2.49 and
  2.52 V and VOUT 3.87, 2.63 and 1.30 LSB from final; tt held on the 40 us ramp; whole-macro runs
  on the circuits of 7c2f45c outside the benches, design review DS1). Raise EN only after VDDA has
  settled within 3.0-3.6 V.
- **Overshoot.** The class-AB output stage sources and sinks many times its rest current, so a
  full-scale code step settles without overshooting by more than 10 mV either way, and the wake-up
  overshoots by at most 10 mV as the output switch closes (table Settling, wake-up and start-up,
  and the plots): at 1.6 V the bench tank moves 3.5 kHz/mV, so 10 mV is 35 kHz, under a quarter of
  a 150 kHz channel. Allow the settling time before transmitting after a hop.
- **Load.** Settling and wake-up are characterised with 20 pF only; the loop with 5, 20 and 50 pF
  and with the switch open (table Buffer loop).
- **Codes.** CODE is sampled on every CLK edge while awake; hold it steady across the edge. READY
  does not fall on a code change.

## Layout and area

The ladder and its 44 switches are drawn in Magic Tcl with the kit's device generators (make
layout): one row of 52 unit slots, the 15 MSB legs in common centroid in the middle, the R-2R units
beside them, a dummy unit tied to VSS at each end, the switches in one row above, VREFH and VREFL
on metal4 buses (ladder placement map: isavo_ladder placement). The drawn cell's bounding box is
201.24 x 280.61 um (the GDS of make layout, read with KLayout), the area that the ladder's sign-off
records in the table below. Each reference bus has a pin at both ends, fed together by the level
above; with the buses' and tracks' resistance measured on the GDS and added to the extraction the
INL at tt is 0.1795 mV against 0.1719 mV capacitance-only (make ladder-wires on 4c51d9b, outside CI;
fed from one end it was 0.1971 mV).

The buffer is drawn the same way (layout/isavo_buf.tcl): six rows of devices, each in its own guard
ring, the divider's four units in one array A B B A with dummies, the input pair in common
centroid, the mirror and cascode pairs interdigitated, the sinks mirrored about their row's centre,
the two Miller capacitors side by side; its area is in the table below. The bias, the output
switch, the supply monitor and the logic are not drawn yet; their figures here come from schematics.

The level shifter is drawn too (layout/isavo_ls.tcl; every bench of the macro's sign-off simulates
its extraction in all 24 places): a tile for a row of 24, 8.215 x 26.25 um, 215.64 um2
(isavo_ls.area_um2, signoff run signoff/isavo_ls.toml: SIGNOFF PASS, DRC and LVS clean), so the row
of 24 is 197.2 um wide, under the ladder's 201.24 um. VDDL, VSS and VDDA on metal1 rails and rst and
ok on metal3 tracks cross the whole width, and both wells span it, so copies placed side by side
join them; in enters at the bottom edge, out and outb leave at the top edge. The latch's PMOS pair
and NMOS pair and the input pair stand mirrored about the cell's axis, the footer between the input
pair's halves, the 1.8 V inverter in its own well.

![isavo_ladder layout](isavo_ladder_layout.png)

![isavo_buf layout](isavo_buf_layout.png)

![isavo_ls layout](isavo_ls_layout.png)

Plot: make layout-doc (also run by make plots), from a fresh drawing by make layout.

<!-- begin generated: layout -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.

| figure | value |
|---|---|
| isavo_ladder.area_um2 | 56,469 um2 |
| isavo_ladder.wiring_fF (capacitance extracted) | 1253 fF |
| DRC | pass: no violation |
| LVS | pass: 94 devices and 46 ports match |
| verdict of the ladder's configuration | PASS |

| figure | value |
|---|---|
| isavo_buf.area_um2 | 34,529 um2 |
| isavo_buf.wiring_fF (capacitance extracted) | 1501 fF |
| DRC | pass: no violation |
| LVS | pass: 44 devices and 9 ports match |
| verdict of the buffer's configuration | PASS |

| figure | value |
|---|---|
| isavo_ls.area_um2 | 216 um2 |
| isavo_ls.wiring_fF (capacitance extracted) | 31.98 fF |
| DRC | pass: no violation |
| LVS | pass: 10 devices and 8 ports match |
| verdict of the level shifter's configuration | PASS |
<!-- end generated: layout -->

## The real-number model

The real-number SystemVerilog model (model/isavo_model.sv, milestone three) has the macro's ports.
It solves the actual ladder network from per-unit resistances and the switch resistances on the
VREFH and VREFL sides; its buffer is a gain of 1/beta with a constant input offset and a loop gain
that is a fitted function of the output, a two-pole Miller loop (natural frequency and damping) with
the output stage's rising and falling slew rates and the first stage's slew rate; the output switch
closes as the circuit's does (the pin follows the switch's ramping gate, then joins the buffer,
and the PMOS half's closing kicks it). Each parameter is taken from block runs at the same corner.
Its INL is compared with the extracted transistors at every code at tt (row model_inl, within 0.3
LSB), and its full-scale steps and wake-up with the transistors' (rows model_step_settle and
model_wake_settle, within 0.1 us; model_step_overshoot and model_wake_overshoot, within 5 mV). The FHSS stretch row uses it: one
table maps the 64 channels (910.20 + 0.15 k MHz) to codes through the typical varactor curve
(L = 4.1 nH, C = 7.0501 pF + 0.46170 pF / sqrt(1 + V / 0.7 V)); each corner's model INL, after the
two-point endpoint alignment, gives the frequency reached; the row is the largest error over the
channels (limit 25 kHz).

How its parameters are taken (model bench, ISAVO measurements, section model): the ladder's 28 unit
pairs and the two switch on-resistances from 44 DC configurations of the extracted ladder, the
units' ratios by least squares on KCL at the nodes that meet only resistors (so that the off
switches' leakage at ff_hot is not read as resistance); the buffer's divider, input offset and loop
gain function from 15 points of its range of a DC and ac run of the schematic buffer with its bias;
the ladder's lag and the loop's natural frequency and damping from an 8 LSB step into 20 pF; the
slew rates, the switch's closing and the bias start-up from a run with bias, buffer and switch
enabled at the sequencer's counts and then the full-scale steps. Figures in the block below: model.* from the model bench at tt,
fhss.* from the fhss bench at each corner.

The model also has the supply monitor's behaviour: VDDL present falls under 1.14 V and rises over
1.28 V, VDDA good falls under 2.40 V and rises over 2.52 V (the monitor bench at tt, commit
3b5c4e5); while either is out every shifter is reset (every leg on VREFL, bias, buffer and switch
off, the pin pulled low), and its output pok_l rises 1.84 us after both are back (the mean of the
monitor_tran bench's two hold cases at tt). ctrl_bench runs the sequencer on it through a VDDL
loss while awake and a late VDDA.

![the model's INL against the extracted transistors' at tt](model_inl.png)

Plot: make model-doc (run by make plots), from a fresh model run at tt: the model's INL and the
transistors' (extracted ladder) over all codes, and their difference in LSB.

![the model's wake-up and full-scale steps against the transistors' at tt](model_dynamics.png)

Plot: make model-doc, from the same run: VOUT of the wake block run (ladder, bias, buffer and
switch at the sequencer's counts, then the settle bench's full-scale steps) and of the model through
the same sequence.

![FHSS residual frequency error against channel at each corner (model)](isavo_fhss.png)

Plot: make plots, `signoff sim` fhss (build/plots/fhss), from the bench's per-channel table
(channel, target, code, frequency reached, error); the model, no transistors. The table's own
rounding to codes gives 6.67 kHz at worst (fhss.quant_err_khz, the ideal transfer); with each
corner's INL the worst channel reads 5.62 to 5.81 kHz (fhss.freq_err_khz, block below).

<!-- begin generated: model -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.


| model | tt |
|---|---|
| model.beta_spread_ppm | 6.661e-10 |
| model.buf_cm_uv | 0.2285 |
| model.buf_gain | 2 |
| model.buf_gain_err_uv | 1.919 |
| model.buf_vos_resid_uv | 0.1638 |
| model.buf_vos_uv | 45.94 |
| model.dnl_max_lsb | 0.03605 |
| model.dnl_min_lsb | -0.04454 |
| model.dv_full_mv | -1.218 |
| model.err_code | 533 |
| model.fit_overshoot_dn_mv | 0 |
| model.fit_overshoot_up_mv | 0 |
| model.fn_mhz | 4.907 |
| model.ibias_ua | 5.434 |
| model.inl_code | 171 |
| model.inl_err_lsb | 0.0001249 |
| model.inl_mv | 0.1717 |
| model.inl_tr_code | 171 |
| model.inl_tr_mv | 0.1718 |
| model.kick_read | 1 |
| model.loop_gain_db | 103.3 |
| model.loop_gain_fit_pct | 0.3857 |
| model.loop_gain_max_db | 112.5 |
| model.lsb_mv | 1.367 |
| model.lsb_tr_mv | 1.367 |
| model.model_dn_overshoot_mv | 0 |
| model.model_dn_settle_us | 0.6265 |
| model.model_up_overshoot_mv | 0 |
| model.model_up_settle_us | 0.6265 |
| model.model_wake_overshoot_mv | 4.04 |
| model.model_wake_settle_us | 1.309 |
| model.r_leg_mean_kohm | 192.1 |
| model.r_leg_spread_ohm | 1.193e-09 |
| model.r_pair_spread_ohm | 6.63e-07 |
| model.ron_h_ohm | 70.66 |
| model.ron_h_spread_ohm | 0.0005206 |
| model.ron_l_ohm | 53.93 |
| model.ron_l_spread_ohm | 0.00295 |
| model.ron_term_ohm | 53.93 |
| model.sr_close_v_us | 1.715 |
| model.sr_dn_v_us | 5.099 |
| model.sr_int_v_us | 4.881 |
| model.sr_up_v_us | 4.881 |
| model.step_d_overshoot_mv | 8.044e-09 |
| model.step_dt_settle_us | 0.03661 |
| model.step_fit_err_pct | 1.053 |
| model.t_bias_us | 0.1446 |
| model.t_close_ns | 79.27 |
| model.t_full_us | 1.736 |
| model.taper_fit_rms_mv | 3.039 |
| model.tau_lad_ns | 39.49 |
| model.tau_pd_ns | 28.84 |
| model.tau_settle_us | 0.1254 |
| model.tr_dn_overshoot_mv | 8.044e-09 |
| model.tr_dn_settle_us | 0.6631 |
| model.tr_lsb_mv | 1.367 |
| model.tr_up_overshoot_mv | 3.153e-09 |
| model.tr_up_settle_us | 0.6599 |
| model.tr_wake_overshoot_mv | 6.122 |
| model.tr_wake_settle_us | 1.262 |
| model.vov_close_v | 0.2447 |
| model.wake_d_overshoot_mv | 2.082 |
| model.wake_dt_settle_us | 0.04711 |
| model.zeta | 1.315 |


| fhss | ff_hot | fs_cold | fs_hot | ss_cold | tt |
|---|---|---|---|---|---|
| fhss.err_channel | 15 | 15 | 11 | 11 | 11 |
| fhss.freq_err_khz | 5.7 | 5.696 | 5.821 | 5.743 | 5.625 |
| fhss.model_dnl_max_lsb | 0.03956 | 0.03696 | 0.03417 | 0.03275 | 0.03605 |
| fhss.model_dnl_min_lsb | -0.05154 | -0.04202 | -0.05243 | -0.04014 | -0.04454 |
| fhss.model_inl_code | 171 | 171 | 789 | 171 | 171 |
| fhss.model_inl_mv | 0.1847 | 0.1815 | 0.1754 | 0.1527 | 0.1717 |
| fhss.model_lsb_mv | 1.367 | 1.367 | 1.367 | 1.367 | 1.367 |
| fhss.quant_err_khz | 6.675 | 6.675 | 6.675 | 6.675 | 6.675 |

<!-- end generated: model -->

## The logic

isavo_ctrl (rtl/isavo_ctrl.sv) runs in every transistor bench through d_cosim on a Verilator build.
Its self-checking bench, its Icarus reset test and the kit's stock OpenROAD flow print the figures
below (flow area, cell count, routing violations, setup and hold slack at the slow and fast corners
with a 5% derate).

<!-- begin generated: logic -->
Generated by `python3 doc/datasheet_tables.py` from CI run of b328849; do not edit.


| ctrl_bench | tt |
|---|---|
| ctrl_bench.failures | 0 |
| ctrl_bench.ready_rises | 7 |


| ctrl_reset | tt |
|---|---|
| ctrl_reset.samples | 194 |
| ctrl_reset.unknown_outputs | 0 |


| ctrl_flow | tt |
|---|---|
| ctrl_flow.design_area_um2 | 1938 |
| ctrl_flow.hold_slack_fast_ns | 0.1073 |
| ctrl_flow.hold_slack_slow_ns | 0.7956 |
| ctrl_flow.route_antenna_violations | 0 |
| ctrl_flow.route_drc_violations | 0 |
| ctrl_flow.route_violations | 0 |
| ctrl_flow.setup_slack_fast_ns | 78.31 |
| ctrl_flow.setup_slack_slow_ns | 75.25 |
| ctrl_flow.std_cells | 163 |

<!-- end generated: logic -->

## Characterisation status

Every table above comes from one run: the CI run of commit b328849 (`bash .ci/run` on a clean clone
with an empty HOME, SIGNOFF PASS for the four configurations isavo, isavo_ladder, isavo_buf and
isavo_ls; 1818 s on 8 cores, 210.5 CPU-minutes). The plots of INL, the steps, the wake-up and the
loop were drawn by make plots on the circuits of 4644afc, before the level shifter was drawn and the
supply monitor redesigned (their captions say so); the layout plots by make layout-doc.

- On the drawn ladder, buffer and level shifter extracted with the other leaves as schematics: the
  output noise and the DAC's phase-noise contribution, INL, DNL, the mismatch run, settling,
  wake-up, READY's margin, loop stability, currents, the mid-scale shift, the whole-macro system
  checks, the VDDL-off checks, the VDDL-loss and supply-order checks; the model's parameters (its
  block runs take the same netlists) and the transistors' INL that the model is compared with.
- On one drawn leaf extracted: the ladder's own INL at vlad (the ladder), the buffer's INL alone and
  the bias start-up (the buffer; the startup bench has no ladder), the shifter's delay (the level
  shifter). The monitor benches take the drawn buffer and level shifter extracted, with a source in
  place of the ladder. The bias, output switch, supply monitor and logic are not drawn, so no figure
  includes their wiring.
- On the model: the FHSS residual error and the model's own INL at each corner (fhss bench), and
  its agreement with the transistors at tt (row model_inl).
- The logic: the self-checking bench around the model (Verilator), the reset test (Icarus) and the
  routed sequencer (the stock OpenROAD flow), each run once.
- Open items: none of the specification's rows; the list is signoff/pending. The sequencer is not
  drawn into the macro yet (later work in the specification).
- Design findings and their state are in the review record (ISAVO design review record); design
  failures with their causes and fixes in the design notes (ISAVO design notes).

## How this page is made

- `make plots`: runs `signoff sim` for inl, settle and wakeup at the five corners, stability at tt
  and fhss (two at a time, build/plots/NAME), then doc/plots.py draws isavo_inl.png, isavo_step.png,
  isavo_wakeup.png, isavo_loop.png and isavo_fhss.png from the data that the benches write into
  their run folders, make layout-doc draws isavo_ladder_layout.png and make model-doc draws
  model_inl.png from a fresh model run. A missing or failed run leaves its plot undrawn and fails
  the target. Each plot's foot names the commit it was drawn on and its run folders.
- `make datasheet-tables RUN="CI run of <commit>"`: the generated blocks from this clone's
  build/signoff/isavo and build/signoff/isavo_ladder after `make check`; `RUN_DIRS="..."` names
  other run folders (signoff run or signoff sim --out folders).
