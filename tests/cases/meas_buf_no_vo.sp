ISAVO buf measurement test -- no node vo (the output named out): no reading of vo
* expect: no figures

vvin vin 0 0.1
bvo out 0 v = 2*v(vin)
rvo out 0 1k

.control
set num_threads=1
dc vvin 0.1 0.8 10m
.endc
.include ../../benches/meas/buf.meas
.end
