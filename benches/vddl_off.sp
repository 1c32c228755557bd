ISAVO vddl_off -- power-up with VDDL at 0: VREFH current and VOUT

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
* Gear: under the trapezoidal rule the startup deck's supply current kept an offset of up to 6%
* for 250 us after its step (ss, -40 C, 3.6 V; scratch runs); under Gear it settled in 0.06 us.
* KLU: the extracted ladder's coupling capacitors make the matrix dense (design notes: CI on any machine)
.options method=gear klu

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3
* VDDA ramp: 1 us (coupling through the latches decides) and 1 ms (their leakage decides)
.param tramp=1u

* ---- Force: VDDA ramps from 0; references up from t = 0 (as in the system bench); VDDL and
* all 24 lines of 1.8 V held at 0
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vrefh refh 0 0.8
rrefh refh VREFH 10
vrefl refl 0 0.1
rrefl refl VREFL 10

* ---- DUT
* the 24 lines leave the unpowered logic through the kit's buf_1 on VDDL (at 0 here)
xreg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 therm_l14_q therm_l13_q therm_l12_q
+ therm_l11_q therm_l10_q therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q
+ therm_l3_q therm_l2_q therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q
+ bin_l0_q bias_en_l_q buf_en_l_q out_en_l_q isavo_regout
xana vdda 0 0 VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q pok_l isavo_analog
xload VOUT 0 varactor_load

* ---- Probe / Control
.save i(vdda) i(vrefh) v(VOUT)
.control
set num_threads=1
* uic: a failed operating point would leave the latches metastable; all nodes start at 0 V
* fast ramp, then the same die (same mismatch draw) with the slow ramp; each read 5-10 us after
* VDDA is up
tran 5n 11u 0 20n uic
set ramp = fast
set tramp_s = 1e-6
.include meas/vddl_off_ramp.meas
alterparam tramp=1m
reset
* slow ramp in steps of at most 5 us: the ten fs_cold mismatch samples read 67.21 pA against 67.22
* pA with 1 us steps, at 66 % of the CPU (design notes, CI cost)
tran 50n 1.01m 0 5u uic
set ramp = slow
set tramp_s = 1e-3
.include meas/vddl_off_ramp.meas
.endc
.include meas/vddl_off.meas
.end
