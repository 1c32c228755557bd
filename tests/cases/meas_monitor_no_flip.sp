ISAVO monitor measurement test -- the bisection at its top (no flip found): no figures
* expect: no figures
r1 a 0 1k
v1 a 0 1
.control
op
set headroom = 1.90
set lok_off_30 = 1.10
set lok_on_30 = 1.25
set lok_off_36 = 1.18
set lok_on_36 = 1.36
set ag_off_162 = 2.40
set ag_on_162 = 2.52
set ag_off_198 = 2.41
set ag_on_198 = 2.50
set flip_30 = 0.94
set flip_36 = 1.4
.endc
.include ../../benches/meas/monitor.meas
.end
