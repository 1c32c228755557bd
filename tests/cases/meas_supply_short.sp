ISAVO supply measurement test -- the run ends at 70 us, before the 3.6 V window
* expect: no figures

vdda vdda 0 3.3
iload vdda 0 200u
vvout VOUT 0 0.9

.control
set num_threads=1
tran 5n 70u 0 20n
.endc
.include ../../benches/meas/supply.meas
.end
