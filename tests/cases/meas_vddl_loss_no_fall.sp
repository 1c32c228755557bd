ISAVO vddl_loss measurement test -- VDDL never falls: no time to read at, refused
* VDDL falls from 1.8 V at 10 us in tfall (passing 0.8 V at 10 us + 0.556 tfall). At 10 us + 0.6
* tfall: VOUT 1.6 V -> 5 mV (fast) or 3 mV (slow); VDDA current 200 uA -> 0.4 or 0.6 uA, with a
* 0.1 us pulse of 300 or 250 uA just before; VREFH current 2 uA -> 0.01 or 0.02 uA.
* The known case with VDDL held at 1.8 V.
* expect: no figures

.param tfall=1u
.param ts = {10u + 0.6*tfall}
.param vo = {tfall < 1e-5 ? 5m : 3m}
.param ia = {tfall < 1e-5 ? 0.4u : 0.6u}
.param ip = {tfall < 1e-5 ? 300u : 250u}
.param ih = {tfall < 1e-5 ? 0.01u : 0.02u}
vddl vddl 0 1.8
vdda na 0 0
iia na 0 pwl(0 200u {ts-0.1u} 200u {ts-0.099u} {ip} {ts-0.001u} {ip} {ts} {ia} 1 {ia})
vrefh nh 0 0
iih nh 0 pwl(0 2u {ts} 2u {ts+1n} {ih} 1 {ih})
vvout VOUT 0 pwl(0 1.6 {ts} 1.6 {ts+1n} {vo} 1 {vo})

.control
set num_threads=1
tran 5n 21.5u 0 20n
set fall = fast
.include ../../benches/meas/vddl_loss_fall.meas
alterparam tfall=100u
reset
tran 20n 81u 0 100n
set fall = slow
.include ../../benches/meas/vddl_loss_fall.meas
.endc
.include ../../benches/meas/vddl_loss.meas
.end
