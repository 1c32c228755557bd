ISAVO inl measurement test -- the run stops at code 1000: no reading of code 1023
* expect: no figures

.param tc=5u
.csparam tcs={tc}
bvout VOUT 0 v = 0.2 + 1.3672m*floor(time/5u + 0.5)
rvout VOUT 0 1k

.control
set num_threads=1
let tstop = 1000.5*tcs
tran $&tcs $&tstop 0 0.5u
.endc
.include ../../benches/meas/inl.meas
.include ../../benches/meas/endpoint_fit.meas
.end
