ISAVO wakeup -- EN to VOUT within 1 LSB, through the sequencer (d_cosim) and the transistors
* CLK 10 MHz (edges at 50 ns + k 100 ns); RST_N released at 0.5 us; EN up 2 ns after the edge at
* 2.05 us (the longest synchroniser wait) with code 1023, held 10 us; then code 0 for 10 us.
* Second wake-up (design review MR10): EN low 22.152-23.052 us at code 0; CODE to 1023 2 ns after the
* edge at 27.75 us, on which READY rises again, and back to 0 at 31.252 us.
* Figures: ISAVO measurements, section wakeup.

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
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_lv}
vrefh refh 0 0.8
rrefh refh VREFH 10
vrefl refl 0 0.1
rrefl refl VREFL 10
vclk clk 0 pulse(0 {vdd_lv} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd_lv})
ven en 0 pwl(0 0 2.052u 0 2.053u {vdd_lv} 22.152u {vdd_lv} 22.153u 0 23.052u 0 23.053u {vdd_lv})
* all ten code bits high (1023) until 12.052 us, then low (0); high again 27.752-31.252 us
vcode code 0 pwl(0 {vdd_lv} 12.052u {vdd_lv} 12.053u 0 27.752u 0 27.753u {vdd_lv} 31.252u {vdd_lv}
+ 31.253u 0)

* ---- DUT: the macro, isavo_ctrl + isavo_analog
xctrl vddl 0 clk rst_n pok_l en code code code code code code code code code code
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
.save v(VOUT) v(ready) v(en) v(bias_en_l) v(buf_en_l) v(out_en_l) v(vdda) v(xana.xopen.xosw.gn) v(xana.xopen.xosw.gp)
.control
set num_threads=1
tran 2n 34.8u 0 10n
.endc
.include meas/wakeup.meas
* ---- Plot data (make plots): VOUT, READY, EN and the three enables, into the run folder; the
* output switch's gates beside them
.control
set wr_singlescale
wrdata wakeup_wave.txt v(VOUT) v(ready) v(en) v(bias_en_l) v(buf_en_l) v(out_en_l)
wrdata wakeup_gates.txt v(xana.xopen.xosw.gn) v(xana.xopen.xosw.gp)
.endc
.end
