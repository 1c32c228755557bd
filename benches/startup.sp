ISAVO startup -- beta-multiplier start-up from enable and after supply ramps, into its loads
*   a: VDDA steady, en steps at 2 us
*   b: VDDA ramps 0 -> vdd in 1 us with en high
*   c: VDDA ramps 0 -> vdd in 1 ms with en high
* en and enb come from an enable shifter on the same VDDA, so in b and c en follows VDDA.
* Figures: ISAVO measurements, section startup.

* ---- Include
.include ../spice/isavo_analog.spice

* ---- Options
* Gear: under the trapezoidal rule the current after the en step kept a slowly decaying offset of up
* to 6% for 250 us at ss, -40 C, 3.6 V (a false start-up time; crossings, design notes)
.options method=gear

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8

* ---- Force
vsa vdda_a 0 {vdd}
ven_a en_a 0 pwl(0 0 2u 0 2.001u {vdd})
venb_a enb_a 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsb vdda_b 0 pwl(0 0 1u {vdd})
vsc vdda_c 0 pwl(0 0 1m {vdd})
vin vin 0 0.45

* ---- DUT: three bias cells, each into its real next stages (review MR2): ib1 into the buffer's
* diode and mirror gates, ib2 into the output switch's gate drive; the loads are enabled with the
* bias. va, vb, vc (0 V) carry each cell's ib1, the current that the buffer receives.
xa vdda_a 0 en_a enb_a ib1_a ib2_a isavo_bias
va ib1_a ibl_a 0
xbufa vdda_a 0 vin voa ibl_a en_a enb_a fba fba isavo_buf
xswa vdda_a 0 0 0 en_a enb_a ib2_a isavo_outsw
xb vdda_b 0 vdda_b 0 ib1_b ib2_b isavo_bias
vb ib1_b ibl_b 0
xbufb vdda_b 0 vin vob ibl_b vdda_b 0 fbb fbb isavo_buf
xswb vdda_b 0 0 0 vdda_b 0 ib2_b isavo_outsw
xc vdda_c 0 vdda_c 0 ib1_c ib2_c isavo_bias
vc ib1_c ibl_c 0
xbufc vdda_c 0 vin voc ibl_c vdda_c 0 fbc fbc isavo_buf
xswc vdda_c 0 0 0 vdda_c 0 ib2_c isavo_outsw

* ---- Probe / Control
.save i(va) i(vb) i(vc)
.control
set num_threads=1
tran 10n 1.01m 0 50n uic
.endc
.include meas/startup.meas
.end
