ISAVO supply_order measurement test -- READY high at 6 us, before VDDA arrives
* The clean run with a READY pulse at 6-6.5 us: READY before VDDA is in range, and before the
* enables (one order miss).
* expect: ready_early = 1 +- 0
* expect: order_misses = 1 +- 0

* sources named as the bench's: VDDA, VDDL, pok_l, READY and VOUT at the top; the three enables
* inside xana, as the bench reads them (v(xana.xopen.bias_en) and so on)
vdda vdda 0 pwl(0 0 11u 0 12u 3.3)
vddl vddl 0 pwl(0 0 1u 1.8 24u 1.8 25u 0 27u 0 28u 1.8)
vpok pok_l 0 pwl(0 0 13.5u 0 13.501u 1.8 24.5u 1.8 24.501u 0 30u 0 30.001u 1.8)
vready ready 0 pwl(0 0 6u 0 6.001u 1.8 6.5u 1.8 6.501u 0 18u 0 18.001u 1.8 24.5u 1.8 24.501u 0 34.5u 0 34.501u 1.8 40u 1.8)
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
