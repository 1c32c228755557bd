ISAVO monitor_tran measurement test -- readings as the bench sets them
* hold 1.5 and 1.9 us; joint 0.27 V; noise 39.9 mV, one edge each; no runt; trip 1.0 us; the
* shortest cleared dip 1 us; sag 0.93 V.
* expect: pok_hold_min_us = 1.5 +- 1e-9
* expect: pok_hold_max_us = 1.9 +- 1e-9
* expect: joint_margin_v = 0.27 +- 1e-9
* expect: noise_extra_edges = 0 +- 1e-12
* expect: dip_runts = 0 +- 1e-12
* expect: trip_delay_us = 1.0 +- 1e-9
* expect: dip_clear_ns = 1000 +- 1e-6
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
set clear = 1e-6
set trip = 1.0e-6
set sag_v = 0.93
.endc
.include ../../benches/meas/monitor_tran.meas
.end
