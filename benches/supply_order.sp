ISAVO supply_order -- the whole macro through supply order and VDDL loss, EN high throughout
* The host drives CLK (10 MHz, edges at 50 ns + k 100 ns), RST_N, EN and CODE at 1.8 V levels of its
* own, not scaled by VDDL.
*   V  0-1 us     VDDL up, VDDA at 0; RST_N released at 1 us; EN high at 2.052 us with code 700
*      11-12 us   VDDA arrives, 10 us after VDDL: READY only after VDDA is in range, the wake-up in order
*   R  24-25 us   VDDL falls to 0 with the macro awake, EN high; 27-28 us VDDL returns: pok_l holds
*                 the sequencer cleared, then the full wake-up runs in order
* Figures: ISAVO measurements, section supply_order.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice
.include lib/isavo_ctrl.spice
.model isavo_ctrl_so d_cosim simulation="$ROOT/build/cosim/isavo_ctrl.so"

* ---- Options
.options klu

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8

* ---- Force
vdda vdda 0 pwl(0 0 11u 0 12u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd_lv} 24u {vdd_lv} 25u 0 27u 0 28u {vdd_lv})
vrefh refh 0 0.8
rrefh refh VREFH 10
vrefl refl 0 0.1
rrefl refl VREFL 10
vclk clk 0 pulse(0 {vdd_lv} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd_lv})
ven en 0 pwl(0 0 2.052u 0 2.053u {vdd_lv})
* code 700 = 10_1011_1100
vhi hi 0 pwl(0 0 2.052u 0 2.053u {vdd_lv})

* ---- DUT: the macro, isavo_ctrl + isavo_analog
xctrl vddl 0 clk rst_n pok_l en hi 0 hi 0 hi hi hi hi 0 0
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7 therm_l6 therm_l5
+ therm_l4 therm_l3 therm_l2 therm_l1 therm_l0 bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0
+ bias_en_l buf_en_l out_en_l ready isavo_ctrl_x
* the 24 lines leave the logic through the kit's buf_1 on VDDL (register output stage)
xreg vddl 0 therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7 therm_l6
+ therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0 bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0
+ bias_en_l buf_en_l out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q isavo_regout
xana vdda vddl 0 VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q pok_l isavo_analog
xload VOUT 0 varactor_load

* ---- Probe / Control
.save v(VOUT) v(ready) v(vdda) v(vddl) v(pok_l) v(xana.xopen.bias_en) v(xana.xopen.buf_en) v(xana.xopen.out_en)
.control
set num_threads=1
* uic: every node starts at 0 V with both supplies
tran 2n 40u 0 10n uic
.endc
.include meas/supply_order.meas
.end
