ISAVO wakeup measurement test -- VOUT rising without overshoot, READY before VOUT settles
* VOUT 0 V at 3 us to 1.5986 V at 5 us: out of 1 LSB (1.367155 mV) until 4.998290 us, 2.946290 us
* after EN (2.052 us); no overshoot. READY crosses 0.8 V at 4.000444 us, 1.948444 us after EN.
* Samples every 10 ns or less read up to 10 ns early.
* expect: lsb_mv = 1.367155 +- 0.000001
* expect: t_wake_us = 2.9413 +- 0.006
* expect: t_ready_us = 1.948444 +- 0.0005
* expect: ready_margin_us = -0.9928 +- 0.006
* expect: overshoot_mv = 0 +- 0.01

vvout VOUT 0 pwl(0 0 3u 0 5u 1.5986 12.052u 1.5986 12.5u 0.2 22.2u 0.2 22.4u 0 25u 0 25.5u 0.2
+ 27.45u 0.2 28u 1.5986 31.35u 1.5986 32u 0.2 34.8u 0.2)
vready ready 0 pwl(0 0 4u 0 4.001u 1.8 22.5u 1.8 22.501u 0 25u 0 25.001u 1.8)
* gates and the second wake-up as in meas_wakeup_known (READY again 21 us after its first rise)
vvdda vdda 0 3.3
vgn xana.xopen.xosw.gn 0 pwl(0 0 3.35u 0 4.5u 3.3 22.5u 3.3 22.501u 0)
vgp xana.xopen.xosw.gp 0 pwl(0 3.3 3.35u 3.3 4u 0 22.5u 0 22.501u 3.3)

.control
set num_threads=1
tran 2n 34.8u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
