ISAVO startup -- beta-multiplier start-up from enable and after supply ramps (bias alone)
* Prints t_start_us: the worst of three cases, each the time from its reference to the last
* moment the bias cell's VDDA current lies outside 5% of its final value, floored at 0 (plan,
* Benches: startup; design review DR10). A case that never starts prints its run length.
*   a: VDDA steady, en steps at 2 us                        (reference: the en step)
*   b: VDDA ramps 0 -> vdd in 1 us with en high            (reference: VDDA final, 1 us)
*   c: VDDA ramps 0 -> vdd in 1 ms with en high            (reference: VDDA final, 1 ms)
* en and enb come from an enable shifter on the same VDDA, so in b and c en follows VDDA.

* ---- Include
.include ../spice/isavo_analog.spice

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8

* ---- Force
va vdda_a 0 {vdd}
ven_a en_a 0 pwl(0 0 2u 0 2.001u {vdd})
venb_a enb_a 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vb vdda_b 0 pwl(0 0 1u {vdd})
vc vdda_c 0 pwl(0 0 1m {vdd})

* ---- DUT: three bias cells; ib1 and ib2 on VDDA as the buffer's diode and the park hold them
xa vdda_a 0 en_a enb_a vdda_a vdda_a isavo_bias
xb vdda_b 0 vdda_b 0 vdda_b vdda_b isavo_bias
xc vdda_c 0 vdda_c 0 vdda_c vdda_c isavo_bias

* ---- Probe / Control
.save i(va) i(vb) i(vc)
.control
set num_threads=1
tran 10n 1.01m 0 50n uic
let ia = -i(va)
let ib = -i(vb)
let ic = -i(vc)
meas tran ia_fin avg ia from=1.0m to=1.01m
meas tran ib_fin avg ib from=1.0m to=1.01m
meas tran ic_fin avg ic from=1.0m to=1.01m
* last time outside +/- 5% of final, from each reference; a cell whose final current is under
* 1 uA has not started, and its case reads the whole run after its reference
let ta = vecmax(time * (abs(ia - ia_fin) gt 0.05 * ia_fin)) - 2u
let tb = vecmax(time * (abs(ib - ib_fin) gt 0.05 * ib_fin)) - 1u
let tc = vecmax(time * (abs(ic - ic_fin) gt 0.05 * ic_fin)) - 1m
if ia_fin < 1u
  let ta = 1.01m - 2u
end
if ib_fin < 1u
  let tb = 1.01m - 1u
end
if ic_fin < 1u
  let tc = 1.01m - 1m
end
let t_start_a_us = (ta gt 0) * ta * 1e6
let t_start_b_us = (tb gt 0) * tb * 1e6
let t_start_c_us = (tc gt 0) * tc * 1e6
let t_start_us = vecmax(t_start_a_us) 
if t_start_b_us > t_start_us
  let t_start_us = t_start_b_us
end
if t_start_c_us > t_start_us
  let t_start_us = t_start_c_us
end
let ibias_ua = ia_fin * 1e6
print t_start_a_us t_start_b_us t_start_c_us ibias_ua
print t_start_us
.endc
.end
