ISAVO model buf_step -- the ladder's lag and the closed loop's settling on a small code step into 20 pF
* Run by benches/model/model.py in its run folder: corner.spice there holds the corner's header,
* the cells (the extracted ladder) and benches/lib/varactor_load.spice. Ladder, bias, buffer and
* output switch; the switch gates and the enables are ideal sources at VDDA or 0 with 5 ns edges
* (the level shifters switch rail to rail), woken in the sequencer's order at 0.5, 1.5, 2.5 us.
* Code 512 until 8 us, then 520 (bit 3: 8 LSB, about 11 mV at VOUT, far below slewing) until 13 us.
* wrdata writes buf_step.txt: time, v(VOUT), v(vlad). The script takes the ladder's time constant
* from vlad, and the closed loop's natural frequency and damping from VOUT's response to vlad.

* ---- Include
.include corner.spice

* ---- Options
* Gear: no trapezoidal ringing in the readings; KLU for the extracted ladder's dense matrix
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
* enables: bias at 0.5 us, buffer at 1.5 us, output switch at 2.5 us
vbias_en  bias_en  0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vbias_enb bias_enb 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vbuf_en  buf_en  0 pwl(0 0 1.5u 0 '1.5u+tr' {vdd})
vbuf_enb buf_enb 0 pwl(0 {vdd} 1.5u {vdd} '1.5u+tr' 0)
vout_en  out_en  0 pwl(0 0 2.5u 0 '2.5u+tr' {vdd})
vout_enb out_enb 0 pwl(0 {vdd} 2.5u {vdd} '2.5u+tr' 0)
* code 512 (legs 0-7 on VREFH) from the bias enable, when the shifters' reset lets go
vt0 t0 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb0 tb0 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt1 t1 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb1 tb1 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt2 t2 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb2 tb2 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt3 t3 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb3 tb3 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt4 t4 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb4 tb4 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt5 t5 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb5 tb5 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt6 t6 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb6 tb6 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt7 t7 0 pwl(0 0 0.5u 0 '0.5u+tr' {vdd})
vtb7 tb7 0 pwl(0 {vdd} 0.5u {vdd} '0.5u+tr' 0)
vt8 t8 0 0
vtb8 tb8 0 {vdd}
vt9 t9 0 0
vtb9 tb9 0 {vdd}
vt10 t10 0 0
vtb10 tb10 0 {vdd}
vt11 t11 0 0
vtb11 tb11 0 {vdd}
vt12 t12 0 0
vtb12 tb12 0 {vdd}
vt13 t13 0 0
vtb13 tb13 0 {vdd}
vt14 t14 0 0
vtb14 tb14 0 {vdd}
* bit 3 steps the code to 520 at 8 us
vb0 b0 0 0
vbb0 bb0 0 {vdd}
vb1 b1 0 0
vbb1 bb1 0 {vdd}
vb2 b2 0 0
vbb2 bb2 0 {vdd}
vb3 b3 0 pwl(0 0 8u 0 '8u+tr' {vdd})
vbb3 bb3 0 pwl(0 {vdd} 8u {vdd} '8u+tr' 0)
vb4 b4 0 0
vbb4 bb4 0 {vdd}
vb5 b5 0 0
vbb5 bb5 0 {vdd}

* ---- DUT
xlad VREFH VREFL VSS t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vlad isavo_ladder
xbias VDDA VSS bias_en bias_enb ib1 ib2 isavo_bias
xbuf  VDDA VSS vlad vo ib1 buf_en buf_enb fb fb isavo_buf
xosw  VDDA VSS vo VOUT out_en out_enb ib2 isavo_outsw
xload VOUT VSS varactor_load

* ---- Probe and control
.control
set num_threads=1
set numdgt=15
set wr_singlescale
save v(VOUT) v(vlad)
tran 1n 13u 0 5n
wrdata buf_step.txt v(VOUT) v(vlad)
.endc

.end
