ISAVO model buf_dc -- the buffer's divider, offset and loop gain over its output, for the model
* Run by benches/model/model.py in its run folder: corner.spice there holds the corner's header,
* the cells and benches/lib/varactor_load.spice. Bias, buffer and output switch enabled by ideal
* sources (the enable shifters switch rail to rail), vin from an ideal source.
* At vin = 0.1 + 0.05 i V, i = 0..14 (vo = 0.2 .. 1.6 V): one operating point, then an ac point at
* 0.1 Hz with 1 V injected in series at the loop's break (Vstb, from the buffer's divider tap pin fb
* to its inverting gate pin fbg); there the gate draws nothing, so the loop gain is
* T = -v(fb)/v(fbg). wrdata appends one row a point to buf_op.txt:  i  vin  v(vo)  v(fb)  v(VOUT),  and to buf_ac.txt:  i  T

* ---- Include
.include corner.spice

* ---- Options
.options reltol=1e-9 vntol=1e-13 abstol=1e-16

* ---- Force
vdda VDDA 0 {vdd}
vss  VSS  0 0
ven  en   0 {vdd}
venb enb  0 0
vin  vin  0 0.1

* ---- DUT
xbias VDDA VSS en enb ib1 ib2 isavo_bias
xbuf  VDDA VSS vin vo ib1 en enb fb fbg isavo_buf
* the loop's break, outside the cell: 0 V in the operating point, 1 V injected at 0.1 Hz
vstb fb fbg dc 0 ac 0
xosw  VDDA VSS vo VOUT en enb ib2 isavo_outsw
xload VOUT VSS varactor_load

* ---- Probe and control
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set appendwrite
alter @vstb[acmag] = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vset = 0.1 + 0.05 * $i
  alter vin dc = $&vset
  op
  let pt = $i
  let vi = v(vin)
  let vop = v(vo)
  let vfb = v(fb)
  let vout = v(VOUT)
  wrdata buf_op.txt pt vi vop vfb vout
  ac lin 1 0.1 0.1
  let pt = $i
  let tl = real(-v(fb)/v(fbg))
  wrdata buf_ac.txt pt tl
  destroy all
end
.endc

.end
