ISAVO inl -- INL and DNL over all 1024 codes at VOUT, endpoint fit (plan, Benches: inl)
* The code steps 0, 1, ..., 1023, one step every tc (5 us), and VOUT is read at the end of each
* hold: a quasi-static staircase run as a transient (Gear), not as a .dc sweep. Under signoff's
* compatibility mode ngspice's .dc starts every point cold, and the buffer's cold operating point
* needs gmin stepping at every code: 15 min a run at tt (0.17278 mV; signoff sim inl, tt); with
* stepping off the sweep stops at code 15 (signoff sim inl, tt). The staircase starts each code
* from the last one's state: 2.8 min a run, and its readings agree with the .dc sweep within
* 1.2 uV at every code (tt); holds of 4 and 8 us differ by 2 uV at most (ss_cold, the slowest
* buffer) (scratch runs of this macro).
* Bit lines are the 1.8 V lines of isavo_ctrl's registers: therm_l<i> high when floor(code/64) > i,
* bin_l<j> = bit j of code; each is a pulse source whose edges fall on the code steps.
* The whole analog macro (shifters, ladder, bias, buffer, output switch) converts; VOUT carries
* the varactor load. References 0.8 V and 0.1 V, each through 10 ohm (the specification's bench).
* LSB = (V(1023) - V(0))/1023; INL(k) = V(k) - V(0) - k LSB; inl_mv = max |INL(k)|;
* DNL(k) = (V(k) - V(k-1))/LSB - 1. Prints inl_mv, dnl_max_lsb, dnl_min_lsb, lsb_mv and the
* worst code inl_code (design review DR1). If either endpoint is more than 50 mV off the ideal
* transfer (0.2 V, 1.5986 V), the macro is not converting and no figure is printed.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
* Gear integration: with the trapezoidal rule the large internal swings of the 63 -> 64 class of
* steps still ring at the reading, up to 54 uV off the .dc sweep (holds of 2 us, tt); Gear, 4.3 uV.
.options method=gear

* ---- Parameters (signoff's corner lines follow and win)
.param vdd=3.3 vdd_lv=1.8
.param vrefh=0.8 vrefl=0.1 rref=10
* tc: hold per code; dl: code n is held over ((n-1) tc + dl, n tc + dl) and read at n tc;
* tr: edge time of the bit lines (the register outputs)
.param tc=5u dl=0.1u tr=5n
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
+ buf_en_l_q out_en_l_q isavo_analog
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
* the reading of code n at n tc, on a grid of step tc
linearize v(VOUT)
let vo = v(VOUT)[0,1023]
let v0 = vo[0]
let vfs = vo[1023]
if abs(v0 - 0.2) > 0.05 or abs(vfs - 1.5986) > 0.05
  echo "inl: endpoints off the transfer, V(0) = $&v0 V, V(1023) = $&vfs V; no figures"
  quit 1
end
let lsb = (vfs - v0)/1023
let k = vector(1024)
let inl = vo - v0 - k*lsb
let ainl = abs(inl)
let inl_mv = vecmax(ainl)*1000
let dnl = (vo[1,1023] - vo[0,1022])/lsb - 1
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)
let lsb_mv = lsb*1000
* the worst code: the first k where |INL(k)| is the largest
let peak = vecmax(ainl)
let inl_code = -1
let i = 0
while i < 1024
  if ainl[i] >= peak
    let inl_code = i
    break
  end
  let i = i + 1
end
print inl_mv dnl_max_lsb dnl_min_lsb lsb_mv inl_code
.endc

.end
