ISAVO cosim smoke -- isavo_ctrl alone through d_cosim: wake-up counts, code lines, power-down, reset
* Run from the project root after `make cosim`:  ngspice -b tests/cases/cosim_smoke.sp
* CLK 10 MHz, rising edges at 0.05 + 0.1 k us; every EN move comes 10 ns after an edge (the longest
* synchroniser wait). Phases:
*   0.33 us   RST_N released; EN low, CODE 0: every line low
*   1.06 us   EN high with CODE 693 (MSB 10, LSB 53); 1.86 us CODE 300 (MSB 4, LSB 44) mid-wake
*   7.06 us   EN low after READY: out_en, ready and codes drop, buf_en and bias_en one clock later
*   8.06 us   EN high; 9.56 us EN low before out_en: everything drops on one edge
*  10.56 us   EN high; 13.56 us EN low between out_en and ready: buf_en and bias_en one clock later
*  14.56 us   EN high; 17.33 us RST_N low between out_en and ready (no clock edge near it); 17.83 us
*             RST_N high again with EN still high: the wake-up starts over
*  23.0 us    VDDL ramps to 0 with the logic awake: every line follows it to 0 V

* ---- Include
.include benches/lib/isavo_ctrl.spice
.model isavo_ctrl_so d_cosim simulation="build/cosim/isavo_ctrl.so"

* ---- Options
.options noinit

* ---- Parameters
.param vdd=3.3 vdd_lv=1.8
.param tclk=100n tedge=1n

* ---- DUT
* pok tied to VDDL: no analog core here, its supplies taken as good
xctrl VDDL 0 clk rst_n VDDL en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0
+ bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0 bias_en_l buf_en_l out_en_l ready isavo_ctrl_x

