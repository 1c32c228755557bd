ISAVO ls measurement test -- known edges: out rises 20.45 ns and falls 1.05 ns after in
* VDDA 3.6 V, VDDL 1.62 V; in crosses 0.81 V at 10.05 ns up and 110.05 ns down (0.1 ns edges);
* out crosses 1.8 V at 30.5 ns up (0 to 3.6 V over 30-31 ns) and at 111.1 ns down (111-111.2 ns).
* expect: tpd_rise_ns = 20.45 +- 0.001
* expect: tpd_fall_ns = 1.05 +- 0.001

va VDDA 0 3.6
vl VDDL 0 1.62
vin in 0 pwl(0 0 10n 0 10.1n 1.62 110n 1.62 110.1n 0)
vout out 0 pwl(0 0 30n 0 31n 3.6 111n 3.6 111.2n 0)

.control
set num_threads=1
tran 50p 215n 0 50p
.endc
.include ../../benches/meas/ls.meas
.end
