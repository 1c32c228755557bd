ISAVO supply_order measurement test -- the clean run: in order, READY after VDDA, pok_l held 2.11 us
* Case V: VDDA in range (3.135 V) at 11.95 us; bias 14, buffer 15, switch 16, READY 18 us, VOUT
* 1.1567 V from 17.5 us. Case R: VDDL at 1.6 V at 27.889 us, pok_l 30 us, bias 30.5, buffer 31.5,
* switch 32.5, READY 34.5 us with VOUT 1.15735 V (ramping 1.1570-1.1577 V over 34-35 us) against
* 1.1577 V final: 0.256 LSB (nominal LSB 1.3672 mV).
* expect: ready_early = 0 +- 0
* expect: order_misses = 0 +- 0
* expect: ready_lsb = 0.256 +- 1e-3
* expect: pok_hold_us = 2.1115 +- 1e-3
* expect: ready_v_us = 6.05 +- 1e-3

* sources named as the bench's: VDDA, VDDL, pok_l, READY and VOUT at the top; the three enables
* inside xana, as the bench reads them (v(xana.xopen.bias_en) and so on)
vdda vdda 0 pwl(0 0 11u 0 12u 3.3)
vddl vddl 0 pwl(0 0 1u 1.8 24u 1.8 25u 0 27u 0 28u 1.8)
vpok pok_l 0 pwl(0 0 13.5u 0 13.501u 1.8 24.5u 1.8 24.501u 0 30u 0 30.001u 1.8)
vready ready 0 pwl(0 0 18u 0 18.001u 1.8 24.5u 1.8 24.501u 0 34.5u 0 34.501u 1.8 40u 1.8)
vvout VOUT 0 pwl(0 0 16u 0 17.5u 1.1567 25u 1.1567 25.1u 0 32.5u 0 34u 1.157 35u 1.1577 40u 1.1577)
xana fakeana
.subckt fakeana
xopen fakeopen
.ends
.subckt fakeopen
vb bias_en 0 pwl(0 0 14u 0 14.001u 3.3 25u 3.3 25.001u 0 30.5u 0 30.501u 3.3)
vf buf_en 0 pwl(0 0 15u 0 15.001u 3.3 25u 3.3 25.001u 0 31.5u 0 31.501u 3.3)
vo out_en 0 pwl(0 0 16u 0 16.001u 3.3 24.5u 3.3 24.501u 0 32.5u 0 32.501u 3.3)
.ends

.control
set num_threads=1
tran 10n 40u 0 10n
.endc
.include ../../benches/meas/supply_order.meas
.end
