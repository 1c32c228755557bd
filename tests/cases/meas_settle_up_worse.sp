ISAVO settle measurement test -- known steps, the up step slower
* Up at 10 us: to final + 50 mV at 10.5 us, back to final 1.5986 V at 11.5 us: out of 1 LSB
* (1.367155 mV) until 11.472657 us. Down at 20 us: to 0.2 V - 20 mV at 20.3 us, back to 0.2 V at
* 20.8 us: out of 1 LSB until 20.765821 us. Samples every 5 ns or less read up to 5 ns early.
* expect: lsb_mv = 1.367155 +- 0.000001
* expect: t_settle_up_us = 1.4702 +- 0.003
* expect: t_settle_dn_us = 0.7633 +- 0.003
* expect: t_settle_us = 1.4702 +- 0.003
* expect: overshoot_up_mv = 50 +- 0.01
* expect: overshoot_dn_mv = 20 +- 0.01

vvout VOUT 0 pwl(0 0.2 10u 0.2 10.5u 1.6486 11.5u 1.5986 20u 1.5986 20.3u 0.18 20.8u 0.2 30u 0.2)

.control
set num_threads=1
tran 2n 30u 0 5n
.endc
.include ../../benches/meas/settle.meas
.end
