ISAVO settle -- full-scale code step up and down into 20 pF, to within 1 LSB
* Code 0 to 10 us, 1023 to 20 us, 0 to 30 us; the 21 code lines switch 1 ns after each CLK edge.
* References through 10 ohm each; VOUT carries the varactor load.
* Figures: ISAVO measurements, section settle.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
.options itl4=40 klu

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8
.param vrefh=0.8 vrefl=0.1 rref=10
.param tedge1=10u tedge2=20u tend=30u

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
vout_en out_en_l 0 {vdd_lv}
* every code line (15 thermometer, 6 binary): low for code 0, high for code 1023
vcode cl 0 pwl(0 0 {tedge1} 0 {tedge1+1n} {vdd_lv} {tedge2} {vdd_lv} {tedge2+1n} 0)

* ---- DUT
* the 24 lines leave the logic through the kit's buf_1 on VDDL (register output stage)
xreg VDDL VSS cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl bias_en_l buf_en_l
+ out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q therm_l9_q therm_l8_q
+ therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q therm_l1_q therm_l0_q bin_l5_q
+ bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q buf_en_l_q out_en_l_q isavo_regout
xdut VDDA VDDL VSS VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q pok_l isavo_analog
xload VOUT VSS varactor_load cload=20p

* ---- Probe / Control
.save v(VOUT)
.control
set num_threads=1
tran 2n 30u 0 5n
.endc
.include meas/settle.meas
* ---- Plot data (make plots): the step waveform, into the run folder (working directory)
.control
set wr_singlescale
wrdata settle_vout.txt v(VOUT)
.endc

.end
