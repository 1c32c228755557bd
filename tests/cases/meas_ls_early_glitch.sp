ISAVO ls measurement test -- order: a glitch of out before in rises does not count
* out pulses to 3.6 V at 3-5 ns (before in's 10.05 ns edge), then rises through 1.8 V at 18.5 ns;
* in as in meas_ls_known; out falls through 1.8 V at 110.55 ns.
* expect: tpd_rise_ns = 8.45 +- 0.001
* expect: tpd_fall_ns = 0.5 +- 0.001

va VDDA 0 3.6
vl VDDL 0 1.62
vin in 0 pwl(0 0 10n 0 10.1n 1.62 110n 1.62 110.1n 0)
vout out 0 pwl(0 0 3n 0 3.1n 3.6 5n 3.6 5.1n 0 18n 0 19n 3.6 110.5n 3.6 110.6n 0)

.control
set num_threads=1
tran 50p 215n 0 50p
.endc
.include ../../benches/meas/ls.meas
.end
