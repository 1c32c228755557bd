ISAVO startup measurement test -- no source vc: case c's current is missing
* expect: no figures

va vdda_a 0 3.3
vb vdda_b 0 pwl(0 0 1u 3.3)
vsup vdda_c 0 pwl(0 0 1m 3.3)
ia vdda_a 0 pwl(0 0 2u 0 2.1u 20u)
ib vdda_b 0 pwl(0 0 0.5u 0 1.3u 20u)
ic vdda_c 0 pwl(0 0 0.5m 20u)

.control
set num_threads=1
tran 10n 1.01m 0 50n uic
.endc
.include ../../benches/meas/startup.meas
.end
