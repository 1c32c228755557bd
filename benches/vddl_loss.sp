ISAVO vddl_loss -- VDDL lost while awake at code 1023, VDDA up: the macro reaches power-down
*   0-1 us     VDDA and VDDL ramp up together; the 24 lines at code 1023, the enables as the
*              sequencer raises them (bias 1.2 us, buffer 2.2 us, switch 3.2 us)
*   10 us      VDDL falls to 0 in tfall: 1 us, then (same die) 100 us
* The lines leave the logic through the kit's buf_1 on VDDL: during the fall they follow VDDL, as the
* registers' outputs would. No logic: the sequencer's part is the enables' schedule above.
* Figures: ISAVO measurements, section vddl_loss.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
* Gear, as the vddl_off bench: supply currents without the trapezoidal rule's ringing
.options method=gear

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8
.param tfall=1u

* ---- Force
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd_lv} 10u {vdd_lv} {10u+tfall} 0)
vrefh refh 0 0.8
rrefh refh VREFH 10
vrefl refl 0 0.1
rrefl refl VREFL 10
* code 1023 (every line high) and the enables, each at VDDL once raised
bcode code 0 v = v(vddl)
bbias bias_en_l 0 v = v(vddl) * u(time - 1.2u)
bbuf buf_en_l 0 v = v(vddl) * u(time - 2.2u)
bout out_en_l 0 v = v(vddl) * u(time - 3.2u)

* ---- DUT
xreg vddl 0 code code code code code code code code code code code code code code code code code code
+ code code code bias_en_l buf_en_l out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q
+ therm_l10_q therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q buf_en_l_q
+ out_en_l_q isavo_regout
xana vdda vddl 0 VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q pok_l isavo_analog
xload VOUT 0 varactor_load

* ---- Probe / Control
.save i(vdda) i(vrefh) v(VOUT) v(vddl)
.control
set num_threads=1
* uic: every node starts at 0 V with the supplies; read 10 us after VDDL passes 0.8 V
tran 5n 21.5u 0 20n uic
set fall = fast
.include meas/vddl_loss_fall.meas
alterparam tfall=100u
reset
tran 20n 81u 0 100n uic
set fall = slow
.include meas/vddl_loss_fall.meas
.endc
.include meas/vddl_loss.meas
.end
