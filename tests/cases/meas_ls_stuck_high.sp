ISAVO ls measurement test -- out rises but never falls back: the fall reads its whole window
* VDDA 3.0 V, VDDL 1.8 V: in crosses 0.9 V at 10.05 ns and 110.05 ns; out crosses 1.5 V up at
* 40.5 ns and stays high.
* expect: tpd_rise_ns = 30.45 +- 0.001
* expect: tpd_fall_ns = 100 +- 0.001

va VDDA 0 3.0
vl VDDL 0 1.8
vin in 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vout out 0 pwl(0 0 40n 0 41n 3.0)

.control
set num_threads=1
tran 50p 215n 0 50p
.endc
.include ../../benches/meas/ls.meas
.end
