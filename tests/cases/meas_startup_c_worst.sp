ISAVO startup measurement test -- known start-ups, case c (1 ms supply ramp) the slowest
* a and b as in meas_startup_b_worst but b 0.26 us. c: 0 until 0.999 ms, 25 uA at 1 ms, down to
* 20 uA at 1.002 ms: final (mean over 1-1.01 ms) 20.5 uA, outside 5% until 1.00139 ms, 1.39 us
* after the ramp's end. Samples every 50 ns or less read up to 50 ns early.
* expect: t_start_a_us = 0.125 +- 0.026
* expect: t_start_b_us = 0.235 +- 0.026
* expect: t_start_c_us = 1.365 +- 0.026
* expect: t_start_us = 1.365 +- 0.026
* expect: ibias_ua = 20 +- 0.0001

va vdda_a 0 3.3
vb vdda_b 0 pwl(0 0 1u 3.3)
vc vdda_c 0 pwl(0 0 1m 3.3)
ia vdda_a 0 pwl(0 0 2u 0 2.05u 22u 2.25u 20u)
ib vdda_b 0 pwl(0 0 0.5u 0 1.3u 20u)
ic vdda_c 0 pwl(0 0 0.999m 0 1m 25u 1.002m 20u)

.control
set num_threads=1
tran 10n 1.01m 0 50n uic
.endc
.include ../../benches/meas/startup.meas
.end
