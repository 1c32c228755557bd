ISAVO inl measurement test -- endpoints off the transfer: the macro is not converting
* V(k) = 0.26 + 1.3672 mV k: V(0) is 60 mV above 0.2 V.
* expect: no figures

.param tc=5u
.csparam tcs={tc}
bvout VOUT 0 v = 0.26 + 1.3672m*floor(time/5u + 0.5)
rvout VOUT 0 1k

.control
set num_threads=1
let tstop = 1023.5*tcs
tran $&tcs $&tstop 0 0.5u
.endc
.include ../../benches/meas/inl.meas
.include ../../benches/meas/endpoint_fit.meas
.end
