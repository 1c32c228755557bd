ISAVO supply -- active and power-down VDDA current, mid-scale shift across VDDA
*   0-20 us   enabled at code 512, VDDA = vdd
*   20-40 us  EN low as the sequencer drops it: out_en and code lines, then buf_en and bias_en 100 ns later
*   40-80 us  enabled at code 512, VDDA 3.0 V, stepped to 3.6 V at 60 us
* Figures: ISAVO measurements, section supply.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8

* ---- Force
vdda vdda 0 pwl(0 {vdd} 40.1u {vdd} 41.1u 3.0 60u 3.0 61u 3.6)
vddl vddl 0 {vdd_lv}
vrefh refh 0 0.8
rrefh refh VREFH 10
vrefl refl 0 0.1
rrefl refl VREFL 10
* code 512: thermometer lines 0-7 high, binary lines low; they drop with out_en at 20 us
vcode code 0 pwl(0 {vdd_lv} 20u {vdd_lv} 20.002u 0 40.1u 0 40.102u {vdd_lv})
vout_en out_en_l 0 pwl(0 {vdd_lv} 20u {vdd_lv} 20.002u 0 42.1u 0 42.102u {vdd_lv})
vbuf_en buf_en_l 0 pwl(0 {vdd_lv} 20.1u {vdd_lv} 20.102u 0 41.1u 0 41.102u {vdd_lv})
vbias_en bias_en_l 0 pwl(0 {vdd_lv} 20.1u {vdd_lv} 20.102u 0 40.1u 0 40.102u {vdd_lv})

* ---- DUT
* the 24 lines leave the logic through the kit's buf_1 on VDDL (register output stage)
xreg vddl 0 0 0 0 0 0 0 0 code code code code code code code code 0 0 0 0 0 0 bias_en_l buf_en_l
+ out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q therm_l9_q therm_l8_q
+ therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q therm_l1_q therm_l0_q bin_l5_q
+ bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q buf_en_l_q out_en_l_q isavo_regout
xdut vdda vddl 0 VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q pok_l isavo_analog
xload VOUT 0 varactor_load

* ---- Probe / Control
.save i(vdda) v(VOUT)
.control
set num_threads=1
tran 5n 80u 0 20n
.endc
.include meas/supply.meas
.end
