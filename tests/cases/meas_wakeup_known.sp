ISAVO wakeup measurement test -- known wake-up with overshoot, READY after VOUT settles; gates; step at READY
* VOUT 0 V until 3 us, 2.0 V at 4 us, final 1.5986 V at 5 us: out of 1 LSB (1.367155 mV) until
* 4.996594 us, 2.944594 us after EN (2.052 us); peak 401.4 mV over final. READY crosses 0.8 V at
* 6.000444 us. Code 0 (0.2 V) from 12.052 us. Samples every 10 ns or less read up to 10 ns early.
* Gates (VDDA 3.3 V): gn 0 to 3.3 V over 4.35-5.5 us, 50 mV under VDDA at 5.482576 us, 0.517868 us
* before READY; gp 3.3 to 0 V over 4.35-5.0 us, 50 mV at 4.990152 us, 1.010292 us before READY.
* Second wake-up: READY again at 27.000444 us (21 us later); VOUT 0.2 V to 1.7 V over 27.45-28 us,
* 1.5986 V at 28.5 us: within 1 LSB from 28.493259 us, 1.492815 us after READY; down from 31.35 us
* to 0.1 V at 32 us, 0.2 V at 32.152 us: within 1 LSB of 0.2 V from 32.148555 us, 0.896555 us
* after 31.252 us. Margins read up to 10 ns high, step times up to 10 ns low.
* expect: lsb_mv = 1.367155 +- 0.000001
* expect: t_wake_us = 2.9396 +- 0.006
* expect: t_ready_us = 3.948444 +- 0.0005
* expect: ready_margin_us = 1.0088 +- 0.006
* expect: overshoot_mv = 401.4 +- 0.01
* expect: gn_rail_us = 0.5229 +- 0.006
* expect: gp_rail_us = 1.0153 +- 0.006
* expect: gate_margin_us = 0.5229 +- 0.006
* expect: t_step_up_us = 1.4878 +- 0.006
* expect: t_step_dn_us = 0.8916 +- 0.006
* expect: t_step_ready_us = 1.4878 +- 0.006

vvout VOUT 0 pwl(0 0 3u 0 4u 2.0 5u 1.5986 12.052u 1.5986 12.5u 0.2 22.2u 0.2 22.4u 0 25u 0 25.5u 0.2
+ 27.45u 0.2 28u 1.7 28.5u 1.5986 31.35u 1.5986 32u 0.1 32.152u 0.2 34.8u 0.2)
vready ready 0 pwl(0 0 6u 0 6.001u 1.8 22.5u 1.8 22.501u 0 27u 0 27.001u 1.8)
vvdda vdda 0 3.3
vgn xana.xopen.xosw.gn 0 pwl(0 0 4.35u 0 5.5u 3.3 22.5u 3.3 22.501u 0)
vgp xana.xopen.xosw.gp 0 pwl(0 3.3 4.35u 3.3 5u 0 22.5u 0 22.501u 3.3)

.control
set num_threads=1
tran 2n 34.8u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
