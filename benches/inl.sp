ISAVO inl -- INL and DNL over all 1024 codes at VOUT, endpoint fit
* Code staircase in a pseudo-transient: code n held from (n-1) tc + dl, read at n tc (design notes:
* .dc sweep; CI on any machine). Bit lines: sources at VDDL, ramps on the code steps, through the
* kit's buf_1. References through 10 ohm each.
* Figures: ISAVO measurements, section inl.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
* Each code is a pseudo-transient: backward-Euler steps (Gear of order 1) of up to ts, with the
* truncation-error control out of the way (trtol 1e6), so that a step is in effect a DC solve
* started from the last one; a step whose Newton run fails is cut and grows back. KLU: the extracted
* ladder's coupling capacitors make the matrix dense. (Design notes: CI on any machine.)
.options method=gear maxord=1 klu trtol=1e6

* ---- Parameters (signoff's corner lines follow and win)
.param vdd=3.3 vdd_lv=1.8
.param vrefh=0.8 vrefl=0.1 rref=10
* ts: the longest step, 10 us, tens of the buffer's closed-loop time constants (longer steps cost
* more at ff_hot and fs_cold: design notes); tc = 5 ts: hold per code; code n is held over
* ((n-1) tc + dl, n tc + dl) and read at n tc; the lines ramp over tr from (n-1) tc + dl. The reading
* at n tc is interpolated between the last step at or before it and the next: both lie within code
* n (ts < dl), at least two full steps after its ramp (dl + tr + 2 ts < tc - ts).
.param ts=10u tc={5*ts} dl={1.05*ts} tr={0.25*ts}
.csparam tcs={tc}
.csparam tss={ts}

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
* bit lines: code 0 at t = 0; m, the code before the latest step (-1 before the first), and r, that
* step's ramp (0 to 1 over tr), as node voltages; each line is its bit of code m, moved by r to its
* bit of code m + 1. Functions of time alone, without breakpoints, so that the steps stay long.
bcm cm 0 v = floor((time - {dl})/{tc})
bcr cr 0 v = min((time - {dl} - {tc}*floor((time - {dl})/{tc}))/{tr}, 1)
.func fth(x, k) {min(max(floor(x/64) - k, 0), 1)}
.func fbin(x, w) {floor(x/w) - 2*floor(x/(2*w))}
.func lth(k) {fth(floor(v(cm) + 0.5), k) + v(cr)*(fth(floor(v(cm) + 0.5) + 1, k) - fth(floor(v(cm) + 0.5), k))}
.func lbin(w) {fbin(floor(v(cm) + 0.5), w) + v(cr)*(fbin(floor(v(cm) + 0.5) + 1, w) - fbin(floor(v(cm) + 0.5), w))}
bt14 therm_l14 0 v = {vdd_lv}*lth(14)
bt13 therm_l13 0 v = {vdd_lv}*lth(13)
bt12 therm_l12 0 v = {vdd_lv}*lth(12)
bt11 therm_l11 0 v = {vdd_lv}*lth(11)
bt10 therm_l10 0 v = {vdd_lv}*lth(10)
bt9  therm_l9  0 v = {vdd_lv}*lth(9)
bt8  therm_l8  0 v = {vdd_lv}*lth(8)
bt7  therm_l7  0 v = {vdd_lv}*lth(7)
bt6  therm_l6  0 v = {vdd_lv}*lth(6)
bt5  therm_l5  0 v = {vdd_lv}*lth(5)
bt4  therm_l4  0 v = {vdd_lv}*lth(4)
bt3  therm_l3  0 v = {vdd_lv}*lth(3)
bt2  therm_l2  0 v = {vdd_lv}*lth(2)
bt1  therm_l1  0 v = {vdd_lv}*lth(1)
bt0  therm_l0  0 v = {vdd_lv}*lth(0)
bb5 bin_l5 0 v = {vdd_lv}*lbin(32)
bb4 bin_l4 0 v = {vdd_lv}*lbin(16)
bb3 bin_l3 0 v = {vdd_lv}*lbin(8)
bb2 bin_l2 0 v = {vdd_lv}*lbin(4)
bb1 bin_l1 0 v = {vdd_lv}*lbin(2)
bb0 bin_l0 0 v = {vdd_lv}*lbin(1)

* ---- Probe and control
.control
set num_threads=1
save v(VOUT)
let tstop = 1023.5*tcs
tran $&tcs $&tstop 0 $&tss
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
