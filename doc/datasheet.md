# ISAVO datasheet

10-bit voltage-output tuning DAC hard macro, SKY130, 0.2-1.6 V into a 20 pF varactor.

This is the macro's reference manual. Its tables of measured figures are generated from signoff
runs' values files by `python3 doc/datasheet_tables.py RUN_LABEL [FOLDER ...]` (`make
datasheet-tables RUN=...`), which rewrites each block between its `begin generated` and `end
generated` comments and names the run in the block; the plots (doc/isavo_*.png) are drawn by
`make plots` from fresh `signoff sim` runs, each footed with its commit and run folders. Every
figure says whether it comes from the extracted ladder with the other leaves as schematics, from
schematics alone, or from the real-number model.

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
- isavo_mon: the supply monitor on VDDA. With VDDL absent (it trips at 0.72-1.07 V on the way
  down, releases at 1.16-1.39 V on the way up) it resets the three enable shifters and, through
  the bias enable, the code shifters: the macro goes to power-down from any state. Its line into
  the sequencer, pok ("VDDA in range and VDDL present"), is low while VDDA is under 2.09-2.66 V or
  VDDL is absent, and for 1.3-3.3 us after VDDL returns, and clears the sequencer as RST_N does.
  It draws 10-50 nA from VDDA with VDDL up (a scratch deck of the cell alone at each corner,
  commit 52f5c8c); the supply bench's power-down current includes it.
- isavo_ladder: sixteen equal 2R branches at vlad, 15 thermometer legs and a 6-bit voltage-mode
  R-2R section, one res_high_po unit (W 1.41 x L 415 um, about 96 kOhm at tt) everywhere, switched
  by 44 NMOS switches between VREFH and VREFL; drawn in Magic, common-centroid MSB units, dummies.
- isavo_buf: a PMOS-input folded-cascode first stage and a class-AB second stage (a PMOS pull-up and
  an NMOS pull-down, about 100 uA each at rest at tt, driven through a floating class-AB control,
  two Miller paths), non-inverting gain of two with a matched res_high_po divider; the loop closes
  at vo, before the output switch.
- isavo_outsw: the series switch from vo to VOUT, closing slowly (gates driven at about 0.07 uA
  from the bias) so that the buffer is not pulled down at wake-up, then, once a comparator sees the
  NMOS gate within about 80 mV of VDDA, pulled fully on, so that both gates are at their rails
  before READY; and a pull-down that holds VOUT low in power-down.

## Features

Each figure below is a row of the specification; the tables under Electrical characteristics give
the value at each corner and the run that made it.

- 10 bits, straight binary, sampled on CLK; all 21 switch lines from flops on one CLK edge.
- 0.2 to 1.5986 V nominal at VOUT from 0.1 and 0.8 V references (gain of two).
- INL within 1.5 mV (about 1.1 LSB), endpoint fit, untrimmed, at every corner on the extracted
  ladder (table Static characteristics), and in every sample of the mismatch run (table Mismatch).
- Full-scale step into 20 pF settled to 1 LSB within 2 us; wake-up from EN to 1 LSB within 5 us;
  READY raised a fixed count after EN, at least one clock after VOUT is within 1 LSB (table
  Settling, wake-up and start-up).
- Buffer phase margin of at least 55 deg with 5 to 50 pF, and with the output switch open (table
  Buffer loop).
- 300 uA or less from VDDA at mid-scale (tt, 25 C, 3.3 V); 1 uA or less in power-down at ff,
  125 C; VOUT held under 10 mV in power-down and with VDDL off; no reference current in power-down
  (table Supply and power-down).
- Safe through supply loss and in any power-up order: VDDL lost while awake puts the macro in
  power-down, and READY never rises before VDDA is in range (section Power-down).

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
"extracted ladder" is the drawn ladder extracted (capacitance only) with the other leaves as
schematics; "schematics" is the schematics alone. The limit and state columns give each row that
judges the figure, with its corners: the specification's rows, the project's own rows, and, marked
"stretch", goals for figures that are characterised and reported only. A line without a row is
printed by the same bench for the record. The definitions of each figure are in the README's
section Measurements.

### Static characteristics

![Transfer, INL and DNL against code at the five corners](isavo_inl.png)

Plot: make plots, `signoff sim` inl at each corner without mismatch (build/plots/inl_CORNER),
extracted ladder with the other leaves as schematics; commit in the plot's foot.

<!-- begin generated: static -->
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| INL at VOUT, endpoint fit, 1024 codes | mV | 0.1719 | 0.1528 | 0.1867 | 0.1817 | 0.1744 | <= 1.5 mV | inl: met | extracted ladder |
| code of the largest INL |  | 171 | 171 | 171 | 171 | 789 | - | - | extracted ladder |
| DNL, greatest | LSB | 0.03605 | 0.03275 | 0.03959 | 0.03696 | 0.03415 | <= 0.5 LSB (stretch) | dnl_max: met (goal, printed only) | extracted ladder |
| DNL, least | LSB | -0.04456 | -0.04014 | -0.05153 | -0.04202 | -0.05197 | >= -0.5 LSB (stretch) | dnl_min: met (goal, printed only) | extracted ladder |
| endpoint LSB | mV | 1.367 | 1.367 | 1.367 | 1.367 | 1.367 | - | - | extracted ladder |
| INL at vlad, ladder alone | mV | 0.08603 | 0.07643 | 0.09516 | 0.09086 | 0.08741 | <= 0.75 mV | ladder_inl: met | extracted ladder |
| mid-scale shift, VDDA 3.0 to 3.6 V | mV | -0.05 | -0.0464 | -0.1188 | -0.0411 | -0.0671 | >= -1.367 mV, <= 1.367 mV (stretch) | midscale_shift: met (goal, printed only) | extracted ladder |
<!-- end generated: static -->

### Mismatch

Fixed-seed mismatch runs on transistors, every resistor unit and device drawing its own sample.

<!-- begin generated: mismatch -->
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.

| row | figure | samples | mean | sigma | least | largest (where) | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| inl_mismatch | inl.inl_mv | 30 | 0.2509 | 0.0532 | 0.1477 | 0.375 (tt sample 19) | <= 1.5 mV, each of 30 samples at tt | met | extracted ladder |
| vddl_off_mismatch | vddl_off.iref_ua | 60 | 6.722e-05 | 1.3e-09 | 6.722e-05 | 6.722e-05 (ss_cold sample 29) | <= 1 uA, each of 30 samples at fs_cold, ss_cold | met | extracted ladder |
| ready_margin_mismatch | wakeup.ready_margin_us | 10 | 0.8553 | 0.067 | 0.7416 | 0.9578 (ss_cold sample 7) | >= 0.1 us, each of 10 samples at ss_cold | met | extracted ladder |
| gates_before_ready_mismatch | wakeup.gate_margin_us | 10 | 1.008 | 0.0619 | 0.9131 | 1.092 (ss_cold sample 8) | >= 0.2 us, each of 10 samples at ss_cold | met | extracted ladder |
<!-- end generated: mismatch -->

### Settling, wake-up and start-up

![Full-scale step up and down into 20 pF at the five corners](isavo_step.png)

Plot: make plots, `signoff sim` settle at each corner (build/plots/settle_CORNER), extracted
ladder with the other leaves as schematics. The code lines switch 1 ns after the CLK edge at 0.

<!-- begin generated: dynamic -->
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| full-scale step to 1 LSB, worse direction | us | 0.5708 | 0.8697 | 0.3645 | 0.6882 | 0.4963 | <= 2 us | settling: met | extracted ladder |
| full-scale step up, overshoot | mV | 112.9 | 54.8 | 153.4 | 140.9 | 111.5 | - | - | extracted ladder |
| full-scale step down, undershoot | mV | 2.795e-06 | 2.424e-05 | 4.584e-05 | 4.606e-05 | 4.085e-05 | - | - | extracted ladder |
| wake-up, EN to 1 LSB of final (code 1023) | us | 3.309 | 3.449 | 2.869 | 3.541 | 3.089 | <= 5 us | wakeup: met | extracted ladder |
| READY after EN | us | 4.301 | 4.301 | 4.301 | 4.301 | 4.301 | - | - | extracted ladder |
| READY after VOUT within 1 LSB | us | 0.9917 | 0.8521 | 1.431 | 0.7596 | 1.212 | >= 0.1 us | ready_margin: met | extracted ladder |
| wake-up overshoot | mV | 20.61 | 24.82 | 19.03 | 20.25 | 15.03 | - | - | extracted ladder |
| output switch's gates at their rails, before READY | us | 0.9917 | 1.029 | 1.141 | 0.7596 | 1.332 | >= 0.2 us | gates_before_ready: met | extracted ladder |
| code step at READY's rise to 1 LSB, worse direction | us | 0.6685 | 0.9684 | 0.4686 | 0.7884 | 0.5994 | <= 2 us | step_at_ready: met | extracted ladder |
| bias start-up (worst of en step, 1 us and 1 ms ramps) | us | 0.1383 | 0.1172 | 0.2617 | 0.05397 | 0.1867 | <= 2 us | bias_startup: met | schematics |
<!-- end generated: dynamic -->

### Buffer loop

Loop gain T by double injection at the divider tap (voltage and current), at codes 0, 512 and
1023; each margin is the least of the three codes.

![Loop gain and phase at tt with 5, 20 and 50 pF](isavo_loop.png)

Plot: make plots, `signoff sim` stability at tt (build/plots/stability_tt), extracted ladder with
the other leaves as schematics.

<!-- begin generated: loop -->
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| phase margin, 5 pF (least of codes 0, 512, 1023) | deg | 85.41 | 86.19 | 84.45 | 84.91 | 85.13 | >= 55 deg (cload 5p, 20p, 50p) | phase_margin: met | extracted ladder |
| phase margin, 20 pF | deg | 77.26 | 78.28 | 75.76 | 76.37 | 76.98 | >= 55 deg (cload 5p, 20p, 50p) | phase_margin: met | extracted ladder |
| phase margin, 50 pF | deg | 63.96 | 66.03 | 62.16 | 62.69 | 64.33 | >= 55 deg (cload 5p, 20p, 50p) | phase_margin: met | extracted ladder |
| phase margin, output switch open | deg | 88.75 | 89.54 | 87.49 | 88.55 | 88.67 | >= 55 deg | pm_open: met | extracted ladder |
| unity-gain frequency, 5 pF (least) | MHz | 2.256 | 1.711 | 2.769 | 2.263 | 2.236 | - | - | extracted ladder |
| unity-gain frequency, 20 pF | MHz | 2.234 | 1.696 | 2.745 | 2.24 | 2.214 | - | - | extracted ladder |
| unity-gain frequency, 50 pF | MHz | 2.121 | 1.613 | 2.607 | 2.122 | 2.096 | - | - | extracted ladder |
| gain margin, 50 pF (least) | dB | 19.47 | 21.42 | 18.54 | 19.27 | 20.43 | - | - | extracted ladder |
| loop gain at 0.1 Hz, 20 pF (least of the three codes) | dB | 102.4 | 108.4 | 81.51 | 109.3 | 91.87 | - | - | extracted ladder |
<!-- end generated: loop -->

### Supply and power-down

Currents are means over windows of one transient, never an operating point: enabled at code 512
over 15-20 us; power-down over 30.1-40.1 us, 10 us after EN fell from activity.

<!-- begin generated: supply -->
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.

| figure | unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | limit | state | netlist |
|---|---|---|---|---|---|---|---|---|---|
| VDDA current, enabled, code 512 | uA | 203.3 | 117.1 | 383.9 | 153.5 | 277.8 | <= 300 uA at tt; <= 300 uA (stretch) | i_active: met; i_active_corners: missed at ff_hot (goal, printed only) | extracted ladder |
| bias current into the buffer (ib1), en step | uA | 5.383 | 3.143 | 9.981 | 3.966 | 7.322 | - | - | schematics |
| VDDA current, power-down after activity | uA | 0.02948 | 0.01491 | 0.1164 | 0.05611 | 0.03351 | <= 1 uA at ff_hot | i_powerdown: met | extracted ladder |
| VOUT in power-down, largest | mV | 1.223e-05 | 1.081e-05 | 2.441e-05 | 1.317e-05 | 2.559e-05 | <= 10 mV | vout_pd: met | extracted ladder |
| VREFH current, VDDA up with VDDL at 0 | uA | 8.131e-05 | 6.721e-05 | 0.01573 | 6.72e-05 | 0.004478 | <= 1 uA | vddl_off_iref: met | extracted ladder |
| whole-macro checks missed (system bench) |  | 0 | 0 | 0 | 0 | 0 | <= 0; <= 0 at tt | system: met; system_tt: met | extracted ladder |
| VOUT 10 us after VDDL falls through 0.8 V, worse of 1 us and 100 us falls | mV | 3.802e-06 | 3.128e-06 | 1.822e-05 | 3.349e-06 | 2.171e-05 | <= 10 mV | vddl_loss_vout: met | extracted ladder |
| VDDA current then (mean of the 0.5 us before) | uA | 0.01087 | 0.008767 | 0.07412 | 0.01057 | 0.02798 | <= 1 uA | vddl_loss_ivdda: met | extracted ladder |
| VDDA current, peak during the fall (about 1 ns wide) | uA | 740.4 | 625.3 | 910.8 | 941.2 | 561.5 | <= 1000 uA (stretch) | vddl_loss_ipeak: met (goal, printed only) | extracted ladder |
| READY rises before VDDA is in range |  | 0 | 0 | 0 | 0 | 0 | <= 0 | order_ready_early: met | extracted ladder |
| enables out of order after VDDA arrives or VDDL returns |  | 0 | 0 | 0 | 0 | 0 | <= 0 | order_misses: met | extracted ladder |
| VOUT at READY from its final, after VDDA arrives or VDDL returns | LSB | 0 | 0 | 0 | 0 | 0 | <= 1 LSB | order_ready_lsb: met | extracted ladder |
| pok held low after VDDL returns (from 1.6 V) | us | 1.71 | 2.433 | 1.526 | 1.697 | 2.286 | >= 0.2 us | pok_hold: met | extracted ladder |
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

VOUT's rise starts after out_en and reaches 1 LSB of final at the time given for each corner in
the table Settling, wake-up and start-up. EN arriving up to 100 ns earlier in the clock period
shortens each time by as much. READY is a
count, not a comparator: it is set from the worst corner so that it never rises before VOUT is
within 1 LSB of final (design review DR7); the table Settling, wake-up and start-up gives the margin
at each corner, and the system bench counts a miss if VOUT is not within 1 LSB at READY's edge.
CODE may change during wake-up: the code lines follow it with the switch open, and READY's time
does not move. EN falling during wake-up returns everything to power-down on one edge once the
synchroniser has passed it.

![Wake-up from EN at code 1023: VOUT at the five corners, the sequencer's lines at tt](isavo_wakeup.png)

Plot: make plots, `signoff sim` wakeup at each corner (build/plots/wakeup_CORNER): the sequencer
through d_cosim on its Verilator build, the extracted ladder, the other leaves as schematics.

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
sequencer cleared for 1.3-3.3 us (row pok_hold: at least two CLK edges), so the macro stays in
power-down until the sequencer's full wake-up, which then runs in its order with EN still high.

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
  arrives, nothing wakes and READY stays low until VDDA is in range; the wake-up then runs in its
  order (supply_order bench: VDDA 10 us after VDDL, and VDDL returning with EN high). CLK must run
  for the wake-up after either supply returns: the sequencer starts from its reset.
- **Power-up order.** Any order: VDDA first (the pin stays low, the references carry no current),
  or VDDL first with EN low or high (READY waits for VDDA in range). READY is the only sign that
  VOUT is valid; it never rises over a dead output.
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
the two Miller capacitors side by side; its area is in the table below. The bias, the shifters, the
output switch, the supply monitor and the logic are not drawn yet; their figures here come from
schematics.

![isavo_ladder layout](isavo_ladder_layout.png)

![isavo_buf layout](isavo_buf_layout.png)

Plot: make layout-doc (also run by make plots), from a fresh drawing by make layout.

<!-- begin generated: layout -->
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.

| figure | value |
|---|---|
| isavo_ladder.area_um2 | 56,469 um2 |
| isavo_ladder.wiring_fF (capacitance extracted) | 1253 fF |
| DRC | pass: no violation |
| LVS | pass: 94 devices and 46 ports match |
| verdict of the ladder's configuration | PASS |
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

How its parameters are taken (model bench, README section Measurements): the ladder's 28 unit
pairs and the two switch on-resistances from 44 DC configurations of the extracted ladder, the
units' ratios by least squares on KCL at the nodes that meet only resistors (so that the off
switches' leakage at ff_hot is not read as resistance); the buffer's divider, input offset and loop
gain function from 15 points of its range of a DC and ac run of the schematic buffer with its bias;
the ladder's lag and the loop's natural frequency and damping from an 8 LSB step into 20 pF; the
slew rates, the switch's closing and the bias start-up from a run with bias, buffer and switch
enabled at the sequencer's counts and then the full-scale steps. Figures in the block below: model.* from the model bench at tt,
fhss.* from the fhss bench at each corner.

The model also has the supply monitor's behaviour: with VDDL under 0.85 V or VDDA under VDDL +
0.49 V every shifter is reset (every leg on VREFL, bias, buffer and switch off, the pin pulled
low), and its output pok_l rises 1.71 us after both are back (isavo_mon's figures at tt, one
threshold without the circuit's hysteresis). ctrl_bench runs the sequencer on it through a VDDL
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
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.


| model | tt |
|---|---|
| model.buf_gain | 2 |
| model.buf_vos_spread_uv | 2.602 |
| model.buf_vos_uv | 89.87 |
| model.dnl_max_lsb | 0.03605 |
| model.dnl_min_lsb | -0.04454 |
| model.err_code | 32 |
| model.ibias_ua | 5.434 |
| model.inl_code | 171 |
| model.inl_err_lsb | 0.0001245 |
| model.inl_mv | 0.1719 |
| model.inl_tr_code | 171 |
| model.inl_tr_mv | 0.1719 |
| model.loop_gain_db | 102.4 |
| model.loop_gain_max_db | 114.7 |
| model.lsb_mv | 1.367 |
| model.lsb_tr_mv | 1.367 |
| model.r_leg_mean_kohm | 192.1 |
| model.r_leg_spread_ohm | 1.193e-09 |
| model.r_pair_spread_ohm | 6.63e-07 |
| model.ron_h_ohm | 70.66 |
| model.ron_h_spread_ohm | 0.0005206 |
| model.ron_l_ohm | 53.93 |
| model.ron_l_spread_ohm | 0.00295 |
| model.ron_term_ohm | 53.93 |
| model.t_bias_us | 0.1446 |
| model.t_wake_us | 1 |
| model.tau_pd_ns | 28.83 |
| model.tau_settle_us | 0.09799 |
| model.wake_lsb_mv | 1.367 |


| fhss | ff_hot | fs_cold | fs_hot | ss_cold | tt |
|---|---|---|---|---|---|
| fhss.err_channel | 15 | 15 | 11 | 11 | 11 |
| fhss.freq_err_khz | 5.721 | 5.697 | 5.815 | 5.742 | 5.625 |
| fhss.model_dnl_max_lsb | 0.03965 | 0.03696 | 0.0342 | 0.03275 | 0.03605 |
| fhss.model_dnl_min_lsb | -0.05158 | -0.04202 | -0.05244 | -0.04014 | -0.04454 |
| fhss.model_inl_code | 171 | 171 | 789 | 171 | 171 |
| fhss.model_inl_mv | 0.1867 | 0.1817 | 0.1748 | 0.1528 | 0.1719 |
| fhss.model_lsb_mv | 1.367 | 1.367 | 1.367 | 1.367 | 1.367 |
| fhss.quant_err_khz | 6.675 | 6.675 | 6.675 | 6.675 | 6.675 |

<!-- end generated: model -->

## The logic

isavo_ctrl (rtl/isavo_ctrl.sv) runs in every transistor bench through d_cosim on a Verilator build.
Its self-checking bench, its Icarus reset test and the kit's stock OpenROAD flow print the figures
below (flow area, cell count, routing violations, setup and hold slack at the slow and fast corners
with a 5% derate).

<!-- begin generated: logic -->
Generated by `python3 doc/datasheet_tables.py` from CI run of 52f5c8c; do not edit.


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
| ctrl_flow.design_area_um2 | 1989 |
| ctrl_flow.hold_slack_fast_ns | 0.107 |
| ctrl_flow.hold_slack_slow_ns | 0.6488 |
| ctrl_flow.route_antenna_violations | 0 |
| ctrl_flow.route_drc_violations | 0 |
| ctrl_flow.route_violations | 0 |
| ctrl_flow.setup_slack_fast_ns | 78.64 |
| ctrl_flow.setup_slack_slow_ns | 76.36 |
| ctrl_flow.std_cells | 164 |

<!-- end generated: logic -->

## Characterisation status

Every table above comes from one run: the CI run of commit 52f5c8c (`bash .ci/run` on a clean clone
with an empty HOME, SIGNOFF PASS for both configurations, isavo and isavo_ladder; 970 s on 8 cores,
117.1 CPU-minutes). The plots were drawn by make plots on d82a7fb, whose circuits and plotted
benches' figures are those of 52f5c8c (the later commits changed the stability bench's Newton
start, with the same loop data bit for bit, and documents).

- On the extracted ladder and buffer with the other leaves as schematics: the output noise and the
  DAC's phase-noise contribution, INL, DNL, the mismatch run, settling,
  wake-up, READY's margin, loop stability, currents, the mid-scale shift, the whole-macro system
  checks, the VDDL-off checks, the VDDL-loss and supply-order checks; the ladder's own INL at vlad; the model's parameters (its block
  runs take the extracted ladder) and the transistors' INL that the model is compared with.
- On schematics alone: the bias start-up (the startup bench has no ladder). The bias, shifters,
  output switch, supply monitor and logic are not drawn, so no figure includes their wiring.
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
