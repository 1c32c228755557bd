ISAVO monitor_tran measurement test -- no dip to 0 V cleared the sequencer: no figures
* expect: no figures
* shortest cleared dip 1 us; sag 0.93 V.
r1 a 0 1k
v1 a 0 1
.control
op
set hold_a = 1.9e-6
set hold_b = 1.5e-6
set joint = 0.27
set nzpp = 0.0399
set lok_edges = 1
set ag_edges = 1
set runts = 0
set clear = 0
set trip = 1.0e-6
set sag_v = 0.93
.endc
.include ../../benches/meas/monitor_tran.meas
.end
