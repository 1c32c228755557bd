ISAVO buf measurement test -- the sweep stops at vin = 0.7 V: 61 readings, not 71
* expect: no figures

vvin vin 0 0.1
bvo vo 0 v = 2*v(vin)
rvo vo 0 1k

.control
set num_threads=1
dc vvin 0.1 0.7 10m
.endc
.include ../../benches/meas/buf.meas
.end
