ISAVO inl measurement test -- no VOUT vector: the staircase is on another node
* expect: no figures

.param tc=5u
.csparam tcs={tc}
bvo VO 0 v = 0.2 + 1.3672m*floor(time/5u + 0.5)
rvo VO 0 1k

.control
set num_threads=1
let tstop = 1023.5*tcs
tran $&tcs $&tstop 0 0.5u
.endc
.include ../../benches/meas/inl.meas
.include ../../benches/meas/endpoint_fit.meas
.end
