ISAVO startup measurement test -- case a never starts: its time is the run after its reference
* a: 0.5 uA after en, under the 1 uA that counts as started: 1.01 ms - 2 us = 1008 us.
* expect: t_start_a_us = 1008 +- 1e-6
* expect: t_start_us = 1008 +- 1e-6
* expect: ibias_ua = 0.5 +- 0.0001

va vdda_a 0 3.3
vb vdda_b 0 pwl(0 0 1u 3.3)
vc vdda_c 0 pwl(0 0 1m 3.3)
ia vdda_a 0 pwl(0 0 2u 0 2.1u 0.5u)
ib vdda_b 0 pwl(0 0 0.5u 0 1.3u 20u)
ic vdda_c 0 pwl(0 0 0.5m 20u)

.control
set num_threads=1
tran 10n 1.01m 0 50n uic
.endc
.include ../../benches/meas/startup.meas
.end
