ISAVO monitor measurement test -- readings as the bench sets them; the VDDA 3.0 V end the worse
* lok off 1.10 / 1.18 V, on 1.25 / 1.36 V; shifter 0.94 / 0.98 V: margins 0.16 and 0.20 V.
* VDDA good off 2.40 / 2.41 V, on 2.52 / 2.50 V; headroom 1.90 V.
* expect: vddl_off_margin_v = 0.16 +- 1e-9
* expect: vddl_on_v = 1.36 +- 1e-9
* expect: vddl_hyst_v = 0.15 +- 1e-9
* expect: vdda_off_margin_v = 0.5 +- 1e-9
* expect: vdda_on_v = 2.52 +- 1e-9
* expect: vdda_hyst_v = 0.09 +- 1e-9
* expect: head_v = 1.9 +- 1e-9
r1 a 0 1k
v1 a 0 1
.control
op
set headroom = 1.90
set lok_off_30 = 1.10
set lok_on_30 = 1.25
set lok_off_36 = 1.18
set lok_on_36 = 1.36
set ag_off_162 = 2.40
set ag_on_162 = 2.52
set ag_off_198 = 2.41
set ag_on_198 = 2.50
set flip_30 = 0.94
set flip_36 = 0.98
.endc
.include ../../benches/meas/monitor.meas
.end
