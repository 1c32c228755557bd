ISAVO supply measurement test -- known VDDA current and VOUT in each window
* VDDA current: 500 uA to 14.9 us, 190 -> 210 uA over 15-20 us (mean 200 uA), 50 uA from 20.1 us,
* 0.04 -> 0.06 uA over 30.1-40.1 us (mean 0.05 uA), 300 uA from 40.2 us. VOUT: 0.899 -> 0.901 V over
* 55-60 us (mean 0.9 V), 0.9002 -> 0.9022 V over 75-80 us (mean 0.9012 V): shift +1.2 mV; in
* power-down VOUT rises to 4 mV at 35 us and dips to -2 mV at 39 us: largest |VOUT| 4 mV.
* expect: iactive_ua = 200 +- 0.01
* expect: ipd_ua = 0.05 +- 0.00001
* expect: midscale_shift_mv = 1.2 +- 0.001
* expect: vout_pd_mv = 4 +- 0.01

vdda vdda 0 pwl(0 3.3 40.1u 3.3 41.1u 3.0 60u 3.0 61u 3.6)
iload vdda 0 pwl(0 500u 14.9u 500u 14.901u 190u 15u 190u 20u 210u 20.1u 210u 20.101u 50u
+ 30u 50u 30.001u 0.04u 30.1u 0.04u 40.1u 0.06u 40.2u 0.06u 40.201u 300u 80u 300u)
vvout VOUT 0 pwl(0 0 30.2u 0 35u 0.004 37u 0 39u -0.002 40u 0 50u 0 55u 0.899 60u 0.901 65u 0.95 75u 0.9002 80u 0.9022)

.control
set num_threads=1
tran 5n 80u 0 20n
.endc
.include ../../benches/meas/supply.meas
.end
