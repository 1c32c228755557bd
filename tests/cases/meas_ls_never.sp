ISAVO ls measurement test -- out never flips: each delay reads its whole window, in's high time
* in as in meas_ls_known (high from 10.05 to 110.05 ns: 100 ns); out stays at 0.
* expect: tpd_rise_ns = 100 +- 0.001
* expect: tpd_fall_ns = 100 +- 0.001

va VDDA 0 3.6
vl VDDL 0 1.62
vin in 0 pwl(0 0 10n 0 10.1n 1.62 110n 1.62 110.1n 0)
vout out 0 0

.control
set num_threads=1
tran 50p 215n 0 50p
.endc
.include ../../benches/meas/ls.meas
.end
