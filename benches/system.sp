ISAVO system -- the whole macro (sequencer through d_cosim, analog on transistors) doing its job
* CLK 10 MHz, rising edges at 50 ns + k 100 ns; EN and CODE change 2 ns after an edge.
*   A  0-6 us      VDDA up (0-1 us) with VDDL at 0, RST_N and EN low; VDDL up 4-5 us
*   B  6-8 us      RST_N released at 6 us, EN low
*   C  8.052 us    wake-up at code 1023
*   D  18.052 us   code 0 for 10 us, then 14 codes of 5 us each
*   E  98.052 us   EN low for 20 us after activity
*   F  118.052 us  wake-up at code 300, EN dropped 1.5 us later (before out_en)
*   G  124.052 us  wake-up at code 700; code 300 at 125.052 us, 600 at 126.552 us
*   H  134.052 us  EN low; 140.052 us wake-up at code 900; RST_N low 142-144 us with EN high
* Figures and the checks of each phase: ISAVO measurements, section system.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice
.include lib/isavo_ctrl.spice
.model isavo_ctrl_so d_cosim simulation="$ROOT/build/cosim/isavo_ctrl.so"

* ---- Options
* KLU: the extracted ladder's coupling capacitors make the matrix dense; KLU solves it faster
.options klu

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8

* ---- Force
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 4u 0 5u {vdd_lv})
vrefh refh 0 0.8
rrefh refh VREFH 10
vrefl refl 0 0.1
rrefl refl VREFL 10
* CLK from the event-driven side: a NOR gate fed back on itself with 50 ns each way, held low until
* 1 ps, rises at 50 ns + k 100 ns; a bridge makes its 1 ns edges, as a pulse source would, but
* without the source's breakpoints, which cut the analog step to a tenth after each of its 4 corners
* a cycle (design notes: CI on any machine). The hold is low at t = 0 and inverted, so that the
* event-driven operating point starts from settled nodes.
vclkrel clkrel_u 0 pwl(0 0 1p 1)
aclkrel [clkrel_u] [d_clkrel] clk_rel
.model clk_rel adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-15 fall_delay=1e-15
aclkhold d_clkrel d_clkhold clk_hold
.model clk_hold d_inverter rise_delay=1e-15 fall_delay=1e-15
aclkosc [d_clkhold d_clko] d_clko clk_osc
.model clk_osc d_nor rise_delay=50n fall_delay=50n
aclk [d_clko] [clk_u] clk_out
.model clk_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
bclk clk 0 v = v(clk_u) * v(vddl)
vrst rst_u 0 pwl(0 0 6u 0 6.001u 1 142u 1 142.001u 0 144u 0 144.001u 1)
brst rst_n 0 v = v(rst_u) * v(vddl)
ven en_u 0 pwl(0 0 8.052u 0 8.053u 1 98.052u 1 98.053u 0 118.052u 0 118.053u 1 119.552u 1
+ 119.553u 0 124.052u 0 124.053u 1 134.052u 1 134.053u 0 140.052u 0 140.053u 1)
ben en 0 v = v(en_u) * v(vddl)
* the code as a number; the ten bit lines are made from it at VDDL
vcodev codev 0 pwl(0 1023 18.052u 1023 18.053u 0 28.052u 0 28.053u 1 33.052u 1 33.053u 64
+ 38.052u 64 38.053u 127 43.052u 127 43.053u 128 48.052u 128 48.053u 255 53.052u 255 53.053u 256
+ 58.052u 256 58.053u 341 63.052u 341 63.053u 511 68.052u 511 68.053u 512 73.052u 512 73.053u 682
+ 78.052u 682 78.053u 767 83.052u 767 83.053u 895 88.052u 895 88.053u 960 93.052u 960 93.053u 1022
+ 98.052u 1022 98.053u 300 124.052u 300 124.053u 700 125.052u 700 125.053u 300 126.552u 300
+ 126.553u 600 134.052u 600 134.053u 900)
bc9 code9 0 v = v(vddl) * (floor(v(codev)/512 + 1e-6) - 2*floor(v(codev)/1024 + 1e-6))
bc8 code8 0 v = v(vddl) * (floor(v(codev)/256 + 1e-6) - 2*floor(v(codev)/512 + 1e-6))
bc7 code7 0 v = v(vddl) * (floor(v(codev)/128 + 1e-6) - 2*floor(v(codev)/256 + 1e-6))
bc6 code6 0 v = v(vddl) * (floor(v(codev)/64 + 1e-6) - 2*floor(v(codev)/128 + 1e-6))
bc5 code5 0 v = v(vddl) * (floor(v(codev)/32 + 1e-6) - 2*floor(v(codev)/64 + 1e-6))
bc4 code4 0 v = v(vddl) * (floor(v(codev)/16 + 1e-6) - 2*floor(v(codev)/32 + 1e-6))
bc3 code3 0 v = v(vddl) * (floor(v(codev)/8 + 1e-6) - 2*floor(v(codev)/16 + 1e-6))
bc2 code2 0 v = v(vddl) * (floor(v(codev)/4 + 1e-6) - 2*floor(v(codev)/8 + 1e-6))
bc1 code1 0 v = v(vddl) * (floor(v(codev)/2 + 1e-6) - 2*floor(v(codev)/4 + 1e-6))
bc0 code0 0 v = v(vddl) * (floor(v(codev) + 1e-6) - 2*floor(v(codev)/2 + 1e-6))

* ---- DUT: the macro, isavo_ctrl + isavo_analog
xctrl vddl 0 clk rst_n pok_l en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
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
.save v(VOUT) v(ready) i(vdda) i(vrefh)
.control
set num_threads=1
* steps of at most 20 ns: at tt every figure equals the 10 ns run's to its printed digits but a_vout,
* a_ia, a_ih, b_ia, f_ia (under 0.3 %) and c_tready (0.1 ns), at 89 % of its CPU (design notes, CI cost)
tran 2n 154.1u 0 20n uic
.endc
.include meas/system.meas
.end
