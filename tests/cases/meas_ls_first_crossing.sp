ISAVO ls measurement test -- order: out crosses twice after each edge of in; the first crossing counts
* in as in meas_ls_known (10.05 ns up, 110.05 ns down). out rises through 1.8 V at 25.5 ns, sags
* back to 1.0 V at 30 ns and crosses again at 40.4 ns; after in falls it crosses 1.8 V down at
* 112.1 ns, recovers to 2.6 V and crosses down again at 130.4 ns.
* expect: tpd_rise_ns = 15.45 +- 0.001
* expect: tpd_fall_ns = 2.05 +- 0.001

va VDDA 0 3.6
vl VDDL 0 1.62
vin in 0 pwl(0 0 10n 0 10.1n 1.62 110n 1.62 110.1n 0)
vout out 0 pwl(0 0 25n 0 26n 3.6 27n 3.6 30n 1.0 40n 1.72 41n 1.84 60n 3.6
+ 112n 3.6 112.2n 0 115n 2.6 130n 2.6 131n 0)

.control
set num_threads=1
tran 50p 215n 0 50p
.endc
.include ../../benches/meas/ls.meas
.end
