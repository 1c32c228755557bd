ISAVO buf measurement test -- 71 readings, but vin from 0.2 V to 0.9 V: the wrong range
* expect: no figures

vvin vin 0 0.2
bvo vo 0 v = 2*v(vin)
rvo vo 0 1k

.control
set num_threads=1
dc vvin 0.2 0.9 10m
.endc
.include ../../benches/meas/buf.meas
.end
