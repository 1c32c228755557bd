ISAVO model wake -- bias start-up, wake-up from out_en, full-scale steps and the pin's pull-down
* Run by benches/model/model.py in its run folder: corner.spice there holds the corner's header,
* the cells (the extracted ladder) and benches/lib/varactor_load.spice. Ladder, bias, buffer and
* output switch; the switch gates and the enables are ideal sources at VDDA or 0 with 5 ns edges.
* The sequencer's counts (rtl/isavo_ctrl.sv, 100 ns clocks): bias_en at 1 us, buf_en 8 clocks
* later (1.8 us), out_en 18 clocks after bias_en (2.8 us). The code lines follow the bias enable (the
* shifters' reset): code 1023 from 1 us to 13 us, then code 0 to 19 us; then the settle bench's
* full-scale steps with the buffer awake, 1023 at 19 us and 0 at 25 us; out_en falls at 31 us,
* buf_en and bias_en one clock later; the run ends at 33 us.
* wrdata writes wake.txt: time, v(VOUT), i(vmib) (the bias current into the buffer), v(vo) (the
* buffer's output), v(xosw.gn), v(xosw.gp) (the output switch's gates).

* ---- Include
.include corner.spice

* ---- Options
.options method=gear klu

* ---- Parameters
.param vrefh=0.8 vrefl=0.1 rref=10 tr=5n

* ---- Force
vdda VDDA 0 {vdd}
vss  VSS  0 0
* references through 10 ohm each, as in every bench
vrh vrh0 0 {vrefh}
rrh vrh0 VREFH {rref}
vrl vrl0 0 {vrefl}
rrl vrl0 VREFL {rref}
vbias_en  bias_en  0 pwl(0 0 1u 0 '1u+tr' {vdd} 31.1u {vdd} '31.1u+tr' 0)
vbias_enb bias_enb 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 31.1u 0 '31.1u+tr' {vdd})
vbuf_en  buf_en  0 pwl(0 0 1.8u 0 '1.8u+tr' {vdd} 31.1u {vdd} '31.1u+tr' 0)
vbuf_enb buf_enb 0 pwl(0 {vdd} 1.8u {vdd} '1.8u+tr' 0 31.1u 0 '31.1u+tr' {vdd})
vout_en  out_en  0 pwl(0 0 2.8u 0 '2.8u+tr' {vdd} 31u {vdd} '31u+tr' 0)
vout_enb out_enb 0 pwl(0 {vdd} 2.8u {vdd} '2.8u+tr' 0 31u 0 '31u+tr' {vdd})
* code 1023 (every leg and bit on VREFH) 1-13 us and 19-25 us, code 0 otherwise
vt0 t0 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb0 tb0 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt1 t1 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb1 tb1 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt2 t2 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb2 tb2 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt3 t3 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb3 tb3 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt4 t4 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb4 tb4 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt5 t5 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb5 tb5 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt6 t6 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb6 tb6 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt7 t7 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb7 tb7 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt8 t8 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb8 tb8 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt9 t9 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb9 tb9 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt10 t10 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb10 tb10 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt11 t11 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb11 tb11 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt12 t12 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb12 tb12 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt13 t13 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb13 tb13 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vt14 t14 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vtb14 tb14 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vb0 b0 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vbb0 bb0 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vb1 b1 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vbb1 bb1 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vb2 b2 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vbb2 bb2 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vb3 b3 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vbb3 bb3 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vb4 b4 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vbb4 bb4 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})
vb5 b5 0 pwl(0 0 1u 0 '1u+tr' {vdd} 13u {vdd} '13u+tr' 0 19u 0 '19u+tr' {vdd}
+ 25u {vdd} '25u+tr' 0)
vbb5 bb5 0 pwl(0 {vdd} 1u {vdd} '1u+tr' 0 13u 0 '13u+tr' {vdd} 19u {vdd} '19u+tr' 0
+ 25u 0 '25u+tr' {vdd})

* ---- DUT
xlad VREFH VREFL VSS t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vlad isavo_ladder
xbias VDDA VSS bias_en bias_enb ib1 ib2 isavo_bias
* the bias current into the buffer, through a 0 V source
vmib ib1 ib1m 0
xbuf  VDDA VSS vlad vo ib1m buf_en buf_enb fb fb isavo_buf
xosw  VDDA VSS vo VOUT out_en out_enb ib2 isavo_outsw
xload VOUT VSS varactor_load

* ---- Probe and control
.control
set num_threads=1
set numdgt=15
set wr_singlescale
save v(VOUT) i(vmib) v(vo) v(xosw.gn) v(xosw.gp)
tran 2n 33u 0 10n
wrdata wake.txt v(VOUT) i(vmib) v(vo) v(xosw.gn) v(xosw.gp)
.endc

.end
