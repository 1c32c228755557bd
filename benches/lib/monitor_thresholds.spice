* monitor_thresholds -- the monitor benches' first control block: the bench shifter's least VDDL
* at VDDA 3.0 and 3.6 V, then the schedule and its readings, each left in a shell variable for the
* measurement (benches/meas/monitor.meas) and for monitor_tran's tests. Included by
* benches/monitor.sp and benches/monitor_tran.sp after lib/monitor_dut.spice.
.control
set num_threads=1
save v(VOUT) v(lok) v(xfront.xmon.ag) v(tout30) v(tout36) v(vdda) v(vddl) v(pok_l)
* the bench shifter's least VDDL that flips it within 100 ns, at VDDA 3.0 V (xt30) and 3.6 V (xt36)
* together: bisection over 0.6-1.4 V, 7 halvings (6.3 mV)
set lo30 = 0.6
set hi30 = 1.4
set lo36 = 0.6
set hi36 = 1.4
foreach m 1 2 3 4 5 6 7
  let mid30 = ($lo30 + $hi30)/2
  let mid36 = ($lo36 + $hi36)/2
  set mid30 = "$&mid30"
  set mid36 = "$&mid36"
  alter vddlt30 dc=$mid30
  alter vddlt36 dc=$mid36
  tran 2n 130n 0 2n
  let w30 = v(tout30)*(time lt 120e-9)
  let w36 = v(tout36)*(time lt 120e-9)
  if vecmax(w30) > 1.5
    set hi30 = $mid30
  else
    set lo30 = $mid30
  end
  if vecmax(w36) > 1.8
    set hi36 = $mid36
  else
    set lo36 = $mid36
  end
end
set flip_30 = $hi30
set flip_36 = $hi36
* the schedule, in steps of 20 us (20 mV)
tran 20u $&te3_c 0 20u
let vout_c = v(VOUT)[1]
let dv = abs(v(VOUT) - vout_c)
let r = 0
meas tran r find v(vdda) when dv=1.367e-3 cross=1 from=$&t0_c to=$&ta_c
set headroom = "$&r"
let r = 0
meas tran r find v(vddl) when v(lok)=1.5 fall=1 from=$&tb1_c to=$&tb2_c
set lok_off_30 = "$&r"
let r = 0
meas tran r find v(vddl) when v(lok)=1.5 rise=1 from=$&tb2_c to=$&tb3_c
set lok_on_30 = "$&r"
let r = 0
meas tran r find v(vddl) when v(lok)=1.8 fall=1 from=$&tc1_c to=$&tc2_c
set lok_off_36 = "$&r"
let r = 0
meas tran r find v(vddl) when v(lok)=1.8 rise=1 from=$&tc2_c to=$&tc3_c
set lok_on_36 = "$&r"
let ha = v(vdda)*0.5
let r = 0
meas tran r find v(vdda) when v(xfront.xmon.ag)=ha fall=1 from=$&td1_c to=$&td2_c
set ag_off_162 = "$&r"
let r = 0
meas tran r find v(vdda) when v(xfront.xmon.ag)=ha rise=1 from=$&td2_c to=$&td3_c
set ag_on_162 = "$&r"
let r = 0
meas tran r find v(vdda) when v(xfront.xmon.ag)=ha fall=1 from=$&te1_c to=$&te2_c
set ag_off_198 = "$&r"
let r = 0
meas tran r find v(vdda) when v(xfront.xmon.ag)=ha rise=1 from=$&te2_c to=$&te3_c
set ag_on_198 = "$&r"
.endc
