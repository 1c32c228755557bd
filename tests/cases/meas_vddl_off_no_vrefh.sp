ISAVO vddl_off measurement test -- no VREFH current: refused
* expect: no figures
* VREFH current 3 uA (fast ramp) and 2 uA (slow ramp) over each run's last 5 us, 1 uA before;
* VDDA current 0.5 and 0.25 uA; VOUT 4 and 6 mV. The bench's schedule: tran, alterparam, reset, tran.

.param tramp=1u
.param ih = {tramp < 1e-5 ? 3u : 2u}
.param ia = {tramp < 1e-5 ? 0.5u : 0.25u}
.param vo = {tramp < 1e-5 ? 4m : 6m}
vrefx nh 0 0
ih nh 0 pwl(0 1u {tramp+4u} 1u {tramp+4.001u} {ih} 1 {ih})
vdda na 0 0
ia na 0 pwl(0 1u {tramp+4u} 1u {tramp+4.001u} {ia} 1 {ia})
vvout VOUT 0 pwl(0 0 {tramp+4u} 0 {tramp+4.001u} {vo} 1 {vo})

.control
set num_threads=1
tran 5n 11u 0 20n
set ramp = fast
set tramp_s = 1e-6
.include ../../benches/meas/vddl_off_ramp.meas
alterparam tramp=1m
reset
tran 50n 1.01m 0 1u
set ramp = slow
set tramp_s = 1e-3
.include ../../benches/meas/vddl_off_ramp.meas
.endc
.include ../../benches/meas/vddl_off.meas
.end
