ISAVO supply measurement test -- VOUT lower at 3.6 V than at 3.0 V: a negative shift
* VDDA current 120 uA enabled and 2 uA in power-down, flat. VOUT 0.9012 V over 55-60 us and
* 0.9 V over 75-80 us: shift -1.2 mV.
* expect: iactive_ua = 120 +- 0.01
* expect: ipd_ua = 2 +- 0.0001
* expect: midscale_shift_mv = -1.2 +- 0.001

vdda vdda 0 pwl(0 3.3 40.1u 3.3 41.1u 3.0 60u 3.0 61u 3.6)
iload vdda 0 pwl(0 120u 20u 120u 20.001u 2u 40.1u 2u 40.101u 120u 80u 120u)
vvout VOUT 0 pwl(0 0 50u 0 55u 0.9012 60u 0.9012 65u 0.95 75u 0.9 80u 0.9)

.control
set num_threads=1
tran 5n 80u 0 20n
.endc
.include ../../benches/meas/supply.meas
.end
