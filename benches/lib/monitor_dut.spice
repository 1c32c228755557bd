* monitor_dut -- the monitor benches' circuit: the schedule of the rails, the ladder's output as a
* source, the front (monitor and shifters), the bias, buffer and switch on VDDA_H, the bench's
* shifter (xt30, xt36) on its own rails. Included by benches/monitor.sp and benches/monitor_tran.sp after the
* cells; the benches' headers say what each runs. Figures: ISAVO measurements, section monitor.
* ---- Options
.options method=gear maxord=1 trtol=1e6 klu
* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8
.csparam vdd_c={vdd}
.csparam vddl_c={vdd_lv}
* ---- Force: the schedule (sr = 1 mV/us; each leg's end time is a parameter, read back by the
* measurement). Times in s.
.param sr=1e3
.param t0=50u
.param ta={t0 + (vdd - 1.5)/sr}
.param tb0={ta + 100u} tb1={tb0 + 50u} tb2={tb1 + 0.9/sr} tb3={tb2 + 0.9/sr}
.param tc0={tb3 + 100u} tc1={tc0 + 50u} tc2={tc1 + 0.9/sr} tc3={tc2 + 0.9/sr}
.param td0={tc3 + 100u} td1={td0 + 50u} td2={td1 + 2.0/sr} td3={td2 + 2.0/sr}
.param te0={td3 + 100u} te1={te0 + 50u} te2={te1 + 2.0/sr} te3={te2 + 2.0/sr}
.csparam t0_c={t0}
.csparam ta_c={ta}
.csparam tb1_c={tb1}
.csparam tb2_c={tb2}
.csparam tb3_c={tb3}
.csparam tc1_c={tc1}
.csparam tc2_c={tc2}
.csparam tc3_c={tc3}
.csparam td1_c={td1}
.csparam td2_c={td2}
.csparam td3_c={td3}
.csparam te1_c={te1}
.csparam te2_c={te2}
.csparam te3_c={te3}
*   0-ta      VDDL at the corner's, VDDA from the corner's down to 1.5 V (headroom)
*   tb1-tb3   VDDA 3.0 V, VDDL 1.7 -> 0.8 -> 1.7 V (lok)
*   tc1-tc3   VDDA 3.6 V, VDDL 1.7 -> 0.8 -> 1.7 V (lok)
*   td1-td3   VDDL 1.62 V, VDDA 3.6 -> 1.6 -> 3.6 V (VDDA good)
*   te1-te3   VDDL 1.98 V, VDDA 3.6 -> 1.6 -> 3.6 V (VDDA good)
vdda VDDA 0 pwl(0 {vdd} {t0} {vdd} {ta} 1.5 {tb0} 3.0 {tc0} 3.0 {tc1} 3.6 {td1} 3.6 {td2} 1.6 {td3} 3.6
+ {te1} 3.6 {te2} 1.6 {te3} 3.6)
vddah VDDA_H 0 pwl(0 {vdd} {t0} {vdd} {ta} 1.5 {tb0} 3.0 {tc0} 3.0 {tc1} 3.6 {td1} 3.6 {td2} 1.6 {td3} 3.6
+ {te1} 3.6 {te2} 1.6 {te3} 3.6)
vddl VDDL 0 pwl(0 {vdd_lv} {ta} {vdd_lv} {tb0} 1.7 {tb1} 1.7 {tb2} 0.8 {tb3} 1.7 {tc1} 1.7 {tc2} 0.8
+ {tc3} 1.7 {td0} 1.62 {td1} 1.62 {te0} 1.98 {te3} 1.98)
* the ladder's output at code 1023, VREFL + (VREFH - VREFL) 1023/1024 with VREFH 0.8 V and VREFL
* 0.1 V: the ladder is passive between its references, so VDDA moves its output only through the
* switches' resistance, which carries no current at this code but the R-2R section's own
vlad vlad 0 0.799316
* the bench's shifter twice, xt30 at VDDA 3.0 V and xt36 at 3.6 V, each on its own VDDL (set by the
* control section); each input 0 V until 20 ns, then its VDDL (1 ns edge)
vddat30 VDDA_T30 0 3.0
vddat36 VDDA_T36 0 3.6
vddlt30 VDDL_T30 0 1.0
vddlt36 VDDL_T36 0 1.0
btin30 tin30 0 v = v(VDDL_T30)*min(max((time - 20n)/1n, 0), 1)
btin36 tin36 0 v = v(VDDL_T36)*min(max((time - 20n)/1n, 0), 1)
* ---- DUT: the front (monitor and shifters), the bias, the buffer and the switch, as in isavo_analog
xreg VDDL 0 VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL
+ VDDL VDDL VDDL VDDL VDDL VDDL l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 k5 k4 k3 k2 k1 k0
+ bias_en_l buf_en_l out_en_l isavo_regout
xfront VDDA VDDL 0 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 k5 k4 k3 k2 k1 k0
+ bias_en_l buf_en_l out_en_l
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0
+ bias_en bias_enb buf_en buf_enb out_en out_enb lok lokb pok_l isavo_front
* the analog path on its own copy of VDDA (VDDA_H): the schedule's rail for the headroom, 0 V in the
* transient tests, where only the monitor and the shifters' gates on it matter
xbias VDDA_H 0 bias_en bias_enb ib1 ib2 isavo_bias
xbuf VDDA_H 0 vlad vo ib1 buf_en buf_enb fb fb isavo_buf
xosw VDDA_H 0 vo VOUT out_en out_enb ib2 isavo_outsw
xload VOUT 0 varactor_load
* the bench's shifter: footer on (ok at its VDDA), reset off, one ladder switch's gate as its load
xt30 VDDA_T30 VDDL_T30 0 tin30 tout30 toutb30 0 VDDA_T30 isavo_ls
ct30 tout30 0 5f
xt36 VDDA_T36 VDDL_T36 0 tin36 tout36 toutb36 0 VDDA_T36 isavo_ls
ct36 tout36 0 5f
* ---- Probe / Control
