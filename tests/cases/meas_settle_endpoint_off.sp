ISAVO settle measurement test -- the up step stops at 1.5 V, 99 mV short of the transfer's 1.5986 V
* expect: no figures

vvout VOUT 0 pwl(0 0.2 10u 0.2 10.5u 1.5 20u 1.5 20.5u 0.2 30u 0.2)

.control
set num_threads=1
tran 2n 30u 0 5n
.endc
.include ../../benches/meas/settle.meas
.end
