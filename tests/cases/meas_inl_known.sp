ISAVO inl measurement test -- known staircase, INL peak up at 450
* V(k) = 0.21 + 1.38 mV k + e(k), gain and offset off the ideal; e = +0.6 LSB for 300-699, +0.1 LSB
* more at 450, +0.24 LSB for 700-899, else 0. Endpoint fit: LSB 1.38 mV, INL(k) = e(k).
* expect: lsb_mv = 1.38 +- 0.0001
* expect: inl_mv = 0.966 +- 0.0005
* expect: inl_code = 450 +- 0
* expect: dnl_max_lsb = 0.6 +- 0.001
* expect: dnl_min_lsb = -0.36 +- 0.001

.param tc=5u
.csparam tcs={tc}
* code k held from (k - 1/2) tc to (k + 1/2) tc
.func k() {floor(time/5u + 0.5)}
bvout VOUT 0 v = 0.21 + 1.38m*k() + 0.000828*(u(k() - 299.5) - u(k() - 699.5))
+ + 0.000138*(u(k() - 449.5) - u(k() - 450.5)) + 0.0003312*(u(k() - 699.5) - u(k() - 899.5))
rvout VOUT 0 1k

.control
set num_threads=1
let tstop = 1023.5*tcs
tran $&tcs $&tstop 0 0.5u
.endc
.include ../../benches/meas/inl.meas
.include ../../benches/meas/endpoint_fit.meas
.end
