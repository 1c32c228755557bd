ISAVO buf measurement test -- known bow: vo = 0.2003 + 2 (vin - 0.1) + a (vin - 0.1)(0.8 - vin)
* a = 1e-4 / 0.35^2, so the largest deviation from the endpoint line is 0.1 mV, at vin = 0.45 V;
* the endpoint line has slope 2 and vo is 0.3 mV over 2 vin at vin = 0.1 V.
* expect: inl_mv = 0.1 +- 0.0001
* expect: gain = 2 +- 1e-6
* expect: offset_mv = 0.3 +- 0.0001

vvin vin 0 0.1
bvo vo 0 v = 0.2003 + 2*(v(vin) - 0.1) + 8.163265306e-4*(v(vin) - 0.1)*(0.8 - v(vin))
rvo vo 0 1k

.control
set num_threads=1
dc vvin 0.1 0.8 10m
.endc
.include ../../benches/meas/buf.meas
.end
