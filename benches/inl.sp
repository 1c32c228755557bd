ISAVO inl -- INL and DNL over all 1024 codes at VOUT, endpoint fit
* Code staircase in a transient: code n held from (n-1) tc + dl, read at n tc (design notes: .dc sweep).
* Bit lines: pulse sources at VDDL, edges on the code steps. References through 10 ohm each.
* Figures: README, section Measurements (inl).

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
* Gear integration: with the trapezoidal rule the large internal swings of the 63 -> 64 class of
* steps still ring at the reading, up to 54 uV off the .dc sweep (holds of 2 us, tt); Gear, 4.3 uV.
* KLU and trtol 50: the extracted ladder's coupling capacitors make the matrix dense, and the run
* took 13 min at tt; with KLU and a looser step control 3.3 times faster, readings within 0.25 uV
* of the default over codes 0-63 (scratch runs, tt) and the same figures over all codes (design notes).
.options method=gear klu trtol=50

* ---- Parameters (signoff's corner lines follow and win)
.param vdd=3.3 vdd_lv=1.8
.param vrefh=0.8 vrefl=0.1 rref=10
* tc: hold per code; dl: code n is held over ((n-1) tc + dl, n tc + dl) and read at n tc;
* tr: ramp of each register's input; the kit's buf_1 makes the line's own edge from it (1.7 ns
* rise, 1.1 ns fall at tt against 0.4 / 0.2 ns from a 5 ns ramp). The readings are static: 200 ns
* halves the run's iterations and moves no reading by more than 0.64 uV (tt, code 64) or 0.09 uV
* (ff_hot) against 5 ns (scratch runs, design notes).
.param tc=5u dl=0.1u tr=200n
.csparam tcs={tc}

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
+ buf_en_l_q out_en_l_q pok_l isavo_analog
xload VOUT VSS varactor_load

* ---- Force
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd_lv}
vss  VSS  0 0
* references through 10 ohm each
vrh vrh0 0 {vrefh}
rrh vrh0 VREFH {rref}
vrl vrl0 0 {vrefl}
rrl vrl0 VREFL {rref}
* enables on
vbias bias_en_l 0 {vdd_lv}
vbuf  buf_en_l  0 {vdd_lv}
vout_en out_en_l 0 {vdd_lv}
* bit lines: code 0 at t = 0; code n from (n-1) tc + dl
vt14 therm_l14 0 pulse(0 {vdd_lv} { 959*tc+dl} {tr} {tr} 1 2)
vt13 therm_l13 0 pulse(0 {vdd_lv} { 895*tc+dl} {tr} {tr} 1 2)
vt12 therm_l12 0 pulse(0 {vdd_lv} { 831*tc+dl} {tr} {tr} 1 2)
vt11 therm_l11 0 pulse(0 {vdd_lv} { 767*tc+dl} {tr} {tr} 1 2)
vt10 therm_l10 0 pulse(0 {vdd_lv} { 703*tc+dl} {tr} {tr} 1 2)
vt9  therm_l9  0 pulse(0 {vdd_lv} { 639*tc+dl} {tr} {tr} 1 2)
vt8  therm_l8  0 pulse(0 {vdd_lv} { 575*tc+dl} {tr} {tr} 1 2)
vt7  therm_l7  0 pulse(0 {vdd_lv} { 511*tc+dl} {tr} {tr} 1 2)
vt6  therm_l6  0 pulse(0 {vdd_lv} { 447*tc+dl} {tr} {tr} 1 2)
vt5  therm_l5  0 pulse(0 {vdd_lv} { 383*tc+dl} {tr} {tr} 1 2)
vt4  therm_l4  0 pulse(0 {vdd_lv} { 319*tc+dl} {tr} {tr} 1 2)
vt3  therm_l3  0 pulse(0 {vdd_lv} { 255*tc+dl} {tr} {tr} 1 2)
vt2  therm_l2  0 pulse(0 {vdd_lv} { 191*tc+dl} {tr} {tr} 1 2)
vt1  therm_l1  0 pulse(0 {vdd_lv} { 127*tc+dl} {tr} {tr} 1 2)
vt0  therm_l0  0 pulse(0 {vdd_lv} {  63*tc+dl} {tr} {tr} 1 2)
vb5 bin_l5 0 pulse(0 {vdd_lv} {31*tc+dl} {tr} {tr} {32*tc-tr} {64*tc})
vb4 bin_l4 0 pulse(0 {vdd_lv} {15*tc+dl} {tr} {tr} {16*tc-tr} {32*tc})
vb3 bin_l3 0 pulse(0 {vdd_lv} { 7*tc+dl} {tr} {tr} { 8*tc-tr} {16*tc})
vb2 bin_l2 0 pulse(0 {vdd_lv} { 3*tc+dl} {tr} {tr} { 4*tc-tr} { 8*tc})
vb1 bin_l1 0 pulse(0 {vdd_lv} { 1*tc+dl} {tr} {tr} { 2*tc-tr} { 4*tc})
vb0 bin_l0 0 pulse(0 {vdd_lv} { 0*tc+dl} {tr} {tr} { 1*tc-tr} { 2*tc})

* ---- Probe and control
.control
set num_threads=1
save v(VOUT)
let tstop = 1023.5*tcs
tran $&tcs $&tstop 0 $&tcs
.endc
.include meas/inl.meas
.include meas/endpoint_fit.meas
* ---- The readings, code n at n tc, into the run folder (working directory), for make plots and
* the model bench; 15 digits, since the model bench compares them at the uV level
.control
set wr_singlescale
set numdgt=15
wrdata inl_vout.txt v(VOUT)
.endc

.end
