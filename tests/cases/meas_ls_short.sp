ISAVO ls measurement test -- garbled: the run ends 60 ns after in falls, short of its 100 ns high time
* expect: no figures

va VDDA 0 3.6
vl VDDL 0 1.62
vin in 0 pwl(0 0 10n 0 10.1n 1.62 110n 1.62 110.1n 0)
vout out 0 pwl(0 0 30n 0 31n 3.6 111n 3.6 111.2n 0)

.control
set num_threads=1
tran 50p 170n 0 50p
.endc
.include ../../benches/meas/ls.meas
.end
