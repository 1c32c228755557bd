ISAVO startup measurement test -- known start-ups, case a (en step) the slowest, case c floored at 0
* a: 0 to 2 us, 25 uA at 2.1 us, down to 20 uA at 3 us: outside 5% until 2.82 us, 0.82 us after en.
* b: 0 from 0.5 us up to 20 uA at 1.3 us: outside 5% until 1.26 us, 0.26 us after the 1 us ramp.
* c: 0 up to 20 uA at 0.5 ms: inside 5% from 0.475 ms, before the ramp's end: floored at 0.
* Samples every 50 ns or less read up to 50 ns early.
* expect: t_start_a_us = 0.795 +- 0.026
* expect: t_start_b_us = 0.235 +- 0.026
* expect: t_start_c_us = 0 +- 1e-9
* expect: t_start_us = 0.795 +- 0.026
* expect: ibias_ua = 20 +- 0.0001

va vdda_a 0 3.3
vb vdda_b 0 pwl(0 0 1u 3.3)
vc vdda_c 0 pwl(0 0 1m 3.3)
ia vdda_a 0 pwl(0 0 2u 0 2.1u 25u 3u 20u)
ib vdda_b 0 pwl(0 0 0.5u 0 1.3u 20u)
ic vdda_c 0 pwl(0 0 0.5m 20u)

.control
set num_threads=1
tran 10n 1.01m 0 50n uic
.endc
.include ../../benches/meas/startup.meas
.end
