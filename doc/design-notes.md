# ISAVO design notes

Each design failure met while building the macro, with its cause and its fix. Figures name the
run that showed them (scratch runs are single-cell decks at the named corner).

## Milestone one: the macro at transistor level, converting codes at typical

**Level shifter powered up to the wrong state with VDDL at 0.** The first isavo_ls had a
cross-coupled PMOS pair and a single keeper NMOS on `out`, gated by `outb`. With VDDL at 0 and
VDDA ramping (1 us and 1 ms), `out` rose to VDDA and `outb` stuck near 0.8 V at tt, ss_cold and
fs_cold (scratch runs of the cell): the gate of the `outb` pull-up, hanging on `out`, coupled `out`
up with the ramp faster than `outb`, and once `out` was high nothing pulled `outb` up to turn the
keeper on. The keeper also fought the `out` pull-up, 120 nA static. Fix: a full latch, skewed both
ways (weak pull-up and strong pull-down on `out`, strong pull-up and weak pull-down on `outb`). All
five corners with 1 us and 1 ms ramps now power up to out low, outb high, leakage 3.9 nA at ff_hot.

**No model bin for a 40 um long thick-oxide PMOS.** ngspice stopped with "could not find a valid
modelname" for pfet_g5v0d10v5 W 0.42 L 40 (the bias start-up pull-up). The kit's bins end below
that length. Fix: two 0.42/20 devices in series.

**A four-finger 1 um NMOS failed the model's parameter check.** nfet_g5v0d10v5 W 4 L 4 nf 4
stopped ngspice with "Vsat at current temperature ... is not positive" (BSIM4 parameter check).
Fix: the bias's K = 4 device is four separate W 1 / L 4 instances, equal to M1, which also matches
them better.

**Bias current 35% low.** With R 280 um (about 65 kOhm) the beta multiplier gave 3.4 uA at tt, not
5 uA: at this current the NMOS pair is in moderate inversion and the square-law formula over-reads
the current. Fix: R 220 um; 5.4 uA at tt (scratch run of the cell). With the corners' resistor spreads it is 0.59x at ss_cold and 1.85x at ff_hot (buffer runs with the real bias cell), a little over the plan's 1.7x; the buffer's loop gain at code 0 is 81.5 dB there (scratch run).

**Output switch over 200 ohm at ss_cold.** A 40 um NMOS and 60 um PMOS transmission gate read
284 ohm at 1.6 V, ss_cold (NMOS nearly off, PMOS with 0.5 V overdrive). Fix: 60 um and 120 um,
175 ohm worst at ss_cold (scratch run of the cell).

**A bench source named ena was a controlled source.** In the startup bench the enable source
`ena en_a 0 pwl(...)` was read as a VCVS (first letter e), and the run stopped with a singular
matrix at node pwl. Fix: every independent source in the benches starts with v.

**A plain two-stage buffer could not reach 80 dB of loop gain at vo = 0.2 V.** With a mirror-loaded
PMOS pair, the driver NMOS at VDS = 0.2 V gives a gm/gds of only about 10 (ff_hot) to 28 (tt),
whatever its size or length, and the pair stage at most about 300 (scratch runs of the buffer).
Fix: the first stage is a folded cascode (PMOS pair, NMOS sinks and cascodes, a self-biased PMOS
cascode mirror), a departure from the plan's mirror load; its fold nodes sit near 0.3 V, which also
clears the input pair's headroom at fs_hot (design review DR5). Loop gain at vo 0.2 V: 102 dB at
tt, 81.5 dB at ff_hot (stability bench at codes 0, scratch runs at the other corners).

**Impact ionisation in the thick-oxide PMOS.** The pfet_g5v0d10v5 bins with L from about 1.5 to
4 um model a large substrate current at high VSD (up to 20% of the drain current at 3.4 V), which
moved the buffer's offset and gain. Fix: the buffer's bias mirrors and top cascodes use L 1; devices
with L 2-3 sit only where VSD is low.

**Slow buffer wake-up (3.6 us at tt).** Large mirror gates were charged by 1.25 uA branches. Fix:
smaller bias devices (0.69 us at tt, 1.20 us at ss_cold, switch open, scratch runs); this cost loop
gain, hence the 81.5 dB at ff_hot.

**Overshoot after a full-scale step.** The second-stage load was cut to keep the stage under
150 uA with the bias cell's 5.4 uA; both stages then slew at about the same rate and a full-scale
up-step overshoots 56-155 mV (settle bench, tt 114 mV). Settling still meets its row; the first
stage draws 33 uA against a 30 uA budget of the plan. Left as is for milestone two's corner work.

**Ladder switch model stopped ngspice.** nfet_g5v0d10v5 W 20 nf 4 (5 um fingers) at L 0.5 failed the
model's parameter check ("Pclm = -0.576 is not positive"). Fix: 10 um fingers, W 40 nf 4.

**The plan's switch rule names the wrong corner.** A switch meeting "<= 0.1% of 2R at ss_cold"
(W 20) has 1.75x that resistance at fs_hot (slow NMOS, 125 C, 3.0 V), where the VREFH/VREFL
difference gave 0.155 mV of switch INL, over its 0.15 mV share. Fix: W 40, 0.084 mV at fs_hot
(ladder with an ideal x2 amplifier, scratch .dc runs).

**A .dc INL sweep takes 15-20 minutes under signoff, and gives false figures at the hot corners.**
signoff runs ngspice in its HSPICE compatibility mode, where a .dc sweep solves every point from a
cold start; the buffer's cold operating point needs gmin stepping at every code (about 1 s a point).
With stepping turned off the sweep stopped at code 15 (tt); nodesets on the buffer's nodes made it
fast but converged to wrong points (inl 1.10 mV, DNL -0.9 LSB at tt); at ff_hot the stepped sweep
gave 0.38 mV with DNL +/-0.35 LSB from points that barely converged. Fix: the inl bench steps the
code once every 5 us in a transient (Gear integration) and reads VOUT at the end of each step; each
code starts from the last one's state. Same figures as the .dc sweep at tt (0.17278 mV, worst code
171; within 1.2 uV at every code), 2 min 43 s a run.

**Trapezoidal ringing in the INL staircase.** With trapezoidal integration the readings were up to
54 uV off the .dc sweep after the 63 -> 64 class of steps. Fix: Gear integration (1.2 uV at 5 us).

