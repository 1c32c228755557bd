ISAVO ladder -- INL at vlad over all 1024 codes, endpoint fit, the ladder alone
* figures: inl_mv, dnl_max_lsb, dnl_min_lsb, lsb_mv, inl_code (ISAVO measurements, section ladder)

* ---- Include
* the ladder comes from signoff (extracted layout or schematic); the shifters from their schematic
.include ../build/xschem/isavo_ls.spice
.include lib/isavo_regout.spice

* ---- Options

* ---- Parameters (signoff's corner lines follow and win)
.param vdd=3.3 vdd_lv=1.8
.param vrefh=0.8 vrefl=0.1 rref=10

* ---- Force
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd_lv}
vss  VSS  0 0
* references through 10 ohm each
vrh vrh0 0 {vrefh}
rrh vrh0 VREFH {rref}
vrl vrl0 0 {vrefl}
rrl vrl0 VREFL {rref}
* the code, swept by .dc; each 1.8 V line is a bit of it (k + 0.5 keeps floor off its edges)
vcode code 0 0
bt14 therm_l14 0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 14)
bt13 therm_l13 0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 13)
bt12 therm_l12 0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 12)
bt11 therm_l11 0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 11)
bt10 therm_l10 0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 10)
bt9  therm_l9  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 9)
bt8  therm_l8  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 8)
bt7  therm_l7  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 7)
bt6  therm_l6  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 6)
bt5  therm_l5  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 5)
bt4  therm_l4  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 4)
bt3  therm_l3  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 3)
bt2  therm_l2  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 2)
bt1  therm_l1  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 1)
bt0  therm_l0  0 V = {vdd_lv} * (floor((v(code) + 0.5)/64) > 0)
bb5 bin_l5 0 V = {vdd_lv} * (floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bb4 bin_l4 0 V = {vdd_lv} * (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bb3 bin_l3 0 V = {vdd_lv} * (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bb2 bin_l2 0 V = {vdd_lv} * (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bb1 bin_l1 0 V = {vdd_lv} * (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bb0 bin_l0 0 V = {vdd_lv} * (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))

* ---- DUT
* the 21 code lines leave the logic through the kit's buf_1 on VDDL (register output stage);
* the enable lines are not used here
xreg VDDL VSS therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0 bin_l5 bin_l4 bin_l3 bin_l2
+ bin_l1 bin_l0 0 0 0 therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q therm_l9_q
+ therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q therm_l1_q
+ therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q ben_q buf_q oen_q isavo_regout
* one level shifter per line, as in the macro (spice/isavo_analog.spice); reset off and footer on (macro awake)
xls_t14 VDDA VDDL VSS therm_l14_q t14 tb14 VSS VDDA isavo_ls
xls_t13 VDDA VDDL VSS therm_l13_q t13 tb13 VSS VDDA isavo_ls
xls_t12 VDDA VDDL VSS therm_l12_q t12 tb12 VSS VDDA isavo_ls
xls_t11 VDDA VDDL VSS therm_l11_q t11 tb11 VSS VDDA isavo_ls
xls_t10 VDDA VDDL VSS therm_l10_q t10 tb10 VSS VDDA isavo_ls
xls_t9  VDDA VDDL VSS therm_l9_q  t9  tb9 VSS VDDA isavo_ls
xls_t8  VDDA VDDL VSS therm_l8_q  t8  tb8 VSS VDDA isavo_ls
xls_t7  VDDA VDDL VSS therm_l7_q  t7  tb7 VSS VDDA isavo_ls
xls_t6  VDDA VDDL VSS therm_l6_q  t6  tb6 VSS VDDA isavo_ls
xls_t5  VDDA VDDL VSS therm_l5_q  t5  tb5 VSS VDDA isavo_ls
xls_t4  VDDA VDDL VSS therm_l4_q  t4  tb4 VSS VDDA isavo_ls
xls_t3  VDDA VDDL VSS therm_l3_q  t3  tb3 VSS VDDA isavo_ls
xls_t2  VDDA VDDL VSS therm_l2_q  t2  tb2 VSS VDDA isavo_ls
xls_t1  VDDA VDDL VSS therm_l1_q  t1  tb1 VSS VDDA isavo_ls
xls_t0  VDDA VDDL VSS therm_l0_q  t0  tb0 VSS VDDA isavo_ls
xls_b5  VDDA VDDL VSS bin_l5_q b5 bb5 VSS VDDA isavo_ls
xls_b4  VDDA VDDL VSS bin_l4_q b4 bb4 VSS VDDA isavo_ls
xls_b3  VDDA VDDL VSS bin_l3_q b3 bb3 VSS VDDA isavo_ls
xls_b2  VDDA VDDL VSS bin_l2_q b2 bb2 VSS VDDA isavo_ls
xls_b1  VDDA VDDL VSS bin_l1_q b1 bb1 VSS VDDA isavo_ls
xls_b0  VDDA VDDL VSS bin_l0_q b0 bb0 VSS VDDA isavo_ls
xlad VREFH VREFL VSS
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vlad isavo_ladder

* ---- Probe and control
.control
set num_threads=1
save v(vlad)
dc vcode 0 1023 1
let vo = v(vlad)
if length(vo) <> 1024
  echo "ladder: the sweep stopped early; no figures"
  quit 1
end
let v0 = vo[0]
let vfs = vo[1023]
if abs(v0 - 0.1) > 0.025 or abs(vfs - 0.7993) > 0.025
  echo "ladder: endpoints off the transfer, V(0) = $&v0 V, V(1023) = $&vfs V; no figures"
  quit 1
end
.endc
.include meas/endpoint_fit.meas

.end
