ISAVO system -- the whole macro (sequencer through d_cosim, analog on transistors) doing its job
* Plan, Benches: system; design review DR6, DR7, DR8; second review case 1. Prints misses (the
* number of failed checks below), ready_us (EN to READY in the first wake-up) and
* iref_vddl_off_ua (the VREFH current in phase A, a row of its own).
* CLK 10 MHz, rising edges at 50 ns + k 100 ns; EN and CODE change 2 ns after an edge.
*   A  0-6 us     VDDA rises (0-1 us) with VDDL at 0, RST_N and EN low. At 3.5 us: VOUT < 10 mV,
*                 VDDA current < 1 uA (nothing biased), VREFH current < 1 uA (every leg on VREFL).
*                 VDDL rises 4-5 us; RST_N released at 6 us.
*   B  7.5 us     reset, EN low: VOUT < 10 mV, VDDA current < 1 uA.
*   C  8.052 us   wake-up at code 1023: READY rises, and at its edge VOUT is within 1 LSB of the
*                 segment's final value (18.05 us).
*   D  18.052 us  code 0 for 10 us, then 14 codes of 5 us each: each within 2 LSB of the run's
*                 endpoint line V(0) + k LSB at the end of its segment (16 codes with 0 and 1023).
*   E  98.052 us  EN low for 20 us after activity: at 118 us VOUT < 10 mV, VDDA current < 1 uA.
*   F  118.052 us wake-up at code 300, EN dropped 1.5 us later (mid-wake, before out_en): at
*                 123 us VOUT < 10 mV, READY low, VDDA current < 1 uA.
*   G  124.052 us wake-up at code 700; code 300 at 125.052 us and 600 at 126.552 us (codes
*                 changing during wake-up): at READY's edge VOUT within 1 LSB of its final value
*                 (134 us); at 134 us VOUT within 2 LSB of the line at 600.
*   H  134.052 us EN low; 140.052 us wake-up at code 900; RST_N low at 142.0 us (mid-wake):
*                 at 143.5 us VOUT < 10 mV and READY low; RST_N released at 144 us with EN high:
*                 at 154 us READY high and VOUT within 2 LSB of the line at 900.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice
.include lib/isavo_ctrl.spice
.model isavo_ctrl_so d_cosim simulation="$ROOT/build/cosim/isavo_ctrl.so"

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8

* ---- Force
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 4u 0 5u {vdd_lv})
vrefh refh 0 0.8
rrefh refh VREFH 10
vrefl refl 0 0.1
rrefl refl VREFL 10
vclk clk_u 0 pulse(0 1 50n 1n 1n 49n 100n)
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
xctrl vddl 0 clk rst_n en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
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
+ buf_en_l_q out_en_l_q isavo_analog
xload VOUT 0 varactor_load

* ---- Probe / Control
.save v(VOUT) v(ready) i(vdda) i(vrefh)
.control
set num_threads=1
tran 2n 154.1u 0 10n uic
let ia = -i(vdda)
let ih = abs(i(vrefh))
let vo = v(VOUT)
* A: VDDA up, VDDL at 0
meas tran a_vout find vo at=3.5u
meas tran a_ia avg ia from=3u to=3.5u
meas tran a_ih avg ih from=3u to=3.5u
let miss_a = (abs(a_vout) gt 10m) + (a_ih gt 1u) + (a_ia gt 1u)
* the VREFH current in that state also stands as its own figure (second review, case 1)
let iref_vddl_off_ua = a_ih * 1e6
* B: reset, EN low
meas tran b_vout find vo at=7.5u
meas tran b_ia avg ia from=7u to=7.5u
let miss_b = (abs(b_vout) gt 10m) + (b_ia gt 1u)
* C: first wake-up, code 1023; READY must find VOUT within 1 LSB of final
meas tran v1023 find vo at=18.05u
meas tran v0 find vo at=28.05u
let lsb = (v1023 - v0) / 1023
meas tran c_tready when v(ready)=0.8 rise=1 from=8.052u
meas tran c_vready find vo when v(ready)=0.8 rise=1 from=8.052u
let miss_c = abs(c_vready - v1023) gt lsb
let ready_us = (c_tready - 8.052u) * 1e6
* D: 14 codes on the endpoint line, each within 2 LSB at the end of its 5 us segment
meas tran d1 find vo at=33.05u
meas tran d64 find vo at=38.05u
meas tran d127 find vo at=43.05u
meas tran d128 find vo at=48.05u
meas tran d255 find vo at=53.05u
meas tran d256 find vo at=58.05u
meas tran d341 find vo at=63.05u
meas tran d511 find vo at=68.05u
meas tran d512 find vo at=73.05u
meas tran d682 find vo at=78.05u
meas tran d767 find vo at=83.05u
meas tran d895 find vo at=88.05u
meas tran d960 find vo at=93.05u
meas tran d1022 find vo at=98.05u
let miss_d = (abs(d1 - v0 - 1*lsb) gt 2*lsb) + (abs(d64 - v0 - 64*lsb) gt 2*lsb)
let miss_d = miss_d + (abs(d127 - v0 - 127*lsb) gt 2*lsb) + (abs(d128 - v0 - 128*lsb) gt 2*lsb)
let miss_d = miss_d + (abs(d255 - v0 - 255*lsb) gt 2*lsb) + (abs(d256 - v0 - 256*lsb) gt 2*lsb)
let miss_d = miss_d + (abs(d341 - v0 - 341*lsb) gt 2*lsb) + (abs(d511 - v0 - 511*lsb) gt 2*lsb)
let miss_d = miss_d + (abs(d512 - v0 - 512*lsb) gt 2*lsb) + (abs(d682 - v0 - 682*lsb) gt 2*lsb)
let miss_d = miss_d + (abs(d767 - v0 - 767*lsb) gt 2*lsb) + (abs(d895 - v0 - 895*lsb) gt 2*lsb)
let miss_d = miss_d + (abs(d960 - v0 - 960*lsb) gt 2*lsb) + (abs(d1022 - v0 - 1022*lsb) gt 2*lsb)
* E: power-down after activity
meas tran e_vout find vo at=118u
meas tran e_ia avg ia from=113u to=118u
let miss_e = (abs(e_vout) gt 10m) + (e_ia gt 1u)
* F: EN dropped mid-wake
meas tran f_vout find vo at=123u
meas tran f_ready find v(ready) at=123u
meas tran f_ia avg ia from=122.5u to=123.5u
let miss_f = (abs(f_vout) gt 10m) + (f_ready gt 0.5) + (f_ia gt 1u)
* G: codes changing during wake-up
meas tran g_final find vo at=134u
meas tran g_vready find vo when v(ready)=0.8 rise=1 from=124.052u
let miss_g = (abs(g_vready - g_final) gt lsb) + (abs(g_final - v0 - 600*lsb) gt 2*lsb)
* H: RST_N asserted mid-wake, then released with EN high
meas tran h_vout find vo at=143.5u
meas tran h_ready find v(ready) at=143.5u
meas tran h_ready2 find v(ready) at=154u
meas tran h_final find vo at=154u
let miss_h = (abs(h_vout) gt 10m) + (h_ready gt 0.5) + (h_ready2 lt 0.8) + (abs(h_final - v0 - 900*lsb) gt 2*lsb)
let misses = miss_a + miss_b + miss_c + miss_d + miss_e + miss_f + miss_g + miss_h
let lsb_mv = lsb * 1e3
print miss_a miss_b miss_c miss_d miss_e miss_f miss_g miss_h lsb_mv ready_us iref_vddl_off_ua
print misses
.endc
.end
