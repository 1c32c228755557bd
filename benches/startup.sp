ISAVO startup -- beta-multiplier start-up from enable and after supply ramps (bias alone)
*   a: VDDA steady, en steps at 2 us
*   b: VDDA ramps 0 -> vdd in 1 us with en high
*   c: VDDA ramps 0 -> vdd in 1 ms with en high
* en and enb come from an enable shifter on the same VDDA, so in b and c en follows VDDA.
* Figures: README, section Measurements (startup).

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
.endc
.include meas/startup.meas
.end