* ---- Force
vddl VDDL 0 pwl(0 {vdd_lv} 23u {vdd_lv} 23.1u 0)
vclk clk 0 pulse(0 {vdd_lv} 50n {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_n 0 pwl(0 0 0.33u 0 0.331u {vdd_lv} 17.33u {vdd_lv} 17.331u 0 17.83u 0 17.831u {vdd_lv})
ven en 0 pwl(0 0 1.06u 0 1.061u {vdd_lv} 7.06u {vdd_lv} 7.061u 0
+ 8.06u 0 8.061u {vdd_lv} 9.56u {vdd_lv} 9.561u 0
+ 10.56u 0 10.561u {vdd_lv} 13.56u {vdd_lv} 13.561u 0 14.56u 0 14.561u {vdd_lv})
* CODE 0 -> 693 (10_1011_0101) at 1.06 us -> 300 (01_0010_1100) at 1.86 us
.param c1=1.06u c2=1.86u
vc9 code9 0 pwl(0 0 {c1} 0 {c1+1n} {vdd_lv} {c2} {vdd_lv} {c2+1n} 0)
vc8 code8 0 pwl(0 0 {c1} 0 {c2} 0 {c2+1n} {vdd_lv})
vc7 code7 0 pwl(0 0 {c1} 0 {c1+1n} {vdd_lv} {c2} {vdd_lv} {c2+1n} 0)
vc6 code6 0 pwl(0 0 {c1} 0 {c2} 0)
vc5 code5 0 pwl(0 0 {c1} 0 {c1+1n} {vdd_lv} {c2} {vdd_lv} {c2+1n} {vdd_lv})
vc4 code4 0 pwl(0 0 {c1} 0 {c1+1n} {vdd_lv} {c2} {vdd_lv} {c2+1n} 0)
vc3 code3 0 pwl(0 0 {c1} 0 {c2} 0 {c2+1n} {vdd_lv})
vc2 code2 0 pwl(0 0 {c1} 0 {c1+1n} {vdd_lv} {c2} {vdd_lv} {c2+1n} {vdd_lv})
vc1 code1 0 pwl(0 0 {c1} 0 {c2} 0)
vc0 code0 0 pwl(0 0 {c1} 0 {c1+1n} {vdd_lv} {c2} {vdd_lv} {c2+1n} 0)

* ---- Probe: the code on the lines, read back at half the logic supply
.func hi(x) {u(x - vdd_lv/2)}
bmsb msb 0 v = hi(v(therm_l0)) + hi(v(therm_l1)) + hi(v(therm_l2)) + hi(v(therm_l3))
+ + hi(v(therm_l4)) + hi(v(therm_l5)) + hi(v(therm_l6)) + hi(v(therm_l7)) + hi(v(therm_l8))
+ + hi(v(therm_l9)) + hi(v(therm_l10)) + hi(v(therm_l11)) + hi(v(therm_l12)) + hi(v(therm_l13))
+ + hi(v(therm_l14))
* a bubble is a therm line high above a low one: a thermometer code has none
bbub bubbles 0 v = hi(v(therm_l1))*(1-hi(v(therm_l0))) + hi(v(therm_l2))*(1-hi(v(therm_l1)))
+ + hi(v(therm_l3))*(1-hi(v(therm_l2))) + hi(v(therm_l4))*(1-hi(v(therm_l3)))
+ + hi(v(therm_l5))*(1-hi(v(therm_l4))) + hi(v(therm_l6))*(1-hi(v(therm_l5)))
+ + hi(v(therm_l7))*(1-hi(v(therm_l6))) + hi(v(therm_l8))*(1-hi(v(therm_l7)))
+ + hi(v(therm_l9))*(1-hi(v(therm_l8))) + hi(v(therm_l10))*(1-hi(v(therm_l9)))
+ + hi(v(therm_l11))*(1-hi(v(therm_l10))) + hi(v(therm_l12))*(1-hi(v(therm_l11)))
+ + hi(v(therm_l13))*(1-hi(v(therm_l12))) + hi(v(therm_l14))*(1-hi(v(therm_l13)))
bcode code 0 v = 64*v(msb) + 32*hi(v(bin_l5)) + 16*hi(v(bin_l4)) + 8*hi(v(bin_l3))
+ + 4*hi(v(bin_l2)) + 2*hi(v(bin_l1)) + hi(v(bin_l0))
* the sum of all 25 line voltages: 0 V only if every line is at 0 V (for the unpowered phase)
bvsum vsum 0 v = v(therm_l14) + v(therm_l13) + v(therm_l12) + v(therm_l11) + v(therm_l10)
+ + v(therm_l9) + v(therm_l8) + v(therm_l7) + v(therm_l6) + v(therm_l5) + v(therm_l4)
+ + v(therm_l3) + v(therm_l2) + v(therm_l1) + v(therm_l0) + v(bin_l5) + v(bin_l4) + v(bin_l3)
+ + v(bin_l2) + v(bin_l1) + v(bin_l0) + v(bias_en_l) + v(buf_en_l) + v(out_en_l) + v(ready)

.control
set num_threads=1
save clk rst_n en VDDL bias_en_l buf_en_l out_en_l ready code bubbles vsum
tran 1n 24u 0 5n
let th = 0.5 * v(vddl)[0]
let tclk = 100n
* a failed measure keeps its old value: each starts at 1e9, which every check below rejects
foreach m bias1 buf1 out1 rdy1 code_reset code_sync code_first code_changed code_awake code_pd
+ code_pd_mid bubbles_max out_off1 rdy_off1 buf_off1 bias_off1 buf_off2 bias_off2 out_max2
+ out_off3 buf_off3 bias_off3 rdy_max3 out_off4 bias_off4 code_rst bias5 rdy5 vhigh_awake
+ vsum_unpowered
  let $m = 1e9
end

* ---- wake-up from EN rising at 1.06 us: bias_en 3 edges on, then counts 8, 18, 44 after it
meas tran bias1 when v(bias_en_l)=th rise=1
meas tran buf1 when v(buf_en_l)=th rise=1
meas tran out1 when v(out_en_l)=th rise=1
meas tran rdy1 when v(ready)=th rise=1
let t_bias_us = (bias1 - 1.06u) * 1e6
let t_buf_us = (buf1 - 1.06u) * 1e6
let t_out_us = (out1 - 1.06u) * 1e6
let t_ready_us = (rdy1 - 1.06u) * 1e6
let buf_count = (buf1 - bias1) / tclk
let out_count = (out1 - bias1) / tclk
let ready_count = (rdy1 - bias1) / tclk

* ---- codes on the lines: in reset, with EN high but not yet through the synchroniser, on the
* first code, after the mid-wake change, awake, and in power-down after two EN falls
meas tran code_reset find v(code) at=0.3u
meas tran code_sync find v(code) at=1.2u
meas tran code_first find v(code) at=1.5u
meas tran code_changed find v(code) at=2.0u
meas tran code_awake find v(code) at=7.0u
meas tran code_pd find v(code) at=7.5u
meas tran code_pd_mid find v(code) at=10.0u
meas tran bubbles_max max v(bubbles) from=0 to=23u

* ---- EN low after READY (7.06 us): out_en and ready on one edge, buf_en and bias_en one later
meas tran out_off1 when v(out_en_l)=th fall=1
meas tran rdy_off1 when v(ready)=th fall=1
meas tran buf_off1 when v(buf_en_l)=th fall=1
meas tran bias_off1 when v(bias_en_l)=th fall=1
let t_out_off_us = (out_off1 - 7.06u) * 1e6
let ready_off_lag_ns = (rdy_off1 - out_off1) * 1e9
let buf_off_lag_clk = (buf_off1 - out_off1) / tclk
let bias_off_lag_clk = (bias_off1 - out_off1) / tclk

* ---- EN low before out_en (9.56 us): buf_en and bias_en on the first edge, out_en never up
meas tran buf_off2 when v(buf_en_l)=th fall=2
meas tran bias_off2 when v(bias_en_l)=th fall=2
meas tran out_max2 max v(out_en_l) from=8u to=10.5u
let t_mid_off_us = (bias_off2 - 9.56u) * 1e6
let mid_buf_lag_ns = (buf_off2 - bias_off2) * 1e9

* ---- EN low between out_en and ready (13.56 us): the switch opens first, ready never up
meas tran out_off3 when v(out_en_l)=th fall=2
meas tran buf_off3 when v(buf_en_l)=th fall=3
meas tran bias_off3 when v(bias_en_l)=th fall=3
meas tran rdy_max3 max v(ready) from=10.5u to=14.5u
let late_buf_lag_clk = (buf_off3 - out_off3) / tclk
let late_bias_lag_clk = (bias_off3 - out_off3) / tclk

* ---- RST_N low at 17.33 us, 17 ns before the next edge would come: everything at once
meas tran out_off4 when v(out_en_l)=th fall=3
meas tran bias_off4 when v(bias_en_l)=th fall=4
meas tran code_rst find v(code) at=17.5u
let t_rst_off_ns = (max(out_off4, bias_off4) - 17.33u) * 1e9
* RST_N high at 17.83 us with EN high: two edges of reset release, then the EN synchroniser
meas tran bias5 when v(bias_en_l)=th rise=5
meas tran rdy5 when v(ready)=th rise=2
let t_rst_bias_us = (bias5 - 17.83u) * 1e6
let rst_ready_count = (rdy5 - bias5) / tclk

* ---- VDDL ramped to 0 with the logic awake: every line at 0 V
meas tran vhigh_awake find v(ready) at=22.9u
meas tran vsum_unpowered max v(vsum) from=23.2u to=24u
let vsum_unpowered_mv = vsum_unpowered * 1e3

* ---- checks: each figure against what the RTL promises
let fails = 0
if (t_bias_us < 0.28) | (t_bias_us > 0.30)
  echo "FAIL: bias_en not 3 edges after EN"
  let fails = fails + 1
end
if (abs(buf_count - 8) > 0.05) | (abs(out_count - 18) > 0.05) | (abs(ready_count - 44) > 0.05)
  echo "FAIL: wake-up counts are not 8, 18, 44"
  let fails = fails + 1
end
if (code_reset <> 0) | (code_sync <> 0) | (code_pd <> 0) | (code_pd_mid <> 0) | (code_rst <> 0)
  echo "FAIL: a code line high in reset or power-down"
  let fails = fails + 1
end
if (code_first <> 693) | (code_changed <> 300) | (code_awake <> 300) | (bubbles_max <> 0)
  echo "FAIL: code lines differ from CODE"
  let fails = fails + 1
end
if (t_out_off_us < 0.28) | (t_out_off_us > 0.30) | (abs(ready_off_lag_ns) > 1)
  echo "FAIL: out_en and ready not on the first edge after EN fell"
  let fails = fails + 1
end
if (abs(buf_off_lag_clk - 1) > 0.05) | (abs(bias_off_lag_clk - 1) > 0.05)
  echo "FAIL: buf_en and bias_en not one clock after out_en"
  let fails = fails + 1
end
if (t_mid_off_us < 0.28) | (t_mid_off_us > 0.30) | (abs(mid_buf_lag_ns) > 1) | (out_max2 > 0.1)
  echo "FAIL: EN low before out_en did not power down on one edge"
  let fails = fails + 1
end
if (abs(late_buf_lag_clk - 1) > 0.05) | (abs(late_bias_lag_clk - 1) > 0.05) | (rdy_max3 > 0.1)
  echo "FAIL: EN low after out_en did not open the switch first"
  let fails = fails + 1
end
if (t_rst_off_ns > 5) | (t_rst_bias_us < 0.41) | (t_rst_bias_us > 0.43)
  echo "FAIL: RST_N did not force power-down at once, or the release took the wrong count"
  let fails = fails + 1
end
if (abs(rst_ready_count - 44) > 0.05)
  echo "FAIL: wake-up after reset does not reach ready at count 44"
  let fails = fails + 1
end
if (abs(vhigh_awake - v(vddl)[0]) > 0.01) | (vsum_unpowered_mv > 1)
  echo "FAIL: lines not at VDDL when high, or not at 0 V with VDDL at 0"
  let fails = fails + 1
end

echo "---- figures (times from the EN or RST_N move; counts in CLK periods)"
print t_bias_us t_buf_us t_out_us t_ready_us buf_count out_count ready_count
print code_reset code_sync code_first code_changed code_awake code_pd code_pd_mid bubbles_max
print t_out_off_us ready_off_lag_ns buf_off_lag_clk bias_off_lag_clk
print t_mid_off_us mid_buf_lag_ns out_max2
print late_buf_lag_clk late_bias_lag_clk rdy_max3
print t_rst_off_ns code_rst t_rst_bias_us rst_ready_count
print vhigh_awake vsum_unpowered_mv
print fails
.endc
.end
