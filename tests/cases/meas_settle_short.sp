ISAVO settle measurement test -- the run ends at 25 us, before the down step's final reading
* expect: no figures

vvout VOUT 0 pwl(0 0.2 10u 0.2 10.5u 1.5986 20u 1.5986 20.5u 0.2 30u 0.2)

.control
set num_threads=1
tran 2n 25u 0 5n
.endc
.include ../../benches/meas/settle.meas
.end
