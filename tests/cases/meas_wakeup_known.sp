ISAVO wakeup measurement test -- known wake-up with overshoot, READY after VOUT settles
* VOUT 0 V until 3 us, 2.0 V at 4 us, final 1.5986 V at 5 us: out of 1 LSB (1.367155 mV) until
* 4.996594 us, 2.944594 us after EN (2.052 us); peak 401.4 mV over final. READY crosses 0.8 V at
* 6.000444 us. Code 0 (0.2 V) from 12.052 us. Samples every 10 ns or less read up to 10 ns early.
* expect: lsb_mv = 1.367155 +- 0.000001
* expect: t_wake_us = 2.9396 +- 0.006
* expect: t_ready_us = 3.948444 +- 0.0005
* expect: ready_margin_us = 1.0088 +- 0.006
* expect: overshoot_mv = 401.4 +- 0.01

vvout VOUT 0 pwl(0 0 3u 0 4u 2.0 5u 1.5986 12.052u 1.5986 12.5u 0.2 22.1u 0.2)
vready ready 0 pwl(0 0 6u 0 6.001u 1.8)

.control
set num_threads=1
tran 2n 22.1u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
