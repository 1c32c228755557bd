ISAVO buf measurement test -- gain 1.9: vo is 1.52 V at vin = 0.8 V, 80 mV off the transfer
* expect: no figures

vvin vin 0 0.1
bvo vo 0 v = 1.9*v(vin) + 0.01
rvo vo 0 1k

.control
set num_threads=1
dc vvin 0.1 0.8 10m
.endc
.include ../../benches/meas/buf.meas
.end
