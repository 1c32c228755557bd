ISAVO wakeup measurement test -- the down-step and gp the later of each pair (the other order)
* As meas_wakeup_known, but gp falls over 4.35-5.85 us (50 mV at 5.827273 us, 0.173171 us before
* READY) and the steps are: up 1.7 V at 28 us, 1.5986 V at 28.2 us (within 1 LSB 1.196859 us after
* READY); down to 0.1 V at 32.3 us, 0.2 V at 32.7 us (within 1 LSB 1.442531 us after 31.252 us).
* expect: gn_rail_us = 0.5229 +- 0.006
* expect: gp_rail_us = 0.1782 +- 0.006
* expect: gate_margin_us = 0.1782 +- 0.006
* expect: t_step_up_us = 1.1919 +- 0.006
* expect: t_step_dn_us = 1.4375 +- 0.006
* expect: t_step_ready_us = 1.4375 +- 0.006

vvout VOUT 0 pwl(0 0 3u 0 4u 2.0 5u 1.5986 12.052u 1.5986 12.5u 0.2 22.2u 0.2 22.4u 0 25u 0 25.5u 0.2
+ 27.45u 0.2 28u 1.7 28.2u 1.5986 31.35u 1.5986 32.3u 0.1 32.7u 0.2 34.8u 0.2)
vready ready 0 pwl(0 0 6u 0 6.001u 1.8 22.5u 1.8 22.501u 0 27u 0 27.001u 1.8)
vvdda vdda 0 3.3
vgn xana.xopen.xosw.gn 0 pwl(0 0 4.35u 0 5.5u 3.3 22.5u 3.3 22.501u 0)
vgp xana.xopen.xosw.gp 0 pwl(0 3.3 4.35u 3.3 5.85u 0 22.5u 0 22.501u 3.3)

.control
set num_threads=1
tran 2n 34.8u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
