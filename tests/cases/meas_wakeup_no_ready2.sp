ISAVO wakeup measurement test -- READY rises once only
* As meas_wakeup_known, with no second wake-up of READY.
* expect: no figures

vvout VOUT 0 pwl(0 0 3u 0 4u 2.0 5u 1.5986 12.052u 1.5986 12.5u 0.2 22.2u 0.2 22.4u 0 25u 0 25.5u 0.2
+ 27.45u 0.2 28u 1.7 28.5u 1.5986 31.35u 1.5986 32u 0.1 32.152u 0.2 34.8u 0.2)
vready ready 0 pwl(0 0 6u 0 6.001u 1.8 22.5u 1.8 22.501u 0)
vvdda vdda 0 3.3
vgn xana.xopen.xosw.gn 0 pwl(0 0 4.35u 0 5.5u 3.3 22.5u 3.3 22.501u 0)
vgp xana.xopen.xosw.gp 0 pwl(0 3.3 4.35u 3.3 5u 0 22.5u 0 22.501u 3.3)

.control
set num_threads=1
tran 2n 34.8u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