**Logic tools.** Icarus refused a constant select inside always_comb ("sorry: constant selects in
always_* processes are not fully supported"): the thermometer decoder is a generate loop of assigns.
ngspice's vlnggen names its object after a .v source only (with .sv it wrote a hidden `.so`), and it
exits 0 after a failed Verilator run: the cosim rule renames the one object it finds and fails when
there is none. A missing shared object does not stop ngspice (d_cosim prints "failed to load
simulation binary" and every output stays 0): the wakeup and system benches then fail on READY's
measure, which never finds its edge.

## Milestone two: corners closed, the ladder drawn

**Wake-up overshoot of half a volt (review MR3).** At wake-up the output switch closed onto VOUT at
0 V, vo collapsed onto the 20 pF, and VOUT overshot its final 1.598 V by 487 mV at tt (wakeup bench,
signoff sim, tt, commit cf1ba9d). Cause, from the buffer's nodes in a scratch run of the wakeup deck
at tt: the collapse couples n1, the driver's gate, through the Miller capacitor to below 0 V; the
class-A second stage then slews VOUT up at its fixed PMOS current (about 5.5 V/us) with the NMOS
driver cut off, and when VOUT reaches its final value n1 needs about 80 ns to climb back to the
driver's 0.85 V, while VOUT goes on rising. Fix: the switch closes softly. Its gates move at about
0.13 uA each, mirrored in isavo_outsw from the bias's spare output ib2 (until now parked on VDDA),
so VOUT follows vo through a slowly rising conductance and vo is never pulled down; opening and the
pull-down stay fast. Scratch runs with an ideal RC on the gates first showed the effect (9 mV at
tau 0.3 us, tt). Overshoot now 26.8, 31.0, 29.4, 19.7 and 23.8 mV at tt, ss_cold, ff_hot, fs_cold
and fs_hot, wake-up 3.36 to 3.87 us (signoff sim wakeup at each corner, commit bb84c35, overshoot
read from the deck's waveform); the README's table has the CI figures. Longer mirror lengths gave
less overshoot and longer wake-up (L 6: 11 mV, 3.77 us; L 8: 5.9 mV, 4.21 us at tt, scratch runs),
too close to 5 us at ss_cold. A clamp holding n1 at 0.65 V (an ideal source, scratch run) cut the
overshoot to 91 mV with the old switch.

**Full-scale step overshoot, not removed.** A full-scale up-step still overshoots by about 112 mV at
tt (settle bench). Same class-A slewing as above, but with the switch closed there is no collapse to
avoid: the ideal n1 clamp brought it only to 91 mV (scratch run of the settle deck, tt). The change
that would remove it is a class-AB output stage whose pull-up current grows with the error, so the
NMOS driver is never cut off (for example a floating class-AB control between the two output
devices). Not made in this milestone: it changes the buffer's compensation, and every row of the
buffer would have to be closed again at the five corners.

**Code shifters powered up with their legs on VREFH.** With VDDL at 0, the references up and a 1 ms
VDDA ramp, 20 of 21 code shifters came up with out high: 2.44 uA from VREFH at tt, 2.51 uA at
fs_cold, 2.22 uA at ss_cold (vddl_off bench, signoff sim, commit 429cff1), and all 30 mismatch
samples failed at fs_cold and ss_cold (worst 11.6 and 13.7 uA). The 1 us ramp of the system bench
hid it. Cause: the VREFH step couples about 0.16 V onto each t node through the leg switches' gate
capacitance while VDDA is still near 0, and during a slow ramp nothing but subthreshold leakage
decides the skewed latch, which mismatch at -40 C overturns. Fix: each code shifter has a reset
device MR on out (W 0.42 / L 0.5, 25 times MP1's strength), driven by the bias enable shifter's
outb, which is high in power-down and with VDDL at 0 (those three shifters resolved off in all 60
samples). VREFH current now 31 pA at tt and 16.8 pA in every sample at fs_cold and ss_cold (signoff
sim vddl_off --samples 30, commit be70c12).

**A false start-up time at cold and 3.6 V.** The startup bench read 246.9 us at ss, -40 C, 3.6 V and
9.18 us at sf, -40 C, 3.6 V (make crossings, commit a1c6e73). Cause: under the trapezoidal rule the
current after the en step kept a slowly decaying offset of up to 6% for 250 us while the bias itself
started in about 50 ns. Fix: Gear integration in the startup deck: 0.048 and 0.040 us there (signoff
sim startup at those crossings, the tree committed as dc5730a). The crossing stays as the project row
startup_ss_3v6.

**The planned power-down fault could not move ipd.** Leaving out any single power-down device of the
buffer or the bias kept ipd far under 1 uA at ff_hot: 0.117 uA without Mpu1 (ib to VDDA), 0.066 uA
without Mpu2, 0.066 without the bias's MD1, 0.065 without MD2 or the buffer's Mo3, against 0.065 uA
intact (supply bench at ff_hot on patched copies, scratch runs). Each node left floating is
diode-connected and charges itself off within the 10 us before the reading. The planted fault
leaves out MPD, the output switch's pull-down, instead: VOUT then floats at its last value, caught
by the new project row vout_pd (largest |VOUT| in power-down at most 10 mV) on the supply bench.

**Magic's units broke the transistor generator.** With `units microns` set before the generators
ran, the NMOS came out wrong (extracted w 12.72, l 0.115). The generators expect Magic's default
units. Fix: no units command; coordinates carry a `um` suffix.

**Script procedures hid built-in commands.** Procedures named `switch` and `port` replaced Tcl's
`switch` and Magic's `port`, and the script stopped with "wrong # args". Fix: draw_switch, pin and
via_at.

**High-voltage implant spacing between switches (hvntm.2).** At 4.5 um pitch with shared guard-ring
sides, the HV N implants of neighbouring switches were 0.68 um apart against 0.70 um (43 KLayout and
86 Magic errors). Fix: pitch 4.56 um, rings overlapping, no contacts on the ring sides (generator
options glc 0 grc 0); the implants are 0.74 um apart.

**Metal1 too short over contacts (m1.4, m1.5).** The metal1 tying the array's guard ring to VSS
ended flush with its contact strip. Fix: extended 0.2 um past it.

**LVS refused the schematic's capacitors.** LVS failed on the ideal elements C1-C3, the ladder's
estimated wire loads. Fix: removed from the schematic now that the ladder is drawn and extracted.

**Wrong models in a scratch deck.** The kit's plain sky130.lib.spice outside the HSPICE compatibility
mode ignores part of the res_high_po model and gave 93.35 kOhm a unit. The model set that signoff
uses (libs.tech/combined) gives 95.76 kOhm; scratch decks use it.

**Measurements that printed figures for bad input.** Found while writing the measurement tests
(review MR6): the INL measurement accepted a short staircase (ngspice clamps an index past a
vector's end, so a run stopped at code 1000 read V(1001) as V(1023) and printed 29.4 mV); `meas avg`
over a window past the run's end reads 0 without failing (supply printed a mid-scale shift of
-900 mV on a cut run); settle and wake-up times were printed for a signal that never settles; the
wakeup measurement had no endpoint check. Fix: each measurement counts its readings, checks that
the run reaches its last window and that the signal settles, and refuses with "no figures".

**The INL bench on the extracted ladder took 13 minutes a run.** At tt the staircase took 13.3 min
on the extraction against about 5 min on the schematic ladder, with fewer time points (53,792
against 59,410; signoff sim inl, tt, scratch run folders): the extraction's 1,067 capacitors couple
the ladder's nets pairwise and make the matrix dense, 17 ms a time point against 7 ms. With 35 INL
runs (five corners and 30 mismatch samples) CI would have taken about an hour. Fix: KLU for the
matrix (30% faster, readings identical to 1e-5 uV) and trtol 50 for the step control in the INL
bench (3.3 times faster in all over codes 0-63, readings within 0.25 uV there); over all codes
inl_mv moved by 0.025 uV at tt and 0.1 uV at ss_cold, DNL by under 1 uV (signoff sim inl at tt and
ss_cold with both settings). The other transient and ac benches take KLU only (same figures, 10-25%
faster: settle, wakeup, stability and system at tt).

**CI over 30 minutes with 36 INL runs (the former pending row ci_time).** After KLU and trtol 50 an INL
run on the extraction took 5.6-6.4 min at tt, and CI runs 36 of them (five corners, 30 mismatch
samples, and the model bench's own). Two further attempts, each a pair of scratch runs at the
same corner with the 1024 readings written out:
- a hold of 2.5 us a code instead of 5 us: 6% faster only (the time points sit after each code's
  edge, not in the hold), and inl_mv moved by 1.8 uV (0.17003 against 0.17184 mV at tt): not taken;
- the ramp into each register's buf_1 slowed from 5 ns to 200 ns (the buf_1 still makes the line's
  edge: 1.7 ns rise and 1.1 ns fall at tt, against 0.4 and 0.2 ns): iterations 102,866 -> 55,038
  at tt and 106,012 -> 61,611 at ff_hot, 5 min 38 s -> 2 min 43 s at tt, and no reading moved by
  more than 0.64 uV (tt, code 64, an MSB step) or 0.09 uV (ff_hot); inl_mv 0.17184 -> 0.17185 mV
  at tt, 0.18673 -> 0.18670 mV at ff_hot. Taken for the INL bench, whose readings are static; the
  other benches keep 5 ns ramps, since their figures are dynamic.
With the slower ramps, and the ladder's configuration run beside isavo's in `make check`, the CI
run of 030c3fc (`bash .ci/run` on a clean clone, the machine otherwise idle) took 1791 s on 8 cores
with the model, fhss, logic and flow benches and their three faults added; its 35 INL runs ended
about 22 minutes in. That is 9 s inside the 30-minute aim, so any further bench will need room.

## Milestone three: the sequencer

**The first model did not compile in Icarus.** Icarus 13 refused model/isavo_model.sv as first
written (commit f16d3cc: "Reference ports not supported yet", "Subroutine ports with unpacked
dimensions are not yet supported", from the ladder solver's `ref real g[]` arguments). Fix:
ctrl_bench, the bench around the model, was built in Verilator 5.046 (`--binary --timing`), and
stays there; ctrl_reset tests the RTL alone, four-state, in Icarus. The model's later form (no
reference or unpacked-array ports, see "Icarus and strings" below) compiles in Icarus too, which the
model bench uses; the same bench built with iverilog -g2012 also reads failures = 0 (scratch run on
commit 2fa083f).

**A planted fault in the count parameters would not be caught.** Swapping the defaults of C_BUF and
C_OUT stops the elaboration at the RTL's check that the counts rise, and a crash is no catch.
Fix: tests/faults/sequencer_order.patch swaps the two compares that use them (out_en at C_BUF,
buf_en at C_OUT); ctrl_bench then reads failures = 94 on the patched copy (order, counts, and VOUT
held at 0 V by the model at every READY), 0 on the clean one.

**The flow's figure script ended silently.** On a route log without the router's violation count
(test ctrl_flow_no_route_count) flow/ctrl_flow_figures.sh exited 1 with no message: grep's status
through `set -o pipefail` ended the command substitution before the check. Fix: the grep may find
nothing, and the check after it prints its "no figures" line.

**Icarus warned about the RTL's missing timescale.** Fix: the reset test compiles its bench first,
so the RTL takes the bench's 1 ns / 1 ps.

**Which Liberty is slow at 1.60 V.** The kit's sky130_fd_sc_hd has no view at 1.62 V or 125 C. At
1.60 V the cells are in temperature inversion: inv_1 rises slower at -40 C, nand2_1 falls slower at
100 C (table values at the same index). OpenSTA on the routed result (the flow of ctrl_flow, 5%
derate in the SDC, scratch runs on build/flow) gave setup / hold slack in ns: ss_n40C_1v60 75.816 /
0.847, ss_100C_1v60 76.055 / 0.873, ss_n40C_1v76 76.992 / 0.522, tt_025C_1v80 77.946 / 0.299,
ff_100C_1v65 78.205 / 0.225, ff_100C_1v95 78.558 / 0.123, ff_n40C_1v95 78.581 / 0.114. Choice:
slow ss_n40C_1v60 (least setup slack), fast ff_n40C_1v95 (least hold slack); the 5% derate stands
for 1.60 against 1.62 V and 100 against 125 C.

**A reset left out of the wake-up counter shows at no output.** Removing the counter's reset (a
hand check of the reset test's bite) left unknown_outputs at 0: the counter is cleared whenever
the synchronised EN is low, which it is for two edges after every reset, and every output that
reads it is gated by that EN. The reset test judges outputs, as the specification asks; a reset
left out of an output flop (tests/faults/reset_ready_unreset.patch, test ctrl_wrap_reset_ready)
reads unknown_outputs = 9.

## Milestone three: the model

**Switch leakage read as unit resistance.** The first extraction took each unit pair from the
reference sources' currents, less the current with every switch on VREFL. At ff_hot that current
is 15.7 nA, and the off switches' channel leakage moves between configurations, so the R-2R units
came out 0.03 to 0.11% away from the legs (terminator -190 ohm, bit 0 -45 ohm, series units +-0.04%)
although every pair is the same drawn unit; the model's INL read 0.2245 mV against the transistors'
0.1867 mV (signoff sim fhss --corner ff_hot on commit a60d7b6; the inl bench's figure in the README). Fix: the units' ratios
are a least-squares fit of KCL at vlad and n0-n5, which meet only resistors, and only the common
scale comes from the VREFH currents. Every pair then agrees within 3.3 micro-ohm at ff_hot and the
model's INL is 0.1993 mV there (signoff sim model --corner ff_hot on commit f0f073a).

**One input offset for the buffer.** With a single offset the model and the transistors still
differed by 0.0092 LSB (12.6 uV) at ff_hot, code 160: the difference rose over codes 0-64 and fell
slowly above. The buffer's input offset moves by 8.3 uV between vin 0.1 and 0.2 V and by 0.8 uV per
0.1 V above (the PMOS pair near its headroom at 0.1 V, design review DR5), and the 8-point loop-gain
grid could not carry it. Fix: the offset is a function of the input on a 15-point grid (vin 0.1 to
0.8 V), the loop gain on the same grid; the difference is 0.0017 LSB (2.3 uV, code 28) at ff_hot and
0.0002 LSB (0.27 uV, code 32) at tt (signoff sim model at each corner, build/scratch/model_CORNER,
commit 99b9c7d).

**Vectors lost between analyses.** In the buffer deck, the values saved with let after the
operating point were gone after the ac analysis ("no such vector": ngspice makes a new current
plot). Fix: each analysis writes its own file (buf_op.txt, buf_ac.txt).

**wrdata on a sliced vector.** The transistors' readings were first written from the slice that
meas/inl.meas makes (vo = v(VOUT)[0,1023]): with wr_singlescale ngspice refused ("Option
'singlescale' not possible") after the 3-minute run, and without it a scratch deck showed wrdata
writing values past the slice's end. Fix: the deck writes the linearized v(VOUT) itself, and the
script takes its first 1024 points after checking that they lie on the uniform grid from 0.

**Icarus and strings.** A case statement on a string name gave "VVP ERROR: %cmp/u operand width
mismatch" at run time and let an unknown parameter name through silently; Icarus has no string
getc and no unpacked-array subroutine ports. Fix: an if-else chain of string compares, byte
indexing, and one interpolation function a table; tests/run-model checks that an unknown name, a
garbled line and a missing file are fatal.

## Milestone three: the datasheet and its plots

**A wrdata file name cut short.** In the stability bench's loop, `wrdata loop-s$state-c$c.txt`
wrote a file named `loop-s` (a scratch deck of an RC, ngspice 45): the minus sign ends the word
that ngspice reads as the file name. Fix: `loop_s{$state}c{$c}.txt`, with the variables in braces.

**The plots' Python had no matplotlib.** `make plots` first ran doc/plots.py with $(PYTHON_EXE),
which this machine sets to the kit tools' Python (it has the klayout module for layout_png.py, but
no matplotlib), and the script stopped on its import. Fix: the plots run under PLOT_PYTHON
(python3 by default, matplotlib from pip), and make plots checks the import first and says so.

**The FHSS plot and the model's figures looked for a deck's log.** doc/plots.py and
doc/datasheet_tables.py read each run's run.log, which a plain deck writes; a command bench (model,
fhss, the logic's) prints into command.log, so the first make plots after the merge left
isavo_fhss.png undrawn ("no run.log beside the channel table") and the tables would have shown the
model and the logic as not run. Fix: both read command.log where there is no run.log; the FHSS plot
was then drawn by doc/plots.py from the same make plots runs (build/plots/fhss, tree of 21e3dbc).

## Issue: supply loss and supply order

**A resistive or single-device load is too strong for the monitor's current budget.** The first
sizing of the VDDL-presence inverter took one W 0.42 / L 20 PMOS (gate on VDDL) as its load: a
scratch run of single devices read 0.1 uA at tt and 0.5 uA at fs_cold with VDDL up, against a
budget of a few tens of nA from VDDA (the i_powerdown row at ff_hot). Fix: ten in series (L 200),
6-59 nA over the corners; the VDDA-good comparator's sink is a 1/19 mirror of a reference drawn
from VDDL, so it adds 5-20 nA from VDDA only. ipd_ua at ff_hot: 0.112 (0.065 before). After the VDDA-good
compare was referred to VDDL through a follower (below), the cell alone draws 10-50 nA from VDDA
with VDDL up (a scratch deck of the cell at each corner, commit 52f5c8c), and ipd_ua at ff_hot is
0.116 uA (CI run of 52f5c8c).

**pok_l came out inverted.** The first output stage fed the inverse of the delay node d into the
VDDL NAND with oka: pok_l rose at once when VDDL returned and fell as d charged (scratch run of the
cell at tt). Cause: one inverter too few between d and the NAND. Fix: two inverters (MO1, MO5).

**The delay node kept its charge when VDDA fell.** With VDDA taken to 0 and VDDL up, pok_l stayed
high for 13 us at ss_cold: MND, which empties d, is driven from VDDA and has no gate drive once
VDDA is gone. Fix: oka enters the VDDL-domain NAND of the output stage (thick-oxide MO3P and MO3N),
so pok_l drops with VDDA whatever d holds.

**The monitor's own current peak during the 100 us fall.** The first cell (no hysteresis, nl read
by an L 1 inverter) drew peaks of 9-109 uA from VDDA during the 100 us fall over the corners, as nl
crept through the inverter's threshold. Fix: hysteresis (MPH shorts half the load once lok falls,
so nl snaps) and a long first inverter (L 4). The cell's peak is still 13-88 uA over the corners,
but only about 10 ns wide, at lok's own edge (fs_cold: 48 uA for 10 ns; scratch runs of the cell).

**The hysteresis was too strong at first.** MPH from VDDA straight to nl (W 0.42 / L 20) made VDDL
climb to 1.62 V at fs_cold before lok rose again, so the monitor could stay tripped at the low end
of VDDL. Fix: MPH shorts the upper five of the ten load devices instead; VDDL now returns lok at
1.16-1.39 V and trips it at 0.72-1.07 V on the way down.

**pok_l followed VDDL up while VDDL returned at ss_cold.** In the supply_order bench at ss_cold and
fs_cold the sequencer's READY and pok_l rose with VDDL at 27.5 us, before the monitor had held the
sequencer cleared: with VDDL below about 1 V, the thick-oxide PMOS of the output NAND (gate on
oka, at 0) is not yet on, the NAND's output floats low and the output inverter passes VDDL to
pok_l (0.83 V with VDDL at 0.83 V, a scratch run of the cell). The d_cosim bridge then read pok as
high, and the sequencer kept the state it had before the loss. Fix: MO6N, a thick-oxide NMOS from
pok_l to VSS gated by okb (high from VDDA while VDDL is lost or low), holds pok_l at 0 until the
monitor releases it; supply_order at ss_cold then read pok_hold_us 2.43 and no order miss.

**VDDA good followed VDDL one for one.** The first comparator (MPB W 2 / L 4, gate on VDDL) tripped
at VDDA = VDDL + |Vtp| + a little: 2.37-2.83 V with each corner's own VDDL, but 2.99 V (tt), 3.01 V
(fs_cold) and 3.14 V (ss_cold) with VDDL at 1.98 V (scratch runs of the cell, VDDA ramped against
a fixed VDDL). The specification lets VDDA sit at 3.0 V while VDDL is at 1.98 V (the crossing
x_fs_cold_3v0_l198): pok_l would have held the sequencer in reset in normal operation. Cause: the
reference was VDDL itself, and |Vtp| at -40 C is nearly the whole 1.02 V between the two supplies.
Fix: MPB's gate on gsh, VDDL less an NMOS follower at a few nA (MNF, MNS; about 0.65 V), and MPB
weakened to W 0.42 / L 20 to lift the trip back up: 2.09-2.66 V over the corners at VDDL 1.62 and
1.98 V, at least 0.34 V under 3.0 V. A wider MPB alone (W 10 to 40 / L 0.5) gained only 0.2 V
(2.95 V at ss_cold, VDDL 1.98 V), and a divider of four thin PMOS diodes was too weak at -40 C to
hold its tap against MPB's gate coupling.
Found on the way, left as it is: with the follower, VDDA good is asserted late. In supply_order at
tt, ag rose 1.4 us after VDDA reached 3.3 V (READY 7.4 us after VDDA in range, 5.9 us before the
change; 11.0 us at ss_cold): VDDA's ramp couples gsh up through MPB's gate, and only MNS's few nA
bring it back down. The delay is on the safe side (pok_l later, never earlier); on a VDDA fall the
coupling pulls gsh down and MNF restores it at once.

## Issue: wake-up under mismatch

The output switch's gates now reach their rails before READY (design review MR10). Before the
change, at ss_cold gp came within 50 mV of 0 V only 0.50 us after READY, and at tt 0.05 us before
it (wakeup deck of 5010092 with the gates saved, signoff sim at each corner, scratch). The design is
now three phases in isavo_outsw: a boost (MLB through MBS, about 1.3 uA at tt) lifts gn through the
dead zone until MT sees it near MSN's threshold; the soft ramp of review MR3 (MLP, about 0.12 uA)
closes the NMOS half while VOUT follows vo; a comparator (MC1-MC4, gn against VDDA, trips about 80
mV under VDDA) then latches gn to VDDA through MHN and lets MHP pass MHL's 1.3 uA from gp.

**A faster PMOS gate alone overshot.** Doubling or tripling gp's current (MLN W 0.84, 1.26) brought
gp to 0 V 0.72 and 0.79 us before READY but overshot by 92.6 and 261 mV at ss_cold (scratch runs on
5010092, netlist edited in build/). Cause: the PMOS half conducts once gp is under vo less its
threshold, wherever vout is; faster, it closed while vout was still 0.6-0.8 V under vo, the collapse
of review MR3 on a smaller scale. Fix: gp is pulled only once gn is within about 80 mV of VDDA, when
the NMOS half has brought vout to vo (comparator).

**The comparator's input slowed gn.** With the gn-side input W 4 / L 1 the ramp ran about 12% slower
(the gate added about 10% to gn's capacitance): ready margin 0.31 us at ss_cold against 0.43 before
(scratch). Fix: W 1.68 / L 1 against a W 0.42 reference, and MHN to latch gn: 0.37 us (scratch).

**Larger mirrors ran faster and overshot.** MDP W 8 / L 2 with MLP W 0.84 / L 8 (4x the area, the
same W/L) gave a ramp about 12% faster than W 0.42 / L 4 and 35.0 mV of overshoot at ss_cold
(today 29.6; scratch). Fix: MLP W 0.74: 26.8 mV (signoff sim wakeup ss_cold, commit 81cdb9f).

**A hard pull on gp kicked VOUT out of the band.** With MHP straight to VSS, gp fell in tens of ns
when the comparator tripped and MSP's gate charge, returned through the closed switch faster than
the buffer follows, took VOUT over 1 LSB: t_wake 3.57 us at tt instead of 3.36, ready margin 0.73 us
instead of 0.94 (signoff sim wakeup tt, commit 81cdb9f). Fix: MHP in series with MHL (10x MND):
0.90 us (scratch), gp still at 0 V 0.73 us before READY.

**The mismatch run's spread is the bias current's.** On commit 3126536 (no boost) the 10-sample run
at ss_cold read ready_margin 0.21-0.55 us (sigma 0.13): met, but the least sample only 0.11 us over
the row. MLP and MDP at 4x more area again (W 1.48 / L 16, W 16 / L 4; scratch run, 10 samples) left
sigma at 0.13 us, and the full-scale step with the switch closed spread over 0.77-1.18 us at the
same samples: the spread comes from ib2 itself (the beta multiplier's mismatch), which sets every
current of the wake-up. Fix, within the switch: the boost removes the dead zone, 0.3-0.4 us of the
ramp at the slow corners, so the margin left over the spread grows; the bias is not changed.

Figures (signoff sim, commit e1a2bc2, one corner at a time): ready_margin 0.996, 0.852, 1.431,
0.760, 1.212 us at tt, ss_cold, ff_hot, fs_cold, fs_hot; t_wake 3.305, 3.449, 2.869, 3.541, 3.089 us;
overshoot 20.6, 24.8, 19.0, 20.3, 15.0 mV (before: 25.9, 29.6, 28.2, 19.1, 22.9); gates at their
rails (gate_margin_us) 0.989, 1.029, 1.141, 0.760, 1.332 us before READY; code step at READY
(t_step_ready_us) 0.668, 0.968, 0.469, 0.788, 0.599 us. Mismatch at ss_cold, 10 samples
(`--samples 10 -j 2`, same commit): ready_margin least 0.649 us (sample 7), mean 0.817, sigma
0.102; gate_margin 0.828-1.152 us; t_step_ready 0.858-1.178 us; overshoot 19.1-35.5 mV (mean 27.3;
no mismatch run of the former switch to compare). Other benches on e1a2bc2: settle tt 0.570 us
(unchanged); supply ff_hot ipd 0.0698 uA (was 0.0651: the new devices' leakage at 125 C), vout_pd
3.19e-5 mV, iactive 383.9 uA (was 379.6); supply tt iactive 203.3 uA (was 200.3: the comparator's
tail and the sense currents, awake only); stability tt pm_open 88.75 deg, phase margins unchanged;
system tt 0 misses.

## Issue: CI on any machine

**Where CI's CPU time went (design review MR8).** The CI run of 5010092 (`bash .ci/run` on a clean
clone, beside other work on the 8-core machine) took 7026 CPU-s (117 CPU-minutes: 6951 s user, 75 s
system) in 1778 s; it failed only at tests/run-doc, for want of matplotlib. Its run folders' times
(start of each run to its last file, summed; the machine was loaded about twofold, so these are
wall, not CPU, seconds) put the INL bench's 35 runs at 38% (5362 s), the system bench's five at 24%
(3447 s, 689 s a run: ff_hot, fs_cold and ss_cold take longer than tt's 208 CPU-s), stability's 20
runs at 11%, vddl_off's 60 at 7%, then the ladder configuration, supply, wakeup, the two analog
faults, settle, startup, fhss, model and the flow at 1-3% each.

**The INL bench: a pseudo-transient.** The readings are static, so each code is now a
pseudo-transient: backward-Euler steps (Gear, maxord 1) of at most ts = 10 us with the
truncation-error control out of the way (trtol 1e6), the code stepping every tc = 5 ts, and the bit
lines made by B-sources, functions of time alone, so that no source breakpoint cuts the steps (a
pulse source's corner cuts the next step to a tenth). A code step is one Newton run from the last
code's state; the reading at n tc is interpolated between two steps of code n, at least two full
steps after its step. Single runs (signoff sim inl --samples 0 -j 1, CPU seconds user + system, the
old bench on 5010092 in a clean clone, the new on 5d7bedd, same machine and load):

| corner | old bench, CPU-s | new bench, CPU-s |
|---|---|---|
| tt | 68 | 35 |
| ss_cold | 66 | 37 |
| ff_hot | 89 | 263 |
| fs_cold | 174 | 80 |
| fs_hot | 72 | 37 |
| tt, 30 mismatch samples and the nominal run (-j 1 new, -j 2 old) | 2230 | 1123 |

What was tried on the way, each a scratch run of the same deck at the named corner (direct ngspice
on signoff's run.sp with `rusage`), and not taken:
- Steps of 1000 s (C/ts far below gmin), three a code: 24,634 Newton iterations and 33 CPU-s at tt
  against 26,684 (36 s) with four a code, same readings within 0.002 uV; but at fs_cold the run took
  406 s and at ff_hot more than 10 minutes. After many code steps (and after some quiet ones) the
  Newton run failed at the full step, the step was cut by 8 again and again down to 1e-6 s or less,
  and regrew by at most 2 a step, about 30 steps back to 1000 s. The step pattern fits the device
  models' predictor: each MOSFET's first guess at a step extrapolates its last step, and a step
  after a code step extrapolates the whole latch flip. A larger Newton limit did not help: itl4 =
  100 (1000 s steps, fs_cold) still ran over 5 minutes, itl4 = 50 (10 us steps, fs_cold, first 64
  codes) gave the same 8,303 iterations. Steps of 100 us, 10 us and 2 us at ff_hot (first 64 codes):
  27,877, 22,177 and 19,882 iterations with 229, 178 and 150 rejected steps: every length fails
  there; fs_cold (64 codes) took 11,058 iterations at 100 us and 8,303 at 10 us. 10 us was taken: at
  tt it costs 36.9 s against 36.4 s at 100 us, and it keeps the regrowth short. 2 us was not tried
  at the other corners for lack of time.
- Gear of order 2 instead of 1: 30,776 iterations against 26,684 (tt, 1 ms steps).
- Device bypass (`.options bypass=1`): 27 s instead of 40 s at tt, but a false operating point (V(0)
  = 1.10 V): not usable.
- The bit lines ramped over a whole step instead of within one: 45,579 iterations and 136 rejected
  steps against 26,684 (tt): a latch driven slowly through its threshold is harder for Newton than a
  step.
- Fewer matrix entries: the matrix is not the cost. At tt, of 39.7 s, device evaluation took 29.6 s,
  factoring 5.5 s and solving 1.5 s (3136 equations, 23,051 non-zeroes with KLU).
- A .dc sweep: not tried again (the notes of milestone one above).

The price is ff_hot: 263 CPU-s against 89 s, since most of its code steps fail Newton at the full
step. CI runs 31 INL runs at tt and one at each other corner, so the bench's share falls from about
2630 to 1540 CPU-s on this machine (the single runs above).

INL comparison, the old bench against the new on the same circuits: all five corners (signoff sim
inl --corner C --samples 0) and the 30 mismatch samples (signoff sim inl --corner tt --samples 30),
old on 5010092 in a clean clone, new with benches/inl.sp of 5d7bedd (unchanged since). Differences
in uV; the largest |dV(k)| is the largest difference of any single reading, with its code.

| run | inl_mv old (mV) | inl_mv new (mV) | new - old (uV) | largest reading difference, uV (code) | CPU-s old / new |
|---|---|---|---|---|---|
| tt | 0.1718456 | 0.1718616 | +0.016 | 0.52 (64) | 68 / 35 |
| ss_cold | 0.1526086 | 0.1528235 | +0.215 | 2.84 (576) | 66 / 37 |
| ff_hot | 0.1866980 | 0.1866906 | -0.007 | 0.09 (768) | 89 / 263 |
| fs_cold | 0.1816048 | 0.1816616 | +0.057 | 0.46 (64) | 174 / 80 |
| fs_hot | 0.1744362 | 0.1744431 | +0.007 | 0.37 (64) | 72 / 37 |
| tt sample 1 | 0.3760767 | 0.3760855 | +0.009 | 0.41 (64) |  |
| tt sample 2 | 0.2254746 | 0.2254683 | -0.006 | 0.58 (64) |  |
| tt sample 3 | 0.2681569 | 0.2681764 | +0.020 | 0.55 (64) |  |
| tt sample 4 | 0.1964011 | 0.1964181 | +0.017 | 0.51 (64) |  |
| tt sample 5 | 0.3881454 | 0.3881767 | +0.031 | 0.77 (64) |  |
| tt sample 6 | 0.2916912 | 0.2916874 | -0.004 | 0.54 (64) |  |
| tt sample 7 | 0.4131963 | 0.4131984 | +0.002 | 0.70 (64) |  |
| tt sample 8 | 0.1874904 | 0.1874778 | -0.013 | 0.67 (32) |  |
| tt sample 9 | 0.2069452 | 0.2069589 | +0.014 | 0.49 (64) |  |
| tt sample 10 | 0.2113557 | 0.2113669 | +0.011 | 0.42 (64) |  |
| tt sample 11 | 0.2190073 | 0.2190090 | +0.002 | 0.73 (64) |  |
| tt sample 12 | 0.2852886 | 0.2852572 | -0.031 | 0.66 (64) |  |
| tt sample 13 | 0.2209337 | 0.2209541 | +0.020 | 0.53 (64) |  |
| tt sample 14 | 0.2520018 | 0.2520048 | +0.003 | 0.52 (64) |  |
| tt sample 15 | 0.2597174 | 0.2597183 | +0.001 | 0.73 (64) |  |
| tt sample 16 | 0.2570294 | 0.2570059 | -0.023 | 0.51 (64) |  |
| tt sample 17 | 0.2313381 | 0.2313397 | +0.002 | 0.55 (64) |  |
| tt sample 18 | 0.3389639 | 0.3389769 | +0.013 | 0.46 (64) |  |
| tt sample 19 | 0.3275118 | 0.3274991 | -0.013 | 0.30 (64) |  |
| tt sample 20 | 0.2250047 | 0.2250076 | +0.003 | 0.51 (64) |  |
| tt sample 21 | 0.2625406 | 0.2625213 | -0.019 | 0.37 (64) |  |
| tt sample 22 | 0.2188903 | 0.2189193 | +0.029 | 0.77 (64) |  |
| tt sample 23 | 0.3359058 | 0.3359213 | +0.015 | 0.50 (64) |  |
| tt sample 24 | 0.3815357 | 0.3815180 | -0.018 | 0.41 (64) |  |
| tt sample 25 | 0.2357921 | 0.2357602 | -0.032 | 0.67 (64) |  |
| tt sample 26 | 0.2104354 | 0.2104386 | +0.003 | 0.51 (32) |  |
| tt sample 27 | 0.2396884 | 0.2396652 | -0.023 | 0.53 (64) |  |
| tt sample 28 | 0.2634641 | 0.2634509 | -0.013 | 0.63 (64) |  |
| tt sample 29 | 0.3347461 | 0.3347486 | +0.003 | 0.51 (64) |  |
| tt sample 30 | 0.2237009 | 0.2237029 | +0.002 | 0.56 (64) |  |

largest |inl_mv difference| 0.215 uV; largest single-reading difference 2.84 uV

Every corner's inl_mv and every sample's agrees with the old bench within 0.22 uV (ss_cold; within
0.032 uV at tt and in every sample), the worst codes are the same, and no single reading moves by
more than 2.84 uV (ss_cold, code 576, an MSB step; elsewhere 0.77 uV or less, at code 64): most likely the old bench's 5 us holds left the largest steps a little short of
final (not checked further). The samples' mean, sigma and largest are unchanged (0.2696, 0.0634 and 0.4132
mV). The model bench, which runs benches/inl.sp itself, reads inl_err_lsb = 0.00013 LSB (code 32) at
tt against 0.00033 LSB (code 64) in the CI run of 5010092: the model now agrees better with the
transistors' readings, whose code-64 residue is gone (signoff sim model at tt on 222b0ed, 55 CPU-s).

**The system bench: CLK without breakpoints.** CLK was a pulse source; each of its four corners a
cycle is a breakpoint, after which ngspice cuts the step to a tenth and grows it back by doubling,
about 1540 cycles in the 154 us run. It is now made on the event-driven side, a NOR gate fed back on
itself with 50 ns delays (held by a release line for the first picosecond) through a bridge with the
same 1 ns edges at the same times, scaled by VDDL as before; the macro's own pins are unchanged. The
first try held the gate with its release high at t = 0, and the event-driven operating point did not
converge ("Too many iteration passes in event-driven circuits", the run aborted): the release now
starts low and is inverted. The 10 ns step limit stays: with 50 ns (a toy deck of the same clock)
the bridge's 1 ns edge was no longer resolved: CLK's crossing, read from the run's points,
moved from 50.5 to 52.5 ns, past EN's change 2 ns after the edge. Single runs, CPU-s old / new:
203 / 158 at tt, 222 / 190 at ss_cold (the slowest corner; old on 5010092, new on 222b0ed). Every
figure is the same to the printed digits (misses 0, each phase's checks, v0, v1023, the 14 codes,
READY's VOUT) but READY's time, 0.3 ns later (ready_us 4.30069 -> 4.30099 us at tt, 4.30079 ->
4.30109 us at ss_cold: CLK's bridge crossing moved within its edge), and the phase-A VREFH current,
81.272 -> 81.273 pA at tt and 67.202 -> 67.205 pA at ss_cold.

**vddl_off: KLU.** The bench had the extracted ladder without KLU. At fs_cold (the row's corner) 8.6
CPU-s against 9.3 s a run (old on 5010092, new on e0899bd), iref_ua 67.215 -> 67.221 pA, ivdda_ua
0.971 -> 0.971 nA, vout_mv unchanged: reading noise.

**CI's own step.** .ci/run now installs matplotlib from pip into the python3 that make calls when it
lacks it (with --break-system-packages where that python3 is Debian's, marked EXTERNALLY-MANAGED),
which the CI run of 5010092 lacked (tests/run-doc failed there), and prints its wall time and its
CPU time (user + system of itself and every child it waited for, from /proc/self/stat) at its end,
pass or fail. The install step was tried with an empty HOME on this machine (matplotlib 3.11.2 into
python3 3.11.7; tests/run-doc then passed 13 of 13), and matplotlib was uninstalled again.
benches/model/__pycache__ left the repository and is ignored.

**Not done in this issue, with what was seen.** The new CI's CPU time is estimated, not measured:
the run of 5010092 took 117 CPU-minutes; the INL runs save about 1090 CPU-s (2630 -> 1540 for the 35
runs, from the single runs above), the model bench's own INL run about 33 s, the system bench about
15-22% of its 1690 CPU-s (about 300 s), vddl_off about 45 s: about 93 CPU-minutes, over the aim of
60-70; with the new work's 50, about 143, over the issue's 120. Left for the next step, largest
first: the system bench (each run still has at least 15,410 steps from its 10 ns limit; feeding
d_clk to the logic directly, inside isavo_ctrl_x, would let the limit go, but another change adds a
pin there now); the stability bench (20 runs, about 11% of the CPU: each of its six passes solves
the operating point three times from cold, once by op and once inside each ac); the INL bench at
ff_hot (263 s of its 1500 s); settle, wakeup and startup keep their step limits, which their
measurements' definitions name (ISAVO measurements, section Measurements); supply's 20 ns limit
bounds vout_pd_mv, the largest |VOUT| over a window. How many jobs signoff runs at once was not
measured here and is left at its default (the cores).

**Second round (design review MR8): stability without the failing direct Newton runs.** Each of the
bench's 18 operating points a run (three a pass: the `op`, then one inside each `ac`) first ran the
direct Newton iteration to its limit of 300 iterations, failed, and was then found by dynamic gmin
stepping (every run's log at tt shows 18 gmin stepping runs for 18 operating points). Gmin stepping
starts afresh, so the failed iterations bought nothing: the bench now sets `.options noopiter` and
goes to gmin stepping at once. The results are the same bit for bit: every figure of every row and
every one of the 24 loop-gain files (loop_s*c*.txt, 4 runs x 6 passes) compared equal with cmp, at
all five corners, tt, ff_hot, ss_cold, fs_cold and fs_hot (signoff sim stability --samples 0 -j 1,
old bench on d6626c5, new with this change on top; the old runs' logs at ss_cold, fs_cold and fs_hot
also show 18 gmin stepping runs each; at ff_hot cload=50p pm_deg 62.162, ugf_mhz 2.6074, gm_db
18.545, pm_open_deg 87.49 both ways; at tt cload=50p pm_deg 63.965, ugf_mhz 2.1212, gm_db 19.466,
pm_open_deg 88.748 both ways; cload=50p pm_deg and pm_open_deg 66.028 and 89.54 at ss_cold, 62.691
and 88.545 at fs_cold, 64.332 and 88.674 at fs_hot, both ways). CPU-s (user + system) of the whole
sim, four runs (the corner and its three cload rows):

| corner | old bench | new bench |
|---|---|---|
| tt | 100.8 | 84.6 |
| ff_hot | 93.7 | 75.5 |
| ss_cold (old and new each beside another run) | 133.9 | 103.0 |
| fs_cold (old and new each beside another run) | 131.6 | 103.5 |
| fs_hot (old and new beside each other) | 113.3 | 87.7 |
| tt cload=50p, one run, ngspice directly on signoff's run.sp | 23.3 | 18.2 |

About 16-23% a run, 573 -> 454 CPU-s (about 2 CPU-minutes) over the 20 runs above, which are CI's
stability runs: far short of the round's 20 CPU-minutes. The rest of each run is the operating
points themselves (about 0.75 s each by ngspice's analysis times, 18 a run) and the 6 circuit
reloads by `reset`; the two `ac` sweeps of 201 points a pass cost roughly 0.1-0.3 s each (from the
analysis times, not measured apart). Not taken in the time: one operating point a pass (ngspice 45's
`ac` always solves its own operating point, and the `op` is only read for vo; reading vo after an
`ac` would need a probe device in the bench, which loads the node), and changing the gmin stepping's
own settings (a different path may land on a different solution, so the figures would need the full
comparison again). The INL bench's step pattern at ff_hot, vddl_off's 1 us step limit and fast ramp,
and the system bench's 10 ns step limit were not reached in this round and are still open.

**What the whole of CI cost after this issue.** The CI run of 52f5c8c (`bash .ci/run` on a clean
clone with an empty HOME, matplotlib uninstalled first, nothing else running on the 8 cores) printed
117.1 CPU-minutes (6931 s user, 95 s system) and 970 s of wall time, SIGNOFF PASS. That holds the
new work (the vddl_loss and supply_order benches at five corners with the monitor_gate fault, the
10-sample wakeup run at ss_cold and the wakeup deck's second wake-up) inside the baseline's 117 CPU-minutes, 2.9 under the issue's 120; the lasting budget
is 150. The review's 292 CPU-minutes for the baseline came from a slower run than this machine's;
its shares above are this machine's. What is left for the next issue to pay for its buffer and
noise runs: the INL bench at ff_hot, vddl_off's step limit and the system bench's 10 ns limit (the
items above), and the wakeup deck's 10 samples.

## Issue: the buffer class-AB, noise, model, layout

### The buffer rebuilt class-AB (design review MR11)

**The cause.** The class-A pull-up (Mld, 100 units of ib/4, 135 uA at tt) could only source its own
bias current, slower than the first stage slews; on a full-scale up-step the driver's gate collapsed
and needed about 80 ns to recover, so VOUT overshot by 54.8-153.4 mV (CI run of 52f5c8c). The
down-step, pulled by the NMOS driver, overshot by 0.00003 mV.

**The fix.** The first stage is unchanged (PMOS pair, folded cascode, wide-swing PMOS mirror). Its
output branch now carries a floating class-AB control (Monticelli): a PMOS Mabp and an NMOS Mabn in
parallel between the mirror's output np and the cascode's output nn. np drives a PMOS pull-up Mdp
(W 200 L 1), nn the NMOS pull-down Mdn (W 500 L 1, as the old driver). Two replica stacks set the
quiescent current by translinear loops: VDDA - vabp = VSG(Mbp2) + VSG(Mbp1) = VSG(Mdp) + VSG(Mabp),
vabn = VGS(Mbn1) + VGS(Mbn2) = VGS(Mabn) + VGS(Mdn). Each stack runs at one unit (1.25 uA at tt);
the floating pair is 2.75 times its replica at about 2.75 times the current (half of the branch's
6.9 uA), so Mdp and Mdn carry about 100 times the unit: 107 and 102 uA at tt, vo 0.9 V (scratch
operating point of the buffer with the bias cell, gm 1.34 and 1.87 mS). Two Miller paths, Cc1/Rz1
to nn and Cc2/Rz2 to np, each 1 pF with 10 kOhm, replace the single 2 pF. Power-down adds np and
vabp to VDDA and vabn to VSS.

Sizing runs (scratch deck: the buffer with the bias cell and the output switch into the 20 pF
load, vin stepped 0.1 to 0.7993 V by an ideal source with 5 ns edges; the switch's enable stepped
for the wake-up; loop gain T = -v(fb)/v(fbg) with 1 V injected at the break; all at tt unless
named):

| variant | output quiescent | up / down overshoot | wake-up overshoot | PM at 50 pF (least code) | VDDA current of the deck |
|---|---|---|---|---|---|
| replicas Mbn2 W 10, Mbp2 W 4 (about 50 uA) | about 50 uA | 2.3 / 6.7 mV | 19.7 mV | 54.5 deg | 118 uA |
| Mbn2 W 5, Mbp2 W 2 (about 100 uA), taken | 102-107 uA | 0 / 0 mV | 13.5 mV | 63.9 deg | 164 uA |
| the same, output pair doubled (about 200 uA) | about 200 uA | 0 / 0 mV | 9.0 mV | 72.2 deg | 266 uA |

The step overshoot was gone with the first class-AB cut; the wake-up overshoot was not.

**Design failure: the wake-up overshoot is the buffer's load step, not its slew.** At wake-up the
output switch closes onto the pin at 0 V while vo already sits at its final value. The switch's
NMOS half closes as a source follower at its soft ramp's rate S (about 2.9 V/us with MLP W 0.74 L 8),
so the buffer sources C S, about 55 uA into 20 pF, at nearly constant vo (within 0.3 mV). When
VOUT reaches vo the switch's current stops within Delta t, about 0.15 us, and the closed loop, whose
output impedance is inductive below its unity gain (L = 1/(gm2' wu)), lets vo overshoot by about
C S / (gm2' wu Delta t): 20 mV at tt with the first cut (scratch deck above; the same mechanism read
20.6 mV at tt on the class-A buffer in the CI run of 52f5c8c). Delta t itself goes as 1/S, so the
overshoot goes as S squared, and only as the first power of the output stage's current. Fix: the
output stage at about 100 uA, and the soft ramp slowed: MLP W 0.74 L 8 -> L 14 (about 0.07 uA into
gn at tt, 6 times the area of a W 0.42 L 4 device) and MLN L 4 -> L 7, so that the PMOS half keeps
step with the NMOS half (with MLP alone slowed, fs_hot read 7.7 mV, the fast PMOS half then closing
first; 3.6 mV with both). Scratch deck, same conditions:

| corner | wake-up overshoot | up / down overshoot | PM at 50 pF (least code) | loop gain at vo 0.2 V | VDDA current of the deck |
|---|---|---|---|---|---|
| tt | 5.1 mV | 0 / 0 mV | 63.9 deg | 104.9 dB | 164 uA |
| ss_cold | 4.8 mV | 0 / 0 mV | 65.2 deg | 111.4 dB | 87 uA |
| ff_hot | 5.0 mV | 1.4 / 1.4 mV | 63.4 deg | 79.1 dB | 345 uA |
| fs_cold | 4.2 mV | 0 / 0 mV | 64.2 deg | 110.3 dB | 125 uA |
| fs_hot | 3.6 mV | 0.2 / 0.02 mV | 64.6 deg | 91.0 dB | 238 uA |

The loop gain at vo 0.2 V falls to 79 dB at ff_hot, where Mdn's 0.2 V of VDS is near the edge of
saturation at 125 C; at 79 dB the gain error at 0.2 V is about 22 uV, far inside the INL budget.

**Design failure: READY before the switch's gates reach their rails.** The slower ramp takes gn
longer from where the NMOS half has brought VOUT to vo up to the comparator's trip 80 mV under
VDDA. With the old counts (10, 20, 40) the wakeup bench read gate_margin_us 0.262 at tt, 0.328 at
ss_cold and -0.134 us at fs_cold (gates at the rail after READY; row gates_before_ready, limit
0.2 us; signoff sim wakeup on 383e75d). Two fixes were tried:
- A late boost into gn (scratch): a sense NMOS with its source on vo, which turns on once gn is a
  threshold above vo, switching a 1.3 uA source into gn. With the sense at W 0.84 L 0.5 the gates
  came 0.6-0.8 us earlier but the boost began before VOUT reached vo: the overshoot rose to
  14.2 mV (tt) and 10.8 mV (fs_cold). With a long, weak sense (W 0.42 L 4 or L 8 against 1.3 uA)
  it never tripped before the comparator. Not taken.
- The sequencer's counts, taken: C_READY 40 -> 45 read READY 5.03-5.05 us after EN in two
  ctrl_bench scenarios (failures 2, the bench's 5 us check), so the counts became 8, 18, 44: the
  bias gets 0.8 us (its start-up is 0.26 us at worst, startup bench), the buffer still 1.0 us
  before the switch, and READY 4.4 us after bias_en, within 5 us of EN (ctrl_bench failures 0,
  ready_rises 7, on dc8864d). The wakeup bench on dc8864d: gate_margin_us 0.862 (tt), 0.928
  (ss_cold), 0.465 (fs_cold); overshoot_mv 5.24, 4.74, 4.33; t_wake_us 3.305, 3.726, 3.469.

**The rows' failing cases.** overshoot_up fails on the class-A buffer (54.8-153.4 mV, CI run of
52f5c8c). overshoot_dn failed on a scratch copy of the class-AB buffer with both Miller
capacitors at 0.25 pF (down 174.8 mV, up 274.0 mV at tt, scratch deck above). wakeup_overshoot
failed with the class-AB buffer and the old soft ramp (MLP L 8, MLN L 4): 13.5 mV at tt (scratch
deck above); the class-A buffer read 15.0-24.8 mV in the CI run of 52f5c8c. pm_wide is a stretch
row (printed).

**Design failure: 50 deg at 100 pF.** With 1 pF in each Miller path, the stretch row pm_wide
read 50.2 deg at ff_hot and 52.9 deg at ss_cold with 100 pF on VOUT (signoff sim stability on
dc8864d; at 50 pF 60.4 and 64.3 deg). Fix: 1.3 pF each (MIM W = L = 25.5 um): 58.8 deg at ff_hot
and 61.1 deg at ss_cold with 100 pF, 68.9 and 71.7 deg with 50 pF; the loop's unity gain at
ss_cold with 20 pF is still 1.33 MHz, over the plan's 1.3 MHz (signoff sim stability after the
change). The wake-up overshoot rose about as the unity gain fell: 5.24 -> 5.85 mV at tt, 4.33 ->
4.82 mV at fs_cold (signoff sim wakeup); a scratch run of the same change read 5.15 -> 5.76 mV at
tt, 5.01 -> 5.67 mV at ff_hot and 4.82 -> 5.42 mV at ss_cold. So pm_wide's failing case is the
1 pF compensation.
### Ladder wire resistance (design review MR14)

**The ladder's wires had no resistance in any run (design review MR14).** Extraction is capacitance
only (tool notes), so the reference buses, the channel tracks and their risers were ideal wires in
every signoff run, and the layout script's "0.013 mV" of wire resistance came from a scratch run
that nothing reproduced. `make ladder-wires` (outside CI) now measures them: layout/ladder_wires.py
reads the GDS of a fresh `make layout` with KLayout's Python module, finds each bus, track, riser,
strap and stub with its cuts, takes the sheet and cut resistances from the kit's
ngspice/r+c/res_typical__cap_typical.spice (met1 and met2 0.125, met3 and met4 0.047 ohm/sq; mcon
9.3, via1 4.5, via2 and via3 3.41 ohm a cut), and adds them as 326 resistors (328 with the second
pins below) to a copy of the cells.spice of a `signoff sim ... inl --corner tt` run, matching every
via of the layout to one device terminal of the extracted netlist through the placement map; the
run's own deck then runs again on that copy. It refuses (a "no figures" line, exit 1) when layout,
map and netlist do not match one to one: tried with the msb_contact fault's drawing (a missing via1:
"layout taps and netlist terminals differ: RT7A in"), a netlist without the ladder, a cut placement
map and a netlist with one segment moved to another track. The bus's figure agrees with a hand
count: 201 um of metal4, 3 um wide, is 67 squares, 3.149 ohm.

What it found (make ladder-wires on 7e1af0a, the buses fed from the left end only):
- each bus 3.149 ohm end to end; from its pin to its farthest switch 3.03 ohm (VREFH, 21 switches)
  and 3.10 ohm (VREFL, 23), 0.143 ohm between neighbouring switches (4.56 um pitch); each switch's
  source path to its bus (via1 cuts and strap, via2, metal3 riser, via3) 9.20 ohm on VREFH and 9.67
  on VREFL, the same for every switch of a bus;
- each switch to its unit along its track (drain path, metal2 track, metal1 stub): 36.9-61.4 ohm
  for the MSB legs, 33.7-40.0 for the R-2R legs; between the two units of a leg (mt, mb, mx tracks)
  19-53 ohm for the MSB legs and 63.5-86.4 ohm for the R-2R legs; the unit ends to vlad's pin
  6.7-11.4 ohm (the vlad track, 3 um wide, 4.7 ohm along its taps). Each MSB leg (switch to vlad,
  about 190 kohm: four 207.5/1.41 um segments at the kit's 325 ohm/sq) carries 86-104 ohm of wire:
  its spread is about 1e-4 of a leg.
- INL at VOUT, tt: 0.17186 mV capacitance only, 0.19714 mV with all the wires (+25 uV), 0.19526 mV
  with the buses and their risers alone (+23 uV). A scratch run on the same copy with every bus
  resistor set to 1 uohm gave 0.17378 mV (+2 uV): the tracks' series resistance is a fixed, small
  leg error; the buses' drop moves with the code, since which legs draw current from VREFH and from
  VREFL changes with it.

**Fix: each bus fed from both ends.** layout/isavo_ladder.tcl puts a VREFH and a VREFL pin at each
end of its bus (one port each, both labels on one metal4 polygon); the level above feeds both. The
figures take both pins as the port's node, so they assume the macro's assembly (later work) joins
the two ends with a feed much lower than the bus's 3.1 ohm. The farthest switch is then 0.78 ohm
from its pins. signoff run signoff/isavo_ladder.toml on 4c51d9b: SIGNOFF PASS (DRC, LVS, pex,
ladder_inl 0.0952 mV at its worst corner as in the CI run of 52f5c8c, the msb_contact fault caught;
185 CPU-s, 54 s wall). make ladder-wires on 4c51d9b: 0.17186 mV capacitance only, 0.17950 mV with
all the wires (+7.6 uV), 0.17760 mV with the buses alone (+5.7 uV); the target took 195 CPU-s (user
+ system), 132 s wall. The layout script's comment now quotes these runs.

### Noise (design review P3)

**The kit in ngspice's .noise (scratch deck, not committed).** Each element alone, from an ideal
source into 1 pF, at tt and 25 C, read at 1 kHz (flat), densities in V^2/Hz (`set sqrnoise`):
- res_high_po, the ladder's unit (W 1.41, L 415 um): 95.76 kOhm (1 V over its current),
  39.708 nV/rtHz, sqrt(4kTR) to the five digits printed. The kit's poly resistors make thermal noise
  (their 1/f term is zero).
- nfet_g5v0d10v5 W 40 nf 4 L 0.5 (a ladder switch) at 0.1 V, gate 3.3 V: the kit gives
  -1.811e-18, against 4kT Ron = 9.438e-19 (Ron = 1/gds + Rd + Rs = 50.76 + 3.28 + 3.28 ohm, Rd and Rs
  the model's rsh times nrd, nrs): -1.92 times the truth. The output switch's NMOS (W 60 nf 12) at
  0.2 V: -9.357e-19 against 6.543e-19 (-1.43 times). Its PMOS (W 120 nf 24) at 1.6 V, gate 0:
  4.793e-18 against 5.784e-18, 17% low and positive, so a sign check alone would not catch it.
- Cause: the g5v0d10v5 cards are BSIM4 version 4.5 with the holistic thermal noise (tnoimod 1),
  which ngspice evaluates with its BSIM4v5 code: channel noise 4kT (T1^2 - theta^2 T0^2)/IdovVds,
  T1 = beta (gm + gmbs) + gds, T0 = gm + gmbs + gds, with theta = rnoib (1 + (Vgsteff/EsatL)^2
  tnoib Leff) not clamped at 0.9 (the clamp came in 4.6.2). At a 3.3 V gate theta is about 1.8, so
  wherever gds outweighs gm the channel noise is negative: a W 10 L 0.5 NMOS at vgs 3.3 V read
  -2.37 x 4kT gds at vds = 0, stayed negative up to vds = 0.65 V, and in saturation (vds 3 V) read
  11 times 8kT gm/3. theta also scales one of the drain and source resistors' terms (divided by
  about 100 for the switch above), so the whole device's term is wrong, not only its channel's.
- Fix, in benches/noise.sp: every MOS at rest (|vds| under 1% of vdsat, read in a first .noise run
  of the kit as it is) gets `altermod rnoia = 0` and `altermod rnoib = 0` on its own model (each
  instance has its own model copy; `reset` restores them before the next code). Its channel noise
  is then 4kT gds^2/IdovVds and its resistors' 4kT/R are plain: the same three elements read
  9.206e-19, 6.378e-19 and 5.600e-18, 2.5%, 2.5% and 3.2% under 4kT Ron. ngspice refers these terms
  to VOUT with the same adjoint solution as the kit's own, so each is 4kT Ron times that device's
  own transfer to VOUT. In the bench at tt, code 0, the output switch's corrected term is 6.46e-19
  V^2/Hz at VOUT, against 6.54e-19 for its NMOS alone above (its PMOS is off at 0.2 V, and the
  20 pF load is 17.7 kOhm at 450 kHz, so the transfer is about 1). Every other device keeps the
  kit's noise, however large; the amplifying devices are in saturation, where theta is under
  beta and the kit's term is positive.
- In this circuit the correction moves little: 291-313 MOS are at rest at each code (88 conducting
  ladder fingers of the extracted ladder and 4 idle ones, both output switch transistors, the
  shifters' footers, keepers and rail devices, the monitor's and the register outputs' rail
  devices), and the kit's reading at 450 kHz is 118.628 nV/rtHz at tt, code 0, against 118.638
  corrected (noise bench, tt, commit 18c7519): the switches sit in series with 96 kOhm legs or
  with the load. The bench still refuses any negative or nan term, so a switch that escapes the
  rule refuses the figures rather than lowering them.

**ngspice 45, met while building the bench** (not yet in the tool notes). A .noise whose input
source has no AC value fails its operating point with "doAnalyses: Too many iterations without
convergence", not with a word about the source. `altermod DEVICE p1=v1 p2=v2` applies only the
first parameter, and `altermod` on a name that matches nothing says nothing: one parameter a line,
checked by its effect. Per-generator curves (the last .noise argument) make about 9400 vectors
here, and each vector look-up in such a plot costs about 3 ms, as does a `let` into it: the
measurement works in a small plot of its own and reads each device's total once, at 450 kHz. A
list variable holds about 1000 words (`set: too many args` past that): names are read in lots of
400. Inside backquotes `$var` is substituted and `{$var}` is not; an `if` does not substitute
`@{$d}[vds]` (take it into a vector with `let` first). Each `reset` here costs about 3.7 s, the
first load 5.7 s, an operating point 1.4-1.7 s.

**Figures** (noise bench, `signoff sim signoff/isavo.toml noise --samples 0`, commit 18c7519; tt
is the run of `make build/plots/noise_tt` that doc/isavo_noise.png is drawn from). Densities at
VOUT in nV/rtHz, the integral over 1 kHz-1 MHz in uV rms, L_dac in dBc/Hz; the row noise_ldac
allows -110 dBc/Hz, 146 nV/rtHz at code 0 (13.8 kHz/mV), 338 at 512, 577 at 1023.

| corner | code 0: 1k / 10k / 100k / 450k | 450k at 512 / 1023 | integral 0 / 512 / 1023 | L_dac 0 / 512 / 1023 | ldac_dbc |
|---|---|---|---|---|---|
| tt | 755.1 / 289.6 / 145.2 / 118.6 | 119.5 / 120.3 | 131.6 / 132.7 / 133.6 | -111.79 / -119.04 / -123.61 | -111.79 |
| ss_cold | 653.2 / 253.1 / 131.5 / 109.4 | 111.1 / 112.9 | 119.6 / 121.7 / 123.9 | -112.50 / -119.68 / -124.16 | -112.50 |
| ff_hot | 924.5 / 350.1 / 167.5 / 132.5 | 132.8 / 132.9 | 150.0 / 150.4 / 150.5 | -110.82 / -118.12 / -122.75 | -110.82 |
| fs_cold | 665.8 / 255.0 / 127.3 / 103.9 | 104.8 / 105.8 | 115.4 / 116.6 / 117.7 | -112.94 / -120.18 / -124.73 | -112.94 |
| fs_hot | 849.4 / 326.9 / 166.0 / 136.4 | 137.2 / 137.7 | 150.6 / 151.5 / 152.2 | -110.57 / -117.84 / -122.44 | -110.57 |

The row is met at every corner on today's class-A buffer, by 0.57 dB at fs_hot and 0.82 dB at
ff_hot (code 0, where the tank is steepest); the density is nearly the same at every code, so the
worst code is always 0. CPU seconds a corner (user + system of signoff sim, nothing else on the
machine but one other run): tt 30.3, ss_cold 32.9, ff_hot 33.6, fs_cold 36.1, fs_hot 33.1, about
2.8 CPU-minutes for CI's five.

**Which devices dominate** (the same decks, each with a `write` of its 450 kHz terms added:
scratch runs of build/plots/noise_tt's and fs_hot's run.sp). At 450 kHz, share of the density's
power, the same within 0.2% at codes 0, 512 and 1023:

| device (isavo_buf unless named) | tt | fs_hot |
|---|---|---|
| XMs1 + XMs2, the folded cascode's current sinks (NMOS 11 x W 3 L 2) | 56.8% | 54.5% |
| XRf1, XRf2, XRg1, XRg2, the feedback divider (4 x about 48 kOhm) | 21.6% | 23.2% |
| XMt1 + XMt2, the PMOS mirror's lower pair | 7.4% | 7.6% |
| XMp1 + XMp2, the PMOS input pair | 7.2% | 7.4% |
| the ladder's resistors (its output resistance) | 5.5% | 5.9% |
| isavo_bias | 1.0% | 0.7% |
| the output switch; the ladder's switches; the bench's 10 ohm | 0.005%; 0.001%; 0.005% | |

The buffer makes 93.5% of the noise and its current sinks more than half: their noise reaches the
input scaled by their gm over the input pair's, and the kit's holistic model gives 3.3 V NMOS at
high overdrive a large excess factor (11 times 8kT gm/3 in the sweep above; not measured for these
devices at their own bias). For the class-AB rebuild (margin under 1 dB at fs_hot and ff_hot):
less gm in the folded cascode's sinks (longer, lower-overdrive devices) or more in the input pair,
and a lower-resistance divider, are where the dB are. The 1/f corner is near 100 kHz (755 nV/rtHz
at 1 kHz at tt, code 0).

**The row's failing case, run once each** (scratch copies of the working tree between commits
c4e75d5 and e8233c8, the bench as committed in e8233c8, tt): (1) the four divider units 4 times long (W 1.41, L 828 um, the same ratio): 158.6 nV/rtHz at
450 kHz and ldac_dbc = -109.26 at code 0, "row noise_ldac, missed on the schematic: -109.264 dBc/Hz
(at most -110) at tt". (2) The bench with the switch correction left out (no altermod): the
measurement refused at code 0, "term onoise.m.xdut.xopen.xlad.x0.msky130_fd_pr__nfet_g5v0d10v5 at
code 0 is negative or not a number; no figures", and signoff reported the row not measured (exit
code 1): the kit's reading never reaches the row.

### Noise margin of the class-AB buffer

**Design failure: 0.7 dB of margin.** On the class-AB buffer (f3e32ec, the first stage and
divider unchanged) the noise bench read ldac_dbc -110.67 dBc/Hz at fs_hot and -110.88 at ff_hot
against the row's -110 (signoff sim noise on d18b6b6); the folded cascode's sinks Ms1 and Ms2 gave
57 % of VOUT's noise power at 450 kHz and the feedback divider 22 % (noise section above). Fix:
the sinks and their mirror (Ms1, Ms2, Mnb, Mnb2) from L 2 to L 4 at the same W, so their gm falls
about 22 % at the same current (115 against 148 uS at ss_cold, scratch operating point; the fold
nodes keep 80 mV over the sinks' saturation voltage there, 0.185 V against 0.106 V), and the
divider's four units halved (L 207 -> 103.5 um, about 24 kOhm each), which halves its noise and
doubles its current (9.4 uA at mid-scale, 16.6 uA at 1.6 V, taken by the class-AB pull-up).
After: ldac_dbc -112.43 dBc/Hz at fs_hot and -112.85 at ff_hot (signoff sim noise), the sinks
now 50 % (25.1 % each at every code at fs_hot), then Mt2 at 5.8 %; i_active 169.2 uA at tt
(supply bench); phase_margin 72.6 deg at 50 pF and pm_wide 62.1 deg at 100 pF at ff_hot
(stability); wakeup_overshoot 5.71 mV, gate_margin_us 0.864 at tt (wakeup). The divider units'
mismatch grows as 1/sqrt(L) (about 0.17 % a unit), which moves the gain, not the INL.

### The buffer drawn

**Placement.** layout/isavo_buf.tcl draws isavo_buf in six rows of the kit's generated devices, each
in its own guard ring, neighbouring rings overlapping (substrate ties around the NMOS, n-well ties
around the PMOS; Mabp and Mbp1, whose bodies are np and xp, in wells of their own 4 um away). Bottom
to top: the four divider units in one array of 24 segments (L 25.875 since the noise resize, four in series a unit), A B B A
(Rf1 Rg1 Rg2 Rf2) with a dummy unit on VSS at each end, Rt (six segments), Rz1 and Rz2, and Mdn (10
fingers of 50); the sinks Ms1/Ms2 (11 units each of W 3 L 4 since the noise resize, mirrored about the row's centre, where
Mnb and Mnb2 sit) between dummies; the cascodes Mc1/Mc2 (4 units of W 10 each, A B B A A B B A)
between dummies, then the class-AB NMOS stack, Mcb and the power-down switches; the bias mirror on
ib (Mpd 4, Mtail 11, Mpb1-3 spread through the tail) between dummies, Mbp2 and the PMOS power-down
switches; Mt1/Mt2 and Mt3/Mt4 (two units each, A B B A) between dummies; the input pair (two units of
W 16 L 3 each) in common centroid A B B A between dummies, Mdp (10 fingers of 20) and the two Miller
capacitors side by side. Wiring: drains and sources rise in metal3 to a channel of metal2 tracks
above their row, gates and ring ties drop to the channel below; each net's tracks meet on a metal3
trunk left of the rows, and the nine ports end their trunks on the top edge. The cell was 129.0 x
195.9 um, 24,940 um2 (signoff's isavo_buf.area_um2; make layout on commit b530850); with the
noise resize (sinks L 4, divider units L 103.5) and the 1.3 pF Miller capacitors it is 174.08 x
193.65 um, 33,428 um2 (signoff run signoff/isavo_buf.toml after the merge: SIGNOFF PASS, DRC and
LVS clean, buf_inl met at five corners, fault miller_via caught).

**DRC and LVS.** `signoff run signoff/isavo_buf.toml`: SIGNOFF PASS, DRC clean in KLayout and Magic,
LVS matched uniquely (51 devices a side once parallel units and series segments are merged; the
dummies are dropped as shorted devices, as the ladder's dummy units are, so the schematic has none),
row buf_inl met at the five corners, fault miller_via caught (commit b530850). Its CPU: make layout
1.6 s (ladder and buffer), signoff extract of the buffer 3.1 s, the whole run 65.9 s (17.6 s wall).

**The estimated wire loads are gone.** The Cw_* capacitors (20, 100, 10, 10, 10 and 20 fF on nn, vo,
fbg, f1, f2 and np) left the schematic; every bench simulates the extraction (1,405 fF of wiring in
351 capacitors). Summed over every capacitor that touches the net, the extraction gives nn 154 fF,
np 135 fF, vo 269 fF, fbg 19 fF, f1 and f2 84 fF (build/extracted/isavo_buf.spice of b530850): the
long tracks and trunks of a row-and-channel cell.

**Extraction against schematic, tt** (signoff sim, --samples 0; the schematic with its wire loads
on 383e75d, the extraction on this branch):

| figure | schematic | extracted |
|---|---|---|
| settle.t_settle_us | 0.431 | 0.4058 |
| settle.overshoot_up_mv, overshoot_dn_mv | -0.0002, -0.00004 | 0.00034, 0.0172 |
| stability.pm_deg at 1, 5, 20, 50, 100 pF | 81.7, 79.9, 73.2, 62.2, 51.0 | 79.2, 77.4, 70.9, 60.2, 49.1 |
| stability.pm_open_deg | 83.2 | 80.6 |
| stability.gm_db at 50 pF | 20.4 | 17.7 |
| wakeup.t_wake_us, overshoot_mv, t_step_ready_us | 3.509, 5.22, 0.528 | 3.509, 5.86, 0.503 |
| supply.iactive_ua | 167.5 | 167.4 |

The extraction costs about 2 degrees of phase margin at every load: the wiring on nn and np (about
150 fF each against the 20 fF estimated) adds to the output pair's gates. Not run here: the other
four corners of stability, where the locked row phase_margin (55 deg at 5-50 pF) has the least room.

**Row buf_inl.** The buffer's own nonlinearity: vo against vin over 0.1-0.8 V (vo 0.2-1.6 V), fb on
fbg, from its endpoint line: 0.00021, 0.00021, 0.00092, 0.00011 and 0.00066 mV at tt, ss_cold,
ff_hot, fs_cold and fs_hot (signoff run signoff/isavo_buf.toml, b530850), far under the plan's
0.12 mV for the loop-gain term. Its failing case, a scratch copy of the tt run: with Mt4 bypassed
(1 ohm from np to a2) and 200 ohm from vo to VSS, 0.757 mV; with Mt3 and Mt4 bypassed and 1 kOhm,
0.278 mV; both fail the row. Bypassing Mt4 alone gives 0.0078 mV: the loop gain is large enough that
only a gross fault reaches the budget.

**Planted fault miller_via.** Cc2's top-plate via3 left out of the script: LVS fails with 27 nets
against 26 (Cc2's top plate and Rz2's end on separate nets), caught (signoff run, b530850).

**Diffusion read from the wrong layer.** The script reads each generated device's diffusion back
with `select area`; in an NMOS cell the PMOS diffusion selects nothing, and `select bbox` then gave
0 0 0 0, so the drain and source vias of every NMOS sat 0.29 um apart (45 via1, 49 via2 spacing
errors). Fix: the diffusion layer is chosen by the device's type.

**Ring metal broken between neighbours (m1.2).** Rings overlap all but 0.06 um (the HV N implant
spacing, as on the ladder's switches), and the generator's metal1 on the bottom ring side ends
inside the ring: 0.11 um gaps between neighbours, 84 errors. Fix: metal1 painted along each ring's
bottom side, 0.1 um past it.

**A Miller capacitor's via3 beside its bottom plate (capm.2b, m3.3cd).** The top plate's strap came
down to metal3 0.3 um above the bottom plate, which must keep 1.2 um. Fix: via3 1.45 um above it.

**The gate via of a ten-finger device over a drain.** On Mdn (an even number of fingers) the gate
strap's via sat under the middle drain strip, its metal1 0.115 um from it. Fix: the gate via over
the first finger.

**Latch-up spacing on Mdn (LU.2).** Mdn's 50 um fingers were more than 15 um from a contacted tap:
the ring sides, shared between neighbours elsewhere, carry no contacts. Fix: the multi-finger
devices (Mdn, Mdp) stand alone and get contacts on their ring sides.

**Tcl integer division.** `$l / 2` with L = 1 gave 0 and put gate vias of the L = 1 devices 0.5 um
off, against their ring ties (m3.2). Fix: `/ 2.0`.

**The buf bench's sweep fell back to gmin stepping.** In 1 mV steps every step of the .dc failed
its Newton run and went through gmin stepping (86 s at tt); itl2 400 cured tt but not ff_hot, and
itl2 2000 brought it back at tt for every step (over 11 minutes). Fix: 10 mV steps, 71 readings
(1.2-1.5 s in ngspice at tt and ff_hot; inl_mv 2.127e-4 mV against 2.121e-4 mV in 1 mV steps at tt).

**The overshoot rows on the extraction.** settle.overshoot_dn_mv read 0.017 mV on the extracted
buffer, and signoff took it as mis-scaled (not measured); on the schematic both overshoots were
negative, which a lone max also refuses. Fix: the settle bench lists them in as_printed: they are
uV-level, of either sign, because the class-AB buffer does not overshoot.

### The model follows the circuit (design review MR12)

The model's buffer follows the circuit (design review MR12). Until now extract.py defined the
buffer's offset at 15 points as vin - vo beta (1 + 1/T), the residual of the model's own equation, so
row model_inl tested the ladder solve and the interpolation, not the buffer; the dynamics were one
pole (tau_settle), the wake-up a dead time chosen to land on t_wake, and a switch closed onto a
disabled buffer latched the pin at 0 V. Now every buffer parameter is a physical one taken from the
block runs (model/isavo_model.sv's header has the equations; ISAVO measurements, section model,
how each is read), and nothing in the extraction is a figure of today's circuit: it reads the
buffer's pins (vo, fb, fbg), vlad, the pin and the output switch's gates, so it re-fits unchanged to
a rebuilt buffer.

**The parameters at tt** (signoff sim signoff/isavo.toml model --corner tt --samples 0, tree of
commit e7b15d2; 80.8 CPU-s):

| part | parameter | tt | block run |
|---|---|---|---|
| static | beta | 0.5 (spread 9e-10 ppm) | buf_dc |
| static | vos (at vo 0.9 V) | 90.83 uV | buf_dc |
| static | 1/T(vo) = g0 + g1 vo + gk/(vo - vk) | g0 7.888e-7, g1 5.162e-7 /V, gk 4.740e-7 V, vk 0.1290 V; T 102.4 dB at 0.2 V to 114.7 dB, fit within 0.55% | buf_dc |
| static | E(vo) over 0.2-1.6 V | 1.60 uV | buf_dc |
| static | common-mode term (printed, not modelled) | 1.79 uV over the 0.7 V input range; the constant offset misses the points by 1.01 uV at most | buf_dc |
| ladder | tau_lad | 39.4 ns | buf_step |
| loop | wn/2 pi, zeta | 6.749 MHz, 1.214 (tau_d 57.2 ns, tau_2 9.7 ns; fit within 2.2% of the step) | buf_step |
| output stage | sr_up, sr_dn | 5.23 V/us, 9.29 V/us | wake |
| first stage | sr_int | 6.53 V/us (full-scale overshoots 111.0 and 0 mV, as the transistors') | wake |
| switch | sr_close, t_close | 3.03 V/us from 77.0 ns after out_en | wake |
| switch | t_full, dv_full | 1.012 us after out_en, -1.49 mV | wake |
| bias, pull-down | t_bias, tau_pd | 0.145 us, 28.9 ns | wake |

**Whether the common-mode dependence matters.** It is fitted as its own term and printed at each
corner (buf_cm_uv): 1.79 uV over the input range at tt, 1.13 at ss_cold, 3.81 at ff_hot, 1.77 at
fs_cold, 2.69 at fs_hot (model runs of e7b15d2 at each corner, table in ISAVO measurements,
section Model figures at every corner), a CMRR of about 112 dB at tt. A term linear
in vin is a gain error of a few ppm, which the endpoint fit of the INL removes whole; what is left is
its curvature, buf_vos_resid_uv (1.01 uV at tt, 0.65-2.32 uV at the corners, input-referred; the input LSB is 683
uV). So it does not matter at 0.3 LSB and the model keeps a constant offset; the figure stays printed
so that a rebuilt buffer shows whether its input pair's does.

**Why inl_err_lsb grew.** model_inl reads 0.000275 LSB at tt (code 533), from 0.000125 before
(model bench at tt, commit e8bef82, scratch run folder). The old offset table absorbed every
microvolt of the buffer's input difference at its 15 points; the constant offset and the fitted T
do not: the common-mode term's curvature and the loop-gain fit's 0.55% leave about 0.38 uV at the
pin. It is 0.00094 LSB at ff_hot, where the loop gain is lowest (81.5 dB at vo 0.2 V) and the fit's
error largest (1.9%), and 0.0023 LSB at fs_cold, at one code (176) where the transistors' staircase
reading stands 3.3 uV off its neighbours (0.00049 LSB at the next worst code); all far inside the
row's 0.3 LSB.

**The model's dynamics against the transistors' at tt** (same run; the wake block run against the
model through the same sequence, benches/model/isavo_model_wake.sv):

| | transistors | model | difference | row |
|---|---|---|---|---|
| full-scale up-step, settling to 1 LSB | 0.561 us | 0.518 us | 0.043 us | model_step_settle <= 0.1 us |
| full-scale down-step, settling | 0.489 us | 0.436 us | 0.053 us | model_step_settle |
| up-step overshoot | 111.0 mV | 110.2 mV | 0.82 mV | model_step_overshoot <= 5 mV |
| down-step overshoot | 0 | 0 | 0 | model_step_overshoot |
| wake-up, out_en to 1 LSB | 1.001 us | 1.021 us | 0.020 us | model_wake_settle <= 0.1 us |
| wake-up overshoot | 20.8 mV | 22.7 mV | 1.90 mV | model_wake_overshoot <= 5 mV |

The limits are what an integrator using the model needs: a settling or wake-up time within one 10
MHz clock (0.1 us), the unit the sequencer and its margin rows count in; an overshoot within 5 mV,
17.5 kHz of the tank at 1.6 V (3.5 kHz/mV), an eighth of the 150 kHz channel spacing. The rows are at
tt, as model_inl. The up-step's overshoot is what sr_int is fitted to, so its row checks that fit and
the 10 ns sampling; the settling times, the down-step and the whole wake-up are not fitted to.

**Each new row failed once where it should** (signoff sim model --corner tt, scratch copies of the
tree of af750df with one slip planted each): sr_up read at half its value in wake_params (a wrong
slew): model_step_settle missed, 0.241 us; sr_int set to the larger slew rate instead of fitted:
model_step_overshoot missed, 258.8 mV; the PMOS half's kick left out of the model:
model_wake_settle missed, 0.234 us; sr_close read twice as fast: model_wake_overshoot missed,
18.3 mV. The other rows were met in each.

**A symmetric first stage overshot three times over.** The first form took the first stage's slew
as the faster of the two measured slew rates (the down-step's 9.3 V/us), on the view that the output
stage limits only one way. A Python run of the equations on the wake run's steps (scratch, tt)
overshot the up-step by 374 mV against the transistors' 111 mV; 6.5 V/us gave 116 mV. Cause: the
down-step's steepest slope is not the first stage's limit (it falls fast at first and then settles
slower than the linear loop does), so no measured slope gives the first stage's. Fix: sr_int fitted
to the full-scale overshoots. The form's limit, from a scratch deck of the buffer block with steps
from code 0 to 256, 512, 768 and 1023 at tt: the transistors overshoot 0, 17.2, 65.9 and 111.6 mV,
the equations with 6.5 V/us 0, 0, 52.9 and 115.9 mV: the windup starts later in the model than in
the circuit, so mid-size up-steps overshoot up to 17 mV less in the model. The class-A output
stage's collapse (design review MR11) is what winds up; a class-AB stage that slews as fast as the
first stage leaves sr_int at the onset, where the model does not wind up.

**The down-step settles about 50 ns early in the model.** At every corner run the model's full-scale
down-step reaches 1 LSB 0.04-0.06 us before the transistors' (ISAVO measurements, section Model
figures at every corner). The small-step loop at three output levels (scratch deck of buf_step with
steps at codes 8, 512 and 1008, tt) gave tau_d 64, 57 and 58 ns and tau_2 9.5, 9.5 and 10.6 ns, so
the loop's level dependence is not the cause; the transistors fall faster than the loop at first
(9.3 V/us) and slower near the end, a recovery that two poles and two clamps do not have. Left as
the form's limit, inside the 0.1 us row.

**The coordinate search stopped in the (wn, zeta) valley.** The first fit of buf_step stepped wn and
zeta one at a time and stopped at 7.49 MHz, zeta 1.34, 2.9% from the pin at worst (tt); the valley
runs diagonally. Fix: a simplex in (log wn, log zeta): 6.75 MHz, 1.214, 2.2%.

**The fit's input held over each step.** With the input sample at a step's start used for the
whole 1 ns step, the known-answer case (wn 40 Mrad/s, zeta 1.2, closed form) came back as 41.0
Mrad/s and 1.22. Fix: the input at the step's midpoint in the midpoint stage; the case is within 1%.

**The wake-up time is the PMOS half's kick.** At tt the transistors' t_wake, 1.001 us, is set by a
-1.49 mV excursion when the PMOS half's gate swings to 0 V (1.09 LSB: just outside the band); the
pin had settled within 0.1 mV before it. The model without it read 0.765 us. With the kick added to
vo inside the sub-steps, the output pole pulled it back within the same 10 ns step (-0.57 mV at the
step's end), and the model still read 0.765 us. Fix: the kick lands at the end of the step in which
t_full falls, so the step's VOUT shows what the run shows: 1.021 us. At ss_cold the PMOS half closes
on the peak of the pin's 25 mV overshoot, where a kick cannot be told from the pin's own settling (a
first reading took -15.0 mV of that settling as a kick); it is now read only where the pin has
settled within 1 LSB over the 50 ns before its window, and taken as none elsewhere (kick_read 0).
The model's wake-up at ss_cold then differs by 0.114 us, over the tt row's 0.1 us (ISAVO measurements,
section Model figures at every corner):
the transistors' own decay from a larger overshoot (25.0 against the model's 21.7 mV) sets their
time there. At fs_hot, too, the kick is hidden (0.066 us).

**The switch's handover is abrupt.** The model's pin follows the ramp at sr_close until it meets vo
and is then joined to it; in the transistors the NMOS half leaves saturation over the last 100 mV or
so and the current tapers over about 60 ns (wake run at tt). The abrupt handover leaves more current
in the output stage when the pin arrives: the model's wake-up overshoot is 22.7 mV against 20.8 at
tt, 28.3 against 19.5 mV at ff_hot and 24.5 against 16.6 mV at fs_hot, where the ramp is fastest
(4.41 V/us at ff_hot): 8.8 and 7.9 mV over, beyond the tt row's 5 mV. A taper (the ramp's current
limited by the switch's conductance read at 95% of the rise, Python run of the equations on each
corner's wake run, scratch) brought the hot corners to 5.6 and 4.1 mV but took ss_cold from 3.3 to
6.6 mV and fs_cold from 1.4 to 2.2 mV, so it was not taken; the rows stay at tt, where it holds.

**Design failure: the model on the class-AB buffer (design review MR12).** Re-fitted unchanged to
the class-AB buffer (the slower soft ramp, MLP L 14 and MLN L 7; the counts 8, 18, 44), the model
bench at tt missed two rows (signoff sim model --corner tt --samples 0, tree of 4ac16c8; 121.6
CPU-s): model_step_settle 0.112 us (transistors' up/down settle 0.662/0.668 us, model 0.550/0.587
us) and model_wake_overshoot 10.57 mV (transistors 6.1 mV, model 16.7 mV); model_inl (0.000125
LSB), model_step_overshoot (0) and model_wake_settle (0.0285 us) were met. Causes, from the wake
run: (1) the transistors' full-scale steps slew at 4.9-5.1 V/us and leave the slew about 0.4 V
from the final, about sr times the loop's dominant time constant (tau_d 85 ns), and their tail's
time constant (about 73 ns) is the model's (70 ns). With no overshoot to fit, fit_sr_int took the
highest first-stage slew that gave none (5.53 V/us, above the output stage's 4.92): the model's
first stage wound up, so the model slewed on to about 0.1 V from the final and settled early. A
buffer that does not overshoot slews at its first stage's rate (the class-AB output stage sources
more than the first stage slews the Miller capacitors), so sr_int now takes the lowest value that
meets the overshoots: the slower measured slope, 4.92 V/us. (2) The model joined the pin to vo
abruptly when the ramp reached vo, so the buffer, which carried vo = u - sr_close tau_2 while
loaded, released the whole load step at once. In the wake run the NMOS half's current starts to
fall with about 0.35 V across the switch and tapers over about 0.2 us (its drop 420 mV at 0.76 us
after out_en, 7 mV at 1.08 us). The switch is now a square-law follower of its ramp, its overdrive
at the ramp's current vov_close fitted on the run's pin (0.245 V, within 3.0 mV rms), into triode
as the pin nears vo (the model's header has the equations); it is joined to vo at t_full. After
(signoff sim model --corner tt --samples 0, tree of 664f884; 111.3 CPU-s): model_step_settle 0.042
us (model 0.626/0.626 us), model_wake_overshoot 2.11 mV (model 4.01 mV), model_wake_settle 0.047
us (transistors 1.255, model 1.302 us), model_step_overshoot 0, model_inl 0.000125 LSB, all met;
fhss (same tree) freq_err_khz 5.63 at tt (39.8 CPU-s) and 5.74 at ss_cold (41.1 CPU-s), inl_model
0.172 and 0.153 mV, both rows met. The rows' limits are unchanged. The model's down-step now slews
at 4.92 V/us where the transistors' steepest is 5.11 (the model's first stage has one slew rate),
inside the row. The model's built-in defaults other than vov_close are still the class-A buffer's
(commit 4038fc3); ctrl_bench runs on them (failures 0, ready_rises 7; tests/run-ctrl 18 passed, on 99b8a65).

**The misuse case follows the circuit.** A switch closed onto a buffer not enabled or not yet
biased no longer latches the pin at 0 V: vo is held at 0 V by the buffer's power-down devices and
the pin goes with it, and the buffer then wakes into the load with its slew and windup, as the
transistors do (design review MR12); the model prints one warning. ctrl_bench (Verilator, the
model's built-in tt parameters of 4038fc3) has no failure and 7 READY rises, as before.

**CPU.** The model bench at tt took 79.7 CPU-s on e8bef82 and 80.8 on e7b15d2; fhss at tt 29.8 and
31.4 CPU-s (/usr/bin/time on signoff sim, tt, --samples 0, with at most one other run beside each).
The wake block run is 33 us instead of 25 (about 1 s more), the sr_int fit about 0.7 s, the model's
wake sequence 0.2 s; the model over 1024 codes went from 9.0 to 12.7 s in Icarus with the 1 ns
sub-steps (4038fc3: model 85.9, fhss 36.5 CPU-s), and to 10.5 s with the ten linear sub-steps taken
as one matrix where no limit is near (the same 1024 values to the last digit). CI runs model once
(tt) and fhss ten times (five corners, and the ladder_unit fault at five): about 1.1 + 10 x 1.6 =
17 CPU-s more, a third of a CPU-minute.

### The buffer's start-up after the resize

**Design failure: the buffer not awake when the switch closes, at ss_cold.** With the sinks at
L 4 their gates (22 units of W 3 L 4, with Mnb and Mnb2) carry twice the charge, and one 1.25 uA
unit of Mpb1 (0.75 uA at ss_cold) charged vbn from 0 to 1 V over about 0.8 us after buf_en; the
folded cascode did not work until then, both output devices conducted with vo near 0.03 V, and
when the switch closed 1.0 us after buf_en vo and the pin rose together: the wake-up overshot by
23.4 mV at ss_cold (row wakeup_overshoot, limit 10 mV; CI dry run on a clean clone of 4ac16c8, and
make plots' wakeup run; a rerun of its deck with the buffer's nodes saved showed vbn 0.2 V at
0.15 us after buf_en and 0.97 V at 0.75 us). The same run's mismatch sample 2 at ss_cold read
ready_margin_us 0.0916 (row ready_margin_mismatch, limit 0.1 us). Fix: the mirror's reference
two units (Mpb1 and Mnb mult 2, each sink unit still 1 : 1 with a reference unit), doubling the
current that charges vbn at 1.25 uA more at tt. After: wakeup overshoot_mv 5.57 at ss_cold and
6.27 at tt, ready_margin_us 1.032 and 1.347 (signoff sim wakeup after the change).

### What CI costs after this issue

A first CI run on a clean clone of 4ac16c8, with make plots, a helper's model runs and scratch
decks running beside it on the same 8 cores, printed 178.5 CPU-minutes and SIGNOFF FAIL (the
wake-up start-up above, and the model's two dynamics rows before its re-fit). Its run folders' time
spans put the INL bench first (35 runs, about 40 % of the summed run times), then wakeup, system,
vddl_off and stability. The INL bench at tt alone took 70.0 CPU-s on d06334f's circuits against
35 CPU-s on the class-A schematic buffer (the previous issue's notes): the extracted buffer and its
extra devices double it. The CI run of d06334f on a clean clone with nothing else running and
matplotlib uninstalled first: SIGNOFF PASS for isavo, isavo_ladder and isavo_buf, 1171 s wall,
141.3 CPU-minutes (.ci/run's own figure), 8.7 under the 150 of the issue. What this issue added:
the noise bench (five runs, about 33 CPU-s each alone), the stability bench's 1 pF and 100 pF rows
(ten runs, about 26 s each), the buffer's configuration (66 CPU-s), the model's dynamics (about
17 CPU-s), and the extracted buffer in every bench. What comes first if the next issue needs room:
the INL bench's steps per code (five 10 us steps today), the system bench's 10 ns step limit and
vddl_off's 1 us step limit (the previous issue's list).

## Issue: the supply monitor's thresholds and the shifter drawn

### The shifter drawn

**Placement.** layout/isavo_ls.tcl draws isavo_ls with the kit's generators as a tile for the
macro's row of 24: 8.215 x 26.25 um, 215.64 um2 (isavo_ls.area_um2, signoff run
signoff/isavo_ls.toml on dc05dce), so 24 side by side are 197.2 um wide, under the ladder's
201.24 um. Bottom to top: the VDDL rail with MPI in a VDDL well across the width, MNI, the VSS rail
with the ok track (metal3) over it; MN1 | MF | MF | MN2 as one four-finger device (W 6 each, strips
out ft VSS ft outb, gates inb ok ok in), so the input pair is mirrored about the cell's axis with
the footer's two halves between them; the latch's NMOS (MR, MKO | MKB) standing on the pair's
ring, MKO and MKB mirrored about the axis (their centres at -1.195 and +1.195 um, the rst track
through MR's gate); the latch's PMOS (MP1 | MP2, at -1.075 and +1.075 um) in a VDDA well across the
width; the VDDA rail. The latch devices are turned 90 degrees, so the out half stands left of the
axis and the outb half right of it, each pair's gates facing the axis, where one metal1 line a
side joins them and one metal2 wire crosses over to the other half's bus; out and outb run up to
the top edge in metal2, in comes up from the bottom edge. The rails and the rst and ok tracks cross
the whole width and both wells span it; every other shape keeps its HVI 0.35 um from the sides
(HVI spacing 0.7). Three copies side by side at the cell's pitch: no violation in the kit's KLayout
deck nor in Magic's full rules (scratch check of an array GDS, not part of the sign-off). For the
assembly: the 21 code shifters share rst (bias_enb) and can share one run of the track; the three
enable shifters take lokb, so their group's rst track is a separate run; ok (lok) is common.

**DRC, LVS and extraction.** `signoff run signoff/isavo_ls.toml`: SIGNOFF PASS on dc05dce, DRC
clean (KLayout and Magic), LVS matched uniquely (MF's two halves merged), row ls_delay_rise met at
the five corners, fault ls_cross_wire caught; 27.7 s user + 2.1 s system (10.8 s wall). The
extraction has 35 wiring capacitors, 31.98 fF in all (isavo_ls.wiring_fF); summed over every
capacitor that touches the net, out 7.1 fF and outb 7.0 fF (build/extracted/isavo_ls.spice of
dc05dce), against the 10 fF that CW1 and CW2 estimated for the cell's wiring and the route to the
ladder together.
The route from the shifter row to the ladder's gate pins is not drawn until the macro is assembled:
the ls bench adds 10 fF a line for it, the macro's benches nothing.

**Row ls_delay_rise.** The bench (benches/ls.sp) drives in through the kit's buf_1 on VDDL, high
for one 10 MHz clock period, footer on, rst low, with the heaviest line's load: b0 drives two
ladder switch gates (MBH0, MXA; W 40 L 0.5 each) and bb0 two more, plus 10 fF of route. out rising,
in at VDDL/2 to out at VDDA/2, at VDDL 1.62 V (signoff run of dc05dce):

| VDDA | tt | ss_cold | ff_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|
| 3.0 V | 32.11 | 29.67 | 35.70 | 24.57 | 36.50 ns |
| 3.6 V | 25.85 | 23.28 | 29.56 | 19.80 | 30.59 ns |

The fight is short: outb falls through VDDA/2 0.88, 1.00 and 1.13 ns after in at tt, fs_cold and
fs_hot (3.6 V; MN2 against MP2), and out's rise is MP1 (W 0.42 L 4, the skew's weak pull-up)
charging the two switch gates (scratch copies of the row's decks with outb timed). With one
switch's gate a line the rise is 14.7, 11.4 and 17.5 ns at tt, fs_cold and fs_hot (3.6 V, same
scratch decks). Hence both supply ends in the row: 3.6 V where the latch is hardest to flip, 3.0 V
where MP1 charges slowest, the worst of all (36.5 ns at fs_hot). The limit is 50 ns: half the
sequencer's 10 MHz period, so a line that changes on consecutive clock edges still holds each code
on the ladder for half a period, and under the 100 ns within which the supply monitor's bench asks
a shifter to flip. The plan's budget for the shifter (ISAVO architecture, isavo_ls: delay under
20 ns) is not met on the heaviest line at any corner but fs_cold at 3.6 V; it was set with the
estimated 10 fF (3.2-6.6 ns over the corners in the scratch run that the schematic's note on MF
cites). The sizes stay, as the
monitor is being redesigned to track them. The row's failing case: MP1 at L 8 in a scratch copy of
the fs_hot 3.0 V run reads 77.4 ns and fails the row.

**Planted fault ls_cross_wire.** The metal2 wire that carries out to the gates of MP2 and MKB ends
on the outb bus instead: those gates sit on their own drains and the latch is no longer
cross-coupled. LVS fails ("port out lacks 1 nfet_g5v0d10v5 gate, 1 pfet_g5v0d10v5 gate"), caught
(signoff run, dc05dce).

**The generated p-well marker over the VDDL well.** Placed by the p-tap's spacing to the well
(0.13 um), MNI's generated cell carried its p-well marker (1.105 um about its centre) 0.05 um into
MPI's n-well: "Can't overlap those layers" in Magic's rules. Fix: MNI placed by its marker, from the
well's edge (its p-tap then 0.18 um from the well).

**A via off the grid.** The in jog's height, the mean of two edges, fell between 5 nm grid points,
and its via1 was painted as 0.26 x 0.005 um (via.1a). Fix: the height snapped to the grid.

**An edge that never comes gave no figure.** The first ls.meas timed out's crossings with
ngspice's `meas`, which prints an error when it finds none, and an ngspice error voids a signoff
run: a shifter that never flipped would have given no figure rather than a failing one. Cases
meas_ls_never and meas_ls_stuck_high failed on it. Fix: the crossings found by vector arithmetic on
the steps that cross, an edge that never comes reading its whole window. The first version of that
added 1e9 to the steps outside the window and kept the wild interpolations of flat steps (a
1e18 ns figure in meas_ls_stuck_high); fix: the mask multiplies.

**A run too short for its window.** With in high for 50 ns and the run ending 49.8 ns after in
fell, the bench refused ("no figures"): the measurement asks as long a window after the fall as
before it. Fix: in high for 100 ns (one clock period, so that a flip that never comes reads 100 ns,
over the limit), the run 215 ns.

**The macro's benches on the extracted shifter** (signoff sim at tt, --samples 0, this branch
against ee92a4f's schematic shifter with CW1 and CW2, run side by side): system misses 0 and 0,
every code's reading equal to the printed seven digits, READY at 4.701 us in both, VDDA current
with VDDL off 3.19 nA against 5.81 nA; vddl_loss vout 3.8 uV and ivdda 0.0110 uA in both, ipeak
801.9 against 883.9 uA (the shifters' crowbar with less load; at fs_cold and ff_hot 1126.2 and
1051.0 uA on the extraction, against 1114 and 1072 uA in the CI run of d06334f: the stretch row
stays missed). inl at tt: inl_mv 0.1718 in both.

**What the extraction costs.** The same runs' CPU: system 273.4 against 248.8 s, vddl_loss 22.3
against 21.8 s, inl (signoff sim) 78.5 against 68.4 s. Four paired runs of the inl deck alone
(ngspice on two pinned cores, the machine shared) gave 49.8-63.8 s on the extraction against
45.1-60.1 s on the schematic shifter, about 10 % more at the least of each; MF's two halves (two
devices where the schematic has one) and the 35 wiring capacitors a cell (840 in the 24 shifters
against the schematic's 48) share the increase about equally, within the spread of the machine.
If every bench that holds the 24 shifters grows alike, CI grows by something like 8-12 of its 141.3
CPU-minutes (d06334f). The isavo_ls configuration itself adds 29.8 CPU-s, make layout about
0.5 CPU-s more (Magic on isavo_ls.tcl, 0.47-0.72 s in three runs).

### The supply monitor redesigned (design review MR15-MR18)

**What it must do.** lok (VDDL present) must fall above the least VDDL at which a shifter flips
(0.80 V at ff_hot, VDDA 3.0 V, to 1.16 V at fs_cold, VDDA 3.6 V: a scratch bisection of one
isavo_ls, footer on, input stepped to VDDL, flip within 100 ns; the monitor bench now repeats it)
and rise under 1.55 V; VDDA good must fall at least 0.1 V above the headroom, the lowest VDDA at
which VOUT at code 1023 holds 1 LSB (1.60 V at fs_hot to 2.01 V at ss_cold: a .dc sweep of the
whole analog core in a scratch deck; the monitor bench now reads it from the analog path) and rise
under 2.95 V, whatever VDDL is. The old monitor fails there: on the monitor bench at fs_cold lok
fell 0.106 V under the bench shifter's least VDDL (mon_vddl_off), with 0.037 V of hysteresis
(mon_vddl_hyst), VDDA good had 0.004 V of hysteresis (mon_vdda_hyst), and pok_l rose on the joint
ramps with a rail 0.227 V under its floor (mon_joint) (signoff sim of monitor and monitor_tran at
fs_cold on a copy of 3b5c4e5 with ee92a4f's isavo_mon). Those runs are the failing cases of these
four rows.

**VDDL present: a replica of the fight.** A shifter flips when MN2 (W 6 / L 0.5, gate on VDDL) beats
MP2 (W 0.42 / L 1, gate at 0 V, source on VDDA). The monitor's node x is the same fight scaled down:
MRP (W 0.42, ten L 20 in series, gate at 0 V) from VDDA against MRN (W 0.42, five L 5 in series,
gate on VDDL), so its threshold follows the shifters' over process, heat and VDDA. A first sizing
(MRP at L 400, MRN at L 20, scratch .dc sweeps at the five corners and both VDDA ends) put lok's
fall 0.05-0.14 V above the shifter's least VDDL; at L 40 0.20-0.30 V: the handicap sets the margin,
and the margin moves by only about 0.05 V over the ten cases. MRH (three L 10) joins MRN while lok
is high, so lok falls at a lower VDDL than it rises.

**VDDA good: a diode stack on VDDA alone.** A PMOS diode (MA, ten L 20) over an NMOS diode (MB, ten
L 20) conducts once VDDA passes |Vtp| + Vtn and their overdrive; MC mirrors the stack's current
onto sa against a long pull-up MD (twenty L 20, gate at 0 V). VDDL does not enter it (review of the
plan, Q1). Its threshold falls with heat (about 0.9 V from ss_cold to ff_hot), as the headroom does
(0.4 V), so the mirror's ratio was chosen to leave ff_hot at least 0.1 V over its headroom and
ss_cold under 2.95 V when rising (MC at L 40: ff_hot 1.80 V against 1.76 needed; L 45: ss_cold
rose at 2.95 V; L 42 kept; scratch pseudo-transients of the cell at 5 mV/us).

**Design failures met on the way, each with its fix.**
- A W 2.1 / L 200 mirror (about 0.7 pF on p1, with the stack at about 1 nA near the threshold)
  lagged a 5 mV/us ramp by 0.4 V: VDDA good fell at 1.99 V against 2.37 V in a .dc sweep (tt,
  scratch). Fix: MC at W 0.42 and L 42.
- With VDDL up first and VDDA ramping over 1 ms at ff_hot, VDDA good read high at VDDA 0.67 V and
  pok_l rose there (monitor_tran, mon_joint -1.09 V): sa, at nA, starts at 0 V and cannot follow
  VDDA. Fix: MCU, a small capacitor from sa to VDDA. At W 10 / L 10 it lagged VDDA good's fall
  past the sweep's end at ff_hot and raised its rise at ss_cold to 2.98 V (mon_vdda_on failed
  there, and mon_pok_hold_max read 16.4 us); W 3 / L 3 kept.
- With VDDA ramping in 1 us and VDDL at 0 (system bench, phase A at tt), VDDA's current was
  13.3 uA against the row's 1 uA: x lagged the ramp and lok rose falsely for 3 us while the
  inverters after it crossed slowly. Fix: MXU, a capacitor from x to VDDA, and long inverters.
  With MXU at W 5 / L 5 and MRP at L 400, x rose too slowly on a sag: a 10 us sag at tt went
  unseen (mon_trip_delay). Fix: MRP at L 200 (twice the current; MRN and MRH halved to keep the
  thresholds) and MXU at W 2 / L 2; 0.16 uA at tt after the ramp (scratch deck of the cell).
- A 1 us sag at tt gave lok a part-way dip that did not restart pok_l's hold (mon_dip_runts 1,
  monitor_tran on an earlier tree). Fix: a Schmitt inverter from x to lok. Its feedback at L 1 added
  hysteresis enough to bring lok's fall 0.06 V lower at fs_hot (margin 0.054 V); at L 10 it adds
  little. Its devices at L 4 loaded x so that lok tripped 2.2 us after a sag at fs_hot; at L 2,
  1.1 us (scratch decks of the cell).
- VDDA good's hysteresis from MAS alone was 2 mV at ff_hot in a .dc sweep; MDS, shorting one
  segment of MD while VDDA is not good, brings it to 0.10-0.12 V on the bench's slow ramp. Shorting
  two segments raised the rise at ss_cold to 2.96 V.
- The first monitor bench swept the whole macro with .dc: at every step of VDDL's up-sweep the
  latches needed gmin stepping (14 minutes for one sweep, and a threshold read on the wrong branch).
  Fix: one pseudo-transient along a schedule of the rails (the INL bench's method) on the analog
  path from the ladder's output on.
- A noise source in series with a rail's source slowed the schedule tenfold; the rails as sums in
  B sources left no operating point. Fix: the noise added into the rail's own points.
- Vectors set before an analysis are not seen once it has made its plot: the first dip test read
  nothing. Fix: the const plot and shell variables.
- A clean restart of pok_l through the hold node, with lok held (full dips of 0.1-1 us at fs_hot:
  the node d empties through the VDDL side), counted as a runt. The rule now accepts one release
  at least 0.2 us after VDDL is back either way; a part-way release still counts.

**The failing cases of the new rows.** mon_vddl_off, mon_vddl_hyst, mon_vdda_hyst, mon_joint: the
old monitor (above). mon_vdda_on, mon_pok_hold_max: MCU at W 10 / L 10 (above). mon_vdda_off: the
stack at L 100 with the mirror at L 20 in a scratch pseudo-transient at ff_hot, VDDA good falling
at 1.50 V against the headroom's 1.66 V. mon_dip_runts: the plain inverter (above). mon_trip_delay: MXU at W 5 / L 5
(above). mon_pok_hold: the hold node's capacitor MCD shrunk to W 0.42 / L 0.5 in a scratch copy
(monitor_tran at tt): every dip that moved lok released pok_l within 0.03 us of lok's rise, and
the bench refused for want of a cleared dip. mon_noise: none of the above chattered; the failing
case is tests/cases/meas_monitor_tran_chatter (three lok edges, figure 2). The planted fault
monitor_hysteresis (MRS's gate on lokb) reads mon_vddl_hyst -0.099 V at tt (signoff sim on a
patched copy of 3b5c4e5).

**ctrl_bench: READY after pok.** The bench now checks that READY rises at least C_READY clock edges
after pok last rose (review of the plan, Q3). A scratch copy of the sequencer whose ready compares
with C_OUT failed it ("ready rose 23 edges after pok rose, expected 44 or more", 20 failures).

### What CI costs after this issue

**The new benches, one run each** (signoff sim at tt, --samples 0, user + system, with at most one
other run beside): monitor 24.9 s (the two shifters' bisection 10 s, the schedule 14 s; the first
version, whole-macro .dc sweeps, ran for over 14 minutes and was stopped), monitor_tran 68.6 s. In
CI: monitor at five corners, twenty mismatch samples and five runs for the planted fault
monitor_hysteresis; monitor_tran at five corners. Cuts made while building them: the schedule's
steps from 10 to 20 mV (not compared on one tree: the thresholds are read between steps, and the
rows' margins are 0.1 V and more), the bisection's transient from
1 ns to 2 ns steps and the two VDDA ends in one transient (41.6 -> 24.9 CPU-s), the noise ramps'
steps from 2 to 5 us.

**Other cuts made in this issue, with their checks.** The system bench's step limit 10 -> 20 ns:
at tt every printed figure equal but a_vout, a_ia, a_ih, b_ia and f_ia (under 0.3 %) and c_tready
(0.1 ns), 314 -> 279 s of wall time side by side (signoff sim at tt of 3b5c4e5's tree, scratch
copy). vddl_off's slow ramp in steps of 5 us instead of 1 us: ten fs_cold mismatch samples read
67.207-67.209 pA against 67.220-67.221 pA, 137.7 -> 91.0 CPU-s for the ten. Tried and dropped: the
INL bench with a code every four steps instead of five read the same inl_mv (0.17183 mV) at the
same CPU (76.0 s both): its cost is in the code changes, not in the holds.

**The first CI run, eight at once.** `bash .ci/run` on a clean clone of b328849 (empty HOME,
matplotlib uninstalled first): SIGNOFF PASS for isavo, isavo_buf, isavo_ladder and isavo_ls, every
fault caught, 1818 s of wall time and 210.5 CPU-minutes, 60 over the budget. Its run folders'
spans (wall time a run, with eight at once): inl 3868 s over 35 runs, wakeup 1554 s over 15,
system 1356 s over 5, stability 826 s over 30, monitor 790 s over 25, vddl_off 781 s over 60,
supply_order 545 s, monitor_tran 498 s, startup 332 s, the rest under 220 s each; the faults 265 s.
The INL run at tt took 157 s there against 76 s with at most two others beside it: the guess was that eight
ngspice runs at once cost each about twice the CPU of a run alone; the machine kinds have two
cores, so make check now runs the macro's sign-off on two (SIGNOFF_JOBS, default 2) and the drawn cells' configurations one after another on
one core beside it.

**The monitor at the crossings.** `make crossings` now runs the monitor and monitor_tran benches
too; the whole crossings run (every block's bench at ten crossings) did not fit this issue's time
and doc/crossings.md stays that of 9b7d52e. The two monitor benches alone at the ten crossings
(`signoff sim signoff/crossings/isavo_crossings.toml monitor monitor_tran --corner <the ten>
--samples 0 -j 2` on 65d596c's tree, 21.2 CPU-minutes):

| crossing | mon_vddl_off | mon_vddl_on | mon_vddl_hyst | mon_vdda_off | mon_vdda_on | mon_vdda_hyst | mon_pok_hold | mon_pok_hold_max | mon_joint | mon_noise | mon_dip_runts | mon_trip_delay |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_rclow | 0.15 | 1.425 | 0.1153 | 0.7192 | 2.902 | 0.1022 | 2.288 | 3.279 | 0.2089 | 0 | 0 | 0.6492 |
| x_ff_rchigh | 0.16 | 1.22 | 0.1464 | 0.1573 | 1.982 | 0.09992 | 1.328 | 1.746 | 0.2342 | 0 | 0 | 0.6943 |
| x_sf_cold | 0.1925 | 1.298 | 0.109 | 0.5341 | 2.729 | 0.1 | 2.229 | 2.533 | 0.2895 | 0 | 0 | 0.3945 |
| x_sf_hot | 0.175 | 1.155 | 0.1391 | **0.00067** | 2 | 0.12 | 2.663 | 3.027 | 0.1084 | 0 | 0 | 0.9684 |
| x_fs_hot_3v6 | 0.1237 | 1.35 | 0.1503 | 0.436 | 2.159 | 0.09948 | 2.116 | 2.581 | 0.08871 | 0 | **1** | 0.8801 |
| x_ff_hot_3v0 | 0.16 | 1.21 | 0.1464 | 0.2164 | 1.982 | 0.09992 | 1.392 | 1.818 | 0.1468 | 0 | 0 | 0.9635 |
| x_ss_cold_3v6 | 0.1495 | 1.425 | 0.1158 | 0.7872 | 2.915 | 0.1096 | 2.28 | 2.745 | 0.2055 | 0 | 0 | 0.4603 |
| x_fs_cold_3v0 | 0.1412 | 1.47 | 0.1102 | 0.8652 | 2.871 | 0.0998 | 1.605 | 2.539 | 0.1822 | 0 | **1** | 0.6169 |
| x_fs_cold_l198 | 0.1412 | 1.47 | 0.1102 | 0.8641 | 2.871 | 0.0998 | 0.9587 | 1.443 | 0.2924 | 0 | 0 | 0.4446 |
| x_fs_cold_3v0_l198 | 0.1412 | 1.47 | 0.1102 | 0.8652 | 2.862 | 0.1023 | 0.9737 | 1.817 | 0.1843 | 0 | 0 | 0.6256 |

Three misses (in bold), in signoff/pending for the next issue:
- x_sf_hot (fast NMOS, slow PMOS, 125 C, VDDA 3.0 V): VDDA good falls at 1.864 V, only 0.0007 V over
  the headroom, where the row asks 0.1 V (the headroom, 1.863 V, is set by the buffer's PMOS input pair, slow
  there, while the detector's threshold falls with the NMOS diode). The detector's spread with heat
  leaves no room to raise it: at ss_cold it already rises at 2.91 V of 2.95.
- x_fs_hot_3v6: a 50 ns dip to 0 V left lok high but emptied part of the hold node d through the
  VDDL side; pok_l was released 0.12 us after VDDL was back, under two clock edges.
- x_fs_cold_3v0: a 1 us sag to 1.106 V gave lok a short full fall; pok_l rose twice in the window,
  the first time 0.76 us before lok's rise: the hold node was only partly emptied by okb's short
  pulse.
The last two call for a hold that can only restart whole (a latch on the VDDL side, set by okb or
by VDDL's loss and cleared at the hold's end); the first for a VDDA detector that tracks the
buffer's PMOS, such as a replica of its input pair.

**The final CI run, two at once.** `bash .ci/run` on a clean clone of 65d596c (empty HOME;
matplotlib left as the first run's .ci/run had installed it): exit 0, SIGNOFF PASS for isavo, isavo_buf, isavo_ladder and isavo_ls, every fault caught; 6397 s of wall time and
217.6 CPU-minutes against the first run's 210.5: still over the 150 budget. Two at once did not
cost less CPU: the guess above (contention between eight runs) was wrong, and the work itself grew with this issue (the monitor benches about 21
CPU-minutes, the drawn shifter in every bench about a tenth more).

**The cuts that come first** (not made in this issue, each to be checked against its figures):
the wakeup bench's ten ss_cold mismatch samples stopped after the first wake-up, which is all that
ready_margin_mismatch and gates_before_ready_mismatch read (about half of their runs); the monitor's
mismatch samples reading the falling thresholds only (half of their schedule); the INL bench's
code changes, where its time goes (a code held four steps instead of five saved nothing); the
stability bench's passes at 1 pF and 100 pF (stretch row pm_wide) at the corners where they sit
far from their limit.
