ISAVO wakeup measurement test -- no READY vector
* expect: no figures

vvout VOUT 0 pwl(0 0 3u 0 5u 1.5986 12.052u 1.5986 12.5u 0.2 22.1u 0.2)
vrdy rdy 0 pwl(0 0 6u 0 6.001u 1.8)

.control
set num_threads=1
tran 2n 22.1u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
