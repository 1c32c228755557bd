ISAVO settle measurement test -- the up step never settles: 10 mV, 1 MHz ringing to the segment's end
* expect: no figures

vbase base 0 pwl(0 0.2 10u 0.2 10.5u 1.5986 20u 1.5986 20.5u 0.2 30u 0.2)
bvout VOUT 0 v = v(base) + 10m*sin(2*pi*1meg*time)*u(time - 11u)*u(20u - time)

.control
set num_threads=1
tran 2n 30u 0 5n
.endc
.include ../../benches/meas/settle.meas
.end
