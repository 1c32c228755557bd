ISAVO buf measurement test -- order: the only deviation at the sweep's last inner step, positive
* vo = 2 vin, plus 0.2 mV at vin = 0.79 V alone (a triangle 5 mV wide): inl_mv = 0.2.
* expect: inl_mv = 0.2 +- 0.0001
* expect: gain = 2 +- 1e-6
* expect: offset_mv = 0 +- 0.0001

vvin vin 0 0.1
bvo vo 0 v = 2*v(vin) + 0.2m*max(0, 1 - abs(v(vin) - 0.79)/0.005)
rvo vo 0 1k

.control
set num_threads=1
dc vvin 0.1 0.8 10m
.endc
.include ../../benches/meas/buf.meas
.end
