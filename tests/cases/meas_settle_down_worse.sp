ISAVO settle measurement test -- known steps, the down step slower
* Up at 10 us: to final + 30 mV at 10.4 us, back to final 1.5986 V at 10.9 us: out of 1 LSB
* (1.367155 mV) until 10.877214 us. Down at 20 us: to 0.2 V - 40 mV at 20.5 us, back to 0.2 V at
* 21.5 us: out of 1 LSB until 21.465821 us. Samples every 5 ns or less read up to 5 ns early.
* expect: lsb_mv = 1.367155 +- 0.000001
* expect: t_settle_up_us = 0.8747 +- 0.003
* expect: t_settle_dn_us = 1.4633 +- 0.003
* expect: t_settle_us = 1.4633 +- 0.003
* expect: overshoot_up_mv = 30 +- 0.01
* expect: overshoot_dn_mv = 40 +- 0.01

vvout VOUT 0 pwl(0 0.2 10u 0.2 10.4u 1.6286 10.9u 1.5986 20u 1.5986 20.5u 0.16 21.5u 0.2 30u 0.2)

.control
set num_threads=1
tran 2n 30u 0 5n
.endc
.include ../../benches/meas/settle.meas
.end
