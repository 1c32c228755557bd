ISAVO settle -- full-scale code step up and down into 20 pF, to within 1 LSB (plan, Benches: settle)
* Whole analog macro, enables high and settled from the start (the operating point at t = 0, then
* 10 us at code 0). The register's CLK edges are at 10 us and 20 us: the 1.8 V code lines switch
* right after each edge with 1 ns ramps (all 21 lines together, as isavo_ctrl's flops do):
*   0 - 10 us   code 0
*   10 - 20 us  code 1023   (up step timed from the edge at 10 us)
*   20 - 30 us  code 0      (down step timed from the edge at 20 us)
* References 0.8 V and 0.1 V each through 10 ohm; VOUT carries the varactor load (20 pF).
* The run's own endpoint LSB: V(1023) and V(0) are VOUT at the end of their 10 us segments, and
* each is the "final" of its step; lsb = (V(1023) - V(0))/1023.
*   t_settle_up_us  edge at 10 us to the last time VOUT is outside V(1023) +/- 1 LSB
*   t_settle_dn_us  edge at 20 us to the last time VOUT is outside V(0) +/- 1 LSB
*   t_settle_us     the worse of the two (the specification's row)
*   lsb_mv, and for the record overshoot_up_mv / overshoot_dn_mv past final
* If an endpoint is more than 50 mV off the ideal transfer (0.2 V, 1.5986 V), the macro is not
* converting and no figure is printed.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
.options itl4=40

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8
.param vrefh=0.8 vrefl=0.1 rref=10
.param tedge1=10u tedge2=20u tend=30u

* ---- Force
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd_lv}
vss  VSS  0 0
vrh vrh0 0 {vrefh}
rrh vrh0 VREFH {rref}
vrl vrl0 0 {vrefl}
rrl vrl0 VREFL {rref}
vbias bias_en_l 0 {vdd_lv}
vbuf  buf_en_l  0 {vdd_lv}
vout_en out_en_l 0 {vdd_lv}
* every code line (15 thermometer, 6 binary): low for code 0, high for code 1023
vcode cl 0 pwl(0 0 {tedge1} 0 {tedge1+1n} {vdd_lv} {tedge2} {vdd_lv} {tedge2+1n} 0)

* ---- DUT
* the 24 lines leave the logic through the kit's buf_1 on VDDL (register output stage)
xreg VDDL VSS cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl cl bias_en_l buf_en_l
+ out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q therm_l9_q therm_l8_q
+ therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q therm_l1_q therm_l0_q bin_l5_q
+ bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q buf_en_l_q out_en_l_q isavo_regout
xdut VDDA VDDL VSS VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q isavo_analog
xload VOUT VSS varactor_load cload=20p

* ---- Probe / Control
.save v(VOUT)
.control
set num_threads=1
tran 2n 30u 0 5n
meas tran v1023 find v(VOUT) at=19.99u
meas tran v0 find v(VOUT) at=29.99u
if abs(v0 - 0.2) gt 0.05 or abs(v1023 - 1.5986) gt 0.05
  echo "settle: endpoints off the transfer, V(0) = $&v0 V, V(1023) = $&v1023 V; no figures"
  quit 1
end
let lsb = (v1023 - v0)/1023
let vo = v(VOUT)
* last sample outside the band in each segment (time resolution 5 ns or better)
let out_up = (time gt 10u) * (time lt 19.99u) * (abs(vo - v1023) gt lsb)
let out_dn = (time gt 20u) * (time lt 29.99u) * (abs(vo - v0) gt lsb)
let t_settle_up_us = (vecmax(time*out_up) - 10u)*1e6
let t_settle_dn_us = (vecmax(time*out_dn) - 20u)*1e6
let t_settle_us = t_settle_up_us
if t_settle_dn_us gt t_settle_up_us
  let t_settle_us = t_settle_dn_us
end
let in_up = (time gt 10u) * (time lt 19.99u)
let in_dn = (time gt 20u) * (time lt 29.99u)
let overshoot_up_mv = (vecmax(vo*in_up) - v1023)*1e3
let overshoot_dn_mv = (v0 - vecmin(vo*in_dn + 10*(1 - in_dn)))*1e3
let lsb_mv = lsb*1e3
print lsb_mv t_settle_up_us t_settle_dn_us
print overshoot_up_mv overshoot_dn_mv
print t_settle_us
.endc

.end
