ISAVO wakeup measurement test -- VOUT never leaves 0 V: the macro does not wake
* expect: no figures

vvout VOUT 0 0
vready ready 0 pwl(0 0 6u 0 6.001u 1.8)

.control
set num_threads=1
tran 2n 22.1u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
