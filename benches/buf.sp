ISAVO buf -- the buffer's own nonlinearity: vo against vin over 0.1-0.8 V, endpoint line, the buffer alone
* figures: inl_mv, gain, offset_mv (ISAVO measurements, section buf)

* ---- Include
* the buffer comes from signoff (extracted layout or schematic)

* ---- Options
* steps of 10 mV: in steps of 1 mV the sweep's Newton runs failed and each step fell back to gmin
* stepping (86 s at tt, and at ff_hot with itl2 400 too); inl_mv at tt 2.127e-4 mV here against
* 2.121e-4 mV in 1 mV steps (scratch runs of this deck on the extraction of 3ff410c)
.options klu itl1=300

* ---- Parameters (signoff's corner lines follow and win)
.param vdd=3.3 ibias=5u

* ---- Force
vdda VDDA 0 {vdd}
vss  VSS  0 0
* awake: en on VDDA, enb low; an ideal 5 uA drawn from ib, the bias's nominal output
ven  en  0 {vdd}
venb enb 0 0
iib  ib  VSS {ibias}
vvin vin 0 0.1

* ---- DUT
* the loop closed in the cell's place: the divider tap fb on the inverting gate fbg
xbuf VDDA VSS vin vo ib en enb fb fb isavo_buf

* ---- Probe and control
.control
set num_threads=1
save v(vin) v(vo)
dc vvin 0.1 0.8 10m
.endc
.include meas/buf.meas

.end
