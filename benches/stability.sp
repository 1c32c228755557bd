ISAVO stability -- buffer loop gain by double injection at the divider tap, codes 0, 512, 1023
* Break: the analog level with the buffer's divider tap (fb) and inverting gate (fbg) as pins
* (isavo_analog_open); Vstb from fb to fbg and Istb from VSS into fbg, on the high-impedance side.
* Passes: switch closed, then open; codes 0, 512, 1023 by alterparam; cload from the row.
* Figures: ISAVO measurements, section stability.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
* noopiter: every operating point here fails the direct Newton run (300 iterations) and comes from
* gmin stepping, which starts afresh; going there at once gives the same solution, bit for bit
.options itl1=300 klu noopiter

* ---- Parameters (defaults for a hand run; the corner's and the row's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8 cload=20p
.param code=0 oen=1
.param vrefh=0.8 vrefl=0.1 rref=10

* ---- Force
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd_lv}
vss  VSS  0 0
vrh vrh0 0 {vrefh}
rrh vrh0 VREFH {rref}
vrl vrl0 0 {vrefl}
rrl vrl0 VREFL {rref}
vbias bias_en_l 0 {vdd_lv}
vbuf  buf_en_l  0 {vdd_lv}
vout_en out_en_l 0 {oen*vdd_lv}
* the code lines of isavo_ctrl's registers: therm_l<i> high when floor(code/64) > i, bin_l<j> = bit j
vt14 therm_l14 0 {floor(code/64) > 14 ? vdd_lv : 0}
vt13 therm_l13 0 {floor(code/64) > 13 ? vdd_lv : 0}
vt12 therm_l12 0 {floor(code/64) > 12 ? vdd_lv : 0}
vt11 therm_l11 0 {floor(code/64) > 11 ? vdd_lv : 0}
vt10 therm_l10 0 {floor(code/64) > 10 ? vdd_lv : 0}
vt9  therm_l9  0 {floor(code/64) > 9  ? vdd_lv : 0}
vt8  therm_l8  0 {floor(code/64) > 8  ? vdd_lv : 0}
vt7  therm_l7  0 {floor(code/64) > 7  ? vdd_lv : 0}
vt6  therm_l6  0 {floor(code/64) > 6  ? vdd_lv : 0}
vt5  therm_l5  0 {floor(code/64) > 5  ? vdd_lv : 0}
vt4  therm_l4  0 {floor(code/64) > 4  ? vdd_lv : 0}
vt3  therm_l3  0 {floor(code/64) > 3  ? vdd_lv : 0}
vt2  therm_l2  0 {floor(code/64) > 2  ? vdd_lv : 0}
vt1  therm_l1  0 {floor(code/64) > 1  ? vdd_lv : 0}
vt0  therm_l0  0 {floor(code/64) > 0  ? vdd_lv : 0}
vb5 bin_l5 0 {floor(code/32) - 2*floor(code/64) > 0.5 ? vdd_lv : 0}
vb4 bin_l4 0 {floor(code/16) - 2*floor(code/32) > 0.5 ? vdd_lv : 0}
vb3 bin_l3 0 {floor(code/8)  - 2*floor(code/16) > 0.5 ? vdd_lv : 0}
vb2 bin_l2 0 {floor(code/4)  - 2*floor(code/8)  > 0.5 ? vdd_lv : 0}
vb1 bin_l1 0 {floor(code/2)  - 2*floor(code/4)  > 0.5 ? vdd_lv : 0}
vb0 bin_l0 0 {code           - 2*floor(code/2)  > 0.5 ? vdd_lv : 0}

* ---- DUT
* the 24 lines leave the logic through the kit's buf_1 on VDDL (register output stage)
xreg VDDL VSS therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0 bin_l5 bin_l4 bin_l3 bin_l2
+ bin_l1 bin_l0 bias_en_l buf_en_l out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q
+ therm_l10_q therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q
+ therm_l2_q therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q
+ bias_en_l_q buf_en_l_q out_en_l_q isavo_regout
xdut VDDA VDDL VSS VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q pok_l fb fbg isavo_analog_open
* the loop's break: 0 V and 0 A in the operating point, each injecting in turn
vstb fb fbg dc 0 ac 0
istb VSS fbg dc 0 ac 0
xload VOUT VSS varactor_load cload={cload}

* ---- Probe / Control
.control
set num_threads=1
foreach state 1 0
  foreach c 0 512 1023
    alterparam code=$c
    alterparam oen=$state
    reset
    op
    set oplot = $curplot
    * voltage injection
    alter @vstb[acmag] = 1
    alter @istb[acmag] = 0
    ac dec 20 0.1 1g
    set vplot = $curplot
    * current injection
    alter @vstb[acmag] = 0
    alter @istb[acmag] = 1
    ac dec 20 0.1 1g
    .include meas/stability_pair.meas
    * plot data (make plots): |T| in dB and its phase, into the run folder (working directory)
    set wr_singlescale
    wrdata loop_s{$state}c{$c}.txt tdb tph
    destroy all
  end
end
.endc
.include meas/stability.meas

.end
