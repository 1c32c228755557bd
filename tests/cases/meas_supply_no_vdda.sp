ISAVO supply measurement test -- no source named vdda: no VDDA current
* expect: no figures

vsup vdda 0 3.3
iload vdda 0 200u
vvout VOUT 0 0.9

.control
set num_threads=1
tran 5n 80u 0 20n
.endc
.include ../../benches/meas/supply.meas
.end
