ISAVO startup measurement test -- known start-ups, case b (1 us supply ramp) the slowest
* a: 22 uA at 2.05 us, down to 20 uA at 2.25 us: outside 5% until 2.15 us, 0.15 us after en.
* b: 0 from 0.5 us up to 20 uA at 2.5 us: outside 5% until 2.4 us, 1.4 us after the 1 us ramp.
* c: 0 up to 20 uA at 0.5 ms: floored at 0. Samples every 50 ns or less read up to 50 ns early.
* expect: t_start_a_us = 0.125 +- 0.026
* expect: t_start_b_us = 1.375 +- 0.026
* expect: t_start_c_us = 0 +- 1e-9
* expect: t_start_us = 1.375 +- 0.026
* expect: ibias_ua = 20 +- 0.0001

va vdda_a 0 3.3
vb vdda_b 0 pwl(0 0 1u 3.3)
vc vdda_c 0 pwl(0 0 1m 3.3)
ia vdda_a 0 pwl(0 0 2u 0 2.05u 22u 2.25u 20u)
ib vdda_b 0 pwl(0 0 0.5u 0 2.5u 20u)
ic vdda_c 0 pwl(0 0 0.5m 20u)

.control
set num_threads=1
tran 10n 1.01m 0 50n uic
.endc
.include ../../benches/meas/startup.meas
.end
