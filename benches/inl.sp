ISAVO inl -- INL and DNL over all 1024 codes at VOUT, endpoint fit (plan, Benches: inl)
* A .dc sweep of a code source 0..1023; B-sources turn the code into the 1.8 V lines of
* isavo_ctrl's registers (therm_l<i> high when floor(code/64) > i, bin_l<j> = bit j of code).
* The whole analog macro (shifters, ladder, bias, buffer, output switch) converts; VOUT carries
* the varactor load. References 0.8 V and 0.1 V, each through 10 ohm (the specification's bench).
* LSB = (V(1023) - V(0))/1023; INL(k) = V(k) - V(0) - k LSB; inl_mv = max |INL(k)|;
* DNL(k) = (V(k) - V(k-1))/LSB - 1. Prints inl_mv, dnl_max_lsb, dnl_min_lsb, lsb_mv and the
* worst code inl_code (design review DR1). If either endpoint is more than 50 mV off the ideal
* transfer (0.2 V, 1.5986 V), the macro is not converting and no figure is printed.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice

* ---- Options
* more DC-curve iterations: up to seven shifter latches flip between neighbouring codes (63 -> 64).
* No gmin or source stepping: each point starts from the previous code's solution, which converges
* directly; with stepping on, ngspice's compatibility mode under signoff steps at every point and a
* run takes 20 minutes instead of under 2 (same figures, tt). A point that does not converge fails
* the run loudly.
.options itl2=200 gminsteps=0 srcsteps=0

* ---- Parameters (signoff's corner lines follow and win)
.param vdd=3.3 vdd_lv=1.8
.param vrefh=0.8 vrefl=0.1 rref=10

* ---- DUT
xdut VDDA VDDL VSS VREFH VREFL VOUT
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0
+ bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0 bias_en_l buf_en_l out_en_l isavo_analog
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
* the code (swept by .dc) and its bit lines at VDDL; codei rounds the swept value to an integer
vcode code 0 0
bci codei 0 v = floor(v(code) + 0.5)
bt14 therm_l14 0 v = floor(v(codei)/64) > 14 ? v(VDDL) : 0
bt13 therm_l13 0 v = floor(v(codei)/64) > 13 ? v(VDDL) : 0
bt12 therm_l12 0 v = floor(v(codei)/64) > 12 ? v(VDDL) : 0
bt11 therm_l11 0 v = floor(v(codei)/64) > 11 ? v(VDDL) : 0
bt10 therm_l10 0 v = floor(v(codei)/64) > 10 ? v(VDDL) : 0
bt9  therm_l9  0 v = floor(v(codei)/64) > 9  ? v(VDDL) : 0
bt8  therm_l8  0 v = floor(v(codei)/64) > 8  ? v(VDDL) : 0
bt7  therm_l7  0 v = floor(v(codei)/64) > 7  ? v(VDDL) : 0
bt6  therm_l6  0 v = floor(v(codei)/64) > 6  ? v(VDDL) : 0
bt5  therm_l5  0 v = floor(v(codei)/64) > 5  ? v(VDDL) : 0
bt4  therm_l4  0 v = floor(v(codei)/64) > 4  ? v(VDDL) : 0
bt3  therm_l3  0 v = floor(v(codei)/64) > 3  ? v(VDDL) : 0
bt2  therm_l2  0 v = floor(v(codei)/64) > 2  ? v(VDDL) : 0
bt1  therm_l1  0 v = floor(v(codei)/64) > 1  ? v(VDDL) : 0
bt0  therm_l0  0 v = floor(v(codei)/64) > 0  ? v(VDDL) : 0
bb5 bin_l5 0 v = floor(v(codei)/32)    - 2*floor(v(codei)/64) > 0.5 ? v(VDDL) : 0
bb4 bin_l4 0 v = floor(v(codei)/16)    - 2*floor(v(codei)/32) > 0.5 ? v(VDDL) : 0
bb3 bin_l3 0 v = floor(v(codei)/8)     - 2*floor(v(codei)/16) > 0.5 ? v(VDDL) : 0
bb2 bin_l2 0 v = floor(v(codei)/4)     - 2*floor(v(codei)/8) > 0.5 ? v(VDDL) : 0
bb1 bin_l1 0 v = floor(v(codei)/2)     - 2*floor(v(codei)/4) > 0.5 ? v(VDDL) : 0
bb0 bin_l0 0 v = v(codei)              - 2*floor(v(codei)/2) > 0.5 ? v(VDDL) : 0

* ---- Probe and control
.control
set num_threads=1
save v(VOUT)
dc vcode 0 1023 1
let vo = v(VOUT)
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
