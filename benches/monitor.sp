ISAVO monitor -- the supply monitor's thresholds against the shifters' least VDDL and VOUT's VDDA headroom
* The macro's analog core with no logic and the ladder's output as a source: the monitor and its 24
* shifters (isavo_front), the bias, the buffer and the switch. The 24 lines at code 1023 with the
* enables high, each through the kit's buf_1 on VDDL, so that they follow VDDL as the registers'
* outputs do. One more isavo_ls (xt) on the same rails, footer on.
*   headroom   VDDA swept down from the corner's VDDA to 1.5 V: the lowest VDDA above which VOUT stays within
*              1 LSB (1.367 mV) of its value at the corner's VDDA
*   lok        VDDL swept 1.7 -> 0.8 -> 1.7 V at VDDA 3.0 and 3.6 V: where lok falls and rises
*   ag         VDDA swept 3.6 -> 1.6 -> 3.6 V at VDDL 1.62 and 1.98 V: where VDDA good (the monitor's node ag)
*              falls and rises
*   flip       at VDDA 3.0 and 3.6 V, the least VDDL at which xt's out rises within 100 ns of its input
*              stepping from 0 to VDDL (bisection, 6.3 mV)
* The sweeps are one pseudo-transient (the INL bench's method): backward-Euler steps of 2 us (10 mV) along a
* schedule of the rails at 5 mV/us, each step in effect a DC solve started from the last, so every
* latch follows the branch a slow ramp would give it. A threshold is read where the node crosses half
* its rail. Figures: ISAVO measurements, section monitor.
* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice
* ---- Options
.options method=gear maxord=1 trtol=1e6 klu
* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8
.csparam vdd_c={vdd}
* a mismatch sample (signoff sets MC_MM_SWITCH) runs the threshold rows' parts only
.csparam mm={MC_MM_SWITCH}
.csparam vddl_c={vdd_lv}
* ---- Force: the schedule (sr = 5 mV/us; each leg's end time is a parameter, read back by the
* measurement). Times in s.
.param sr=5e3
.param t0=10u
.param ta={t0 + (vdd - 1.5)/sr}
.param tb0={ta + 20u} tb1={tb0 + 10u} tb2={tb1 + 0.9/sr} tb3={tb2 + 0.9/sr}
.param tc0={tb3 + 20u} tc1={tc0 + 10u} tc2={tc1 + 0.9/sr} tc3={tc2 + 0.9/sr}
.param td0={tc3 + 20u} td1={td0 + 10u} td2={td1 + 2.0/sr} td3={td2 + 2.0/sr}
.param te0={td3 + 20u} te1={te0 + 10u} te2={te1 + 2.0/sr} te3={te2 + 2.0/sr}
.csparam t0_c={t0}
.csparam ta_c={ta}
.csparam tb1_c={tb1}
.csparam tb2_c={tb2}
.csparam tb3_c={tb3}
.csparam tc1_c={tc1}
.csparam tc2_c={tc2}
.csparam tc3_c={tc3}
.csparam td1_c={td1}
.csparam td2_c={td2}
.csparam td3_c={td3}
.csparam te1_c={te1}
.csparam te2_c={te2}
.csparam te3_c={te3}
*   0-ta      VDDL at the corner's, VDDA from the corner's down to 1.5 V (headroom)
*   tb1-tb3   VDDA 3.0 V, VDDL 1.7 -> 0.8 -> 1.7 V (lok)
*   tc1-tc3   VDDA 3.6 V, VDDL 1.7 -> 0.8 -> 1.7 V (lok)
*   td1-td3   VDDL 1.62 V, VDDA 3.6 -> 1.6 -> 3.6 V (VDDA good)
*   te1-te3   VDDL 1.98 V, VDDA 3.6 -> 1.6 -> 3.6 V (VDDA good)
vdda VDDA_B 0 pwl(0 {vdd} {t0} {vdd} {ta} 1.5 {tb0} 3.0 {tc0} 3.0 {tc1} 3.6 {td1} 3.6 {td2} 1.6 {td3} 3.6
+ {te1} 3.6 {te2} 1.6 {te3} 3.6)
vddl VDDL_B 0 pwl(0 {vdd_lv} {ta} {vdd_lv} {tb0} 1.7 {tb1} 1.7 {tb2} 0.8 {tb3} 1.7 {tc1} 1.7 {tc2} 0.8
+ {tc3} 1.7 {td0} 1.62 {td1} 1.62 {te0} 1.98 {te3} 1.98)
* seeded supply noise, in series with each rail: zero but in the noise test (its .control sets it)
vnza VDDA VDDA_B pwl(0 0 1 0)
vnzl VDDL VDDL_B pwl(0 0 1 0)
* the ladder's output at code 1023, VREFL + (VREFH - VREFL) 1023/1024 with VREFH 0.8 V and VREFL
* 0.1 V: the ladder is passive between its references, so VDDA moves its output only through the
* switches' resistance, which carries no current at this code but the R-2R section's own
vlad vlad 0 0.799316
* xt on its own rails (set by the control section); its input 0 V until 20 ns, then VDDL_T (1 ns edge)
vddat VDDA_T 0 3.0
vddlt VDDL_T 0 1.0
btin tin 0 v = v(VDDL_T)*min(max((time - 20n)/1n, 0), 1)
* ---- DUT: the front (monitor and shifters), the bias, the buffer and the switch, as in isavo_analog
xreg VDDL 0 VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL VDDL
+ VDDL VDDL VDDL VDDL VDDL VDDL l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 k5 k4 k3 k2 k1 k0
+ bias_en_l buf_en_l out_en_l isavo_regout
xfront VDDA VDDL 0 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 k5 k4 k3 k2 k1 k0
+ bias_en_l buf_en_l out_en_l
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0
+ bias_en bias_enb buf_en buf_enb out_en out_enb lok lokb pok_l isavo_front
xbias VDDA 0 bias_en bias_enb ib1 ib2 isavo_bias
xbuf VDDA 0 vlad vo ib1 buf_en buf_enb fb fb isavo_buf
xosw VDDA 0 vo VOUT out_en out_enb ib2 isavo_outsw
xload VOUT 0 varactor_load
* the bench's shifter: footer on (ok at its VDDA), reset off, one ladder switch's gate as its load
xt VDDA_T VDDL_T 0 tin tout toutb 0 VDDA_T isavo_ls
ct tout 0 5f
* ---- Probe / Control
.control
set num_threads=1
save v(VOUT) v(lok) v(xfront.xmon.ag) v(tout) v(vdda) v(vddl) v(pok_l)
* xt's least VDDL that flips it within 100 ns: bisection over 0.6-1.4 V, 7 halvings (6.3 mV)
foreach va 3.0 3.6
  alter vddat dc=$va
  if $va = 3.0
    set h = 1.5
  else
    set h = 1.8
  end
  set lo = 0.6
  set hi = 1.4
  foreach m 1 2 3 4 5 6 7
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter vddlt dc=$mid
    tran 1n 130n 0 1n
    let w = v(tout)*(time lt 120e-9)
    if vecmax(w) > $h
      set hi = $mid
    else
      set lo = $mid
    end
  end
  if $va = 3.0
    set flip_30 = $hi
  else
    set flip_36 = $hi
  end
end
* the schedule, in steps of 2 us (10 mV)
tran 2u $&te3_c 0 2u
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
* ---- The transient tests, at the corners only (a mismatch sample stops here). Truncation-error
* control back on (order 2), the rails set for each test.
if mm < 0.5
option maxord=2 trtol=7
set vdd_s = "$&vdd_c"
set vddl_s = "$&vddl_c"
let hv = vdd_c/2
* pok hold: (a) VDDL returns in 1 us at 5 us with VDDA up; (b) VDDA arrives in 1 us at 5 us with
* VDDL up. hold: from the later of lok's and VDDA good's rise to pok_l's (over half of VDDL).
alter @vdda[pwl] = [ 0 $vdd_s 1 $vdd_s ]
alter @vddl[pwl] = [ 0 0 5u 0 6u $vddl_s 1 $vddl_s ]
tran 10n 25u 0 50n
let c = (v(lok) gt hv)*(time gt 5u)
let tl = vecmin(time*c + (1 - c))
let c = (v(xfront.xmon.ag) gt 0.5*v(vdda))
let ta = vecmin(time*c + (1 - c))
let c = (v(pok_l) gt 0.5*v(vddl))*(v(vddl) gt 0.6)
let tp = vecmin(time*c + (1 - c))
let hold_a = tp - max(tl, ta)
set hold_a = "$&hold_a"
alter @vdda[pwl] = [ 0 0 5u 0 6u $vdd_s 1 $vdd_s ]
alter @vddl[pwl] = [ 0 $vddl_s 1 $vddl_s ]
tran 10n 25u 0 50n
let c = (v(lok) gt 0.5*v(vdda))*(time gt 5u)
let tl = vecmin(time*c + (1 - c))
let c = (v(xfront.xmon.ag) gt 0.5*v(vdda))*(time gt 5u)
let ta = vecmin(time*c + (1 - c))
let c = (v(pok_l) gt 0.5*v(vddl))*(time gt 5u)
let tp = vecmin(time*c + (1 - c))
let hold_b = tp - max(tl, ta)
set hold_b = "$&hold_b"
* joint ramps over 1 ms: together, VDDA leading by 0.25 ms, VDDL leading by 0.25 ms. At pok_l's
* rise (over half of VDDL, VDDL over 0.6 V): VDDL less (the greater least VDDL of the bench's
* shifter + 0.05 V), and VDDA less (the headroom + 0.1 V); the least of the six
let lfloor = $flip_30 + 0.05
if $flip_36 + 0.05 > lfloor
  let lfloor = $flip_36 + 0.05
end
let afloor = $headroom + 0.1
let jm = 10
foreach jc 1 2 3
  if $jc = 1
    alter @vdda[pwl] = [ 0 0 1m $vdd_s 2 $vdd_s ]
    alter @vddl[pwl] = [ 0 0 1m $vddl_s 2 $vddl_s ]
  end
  if $jc = 2
    alter @vdda[pwl] = [ 0 0 0.75m $vdd_s 2 $vdd_s ]
    alter @vddl[pwl] = [ 0 0 0.25m 0 1m $vddl_s 2 $vddl_s ]
  end
  if $jc = 3
    alter @vdda[pwl] = [ 0 0 0.25m 0 1m $vdd_s 2 $vdd_s ]
    alter @vddl[pwl] = [ 0 0 0.75m $vddl_s 2 $vddl_s ]
  end
  tran 1u 1.1m 0 2u
  let c = (v(pok_l) gt 0.5*v(vddl))*(v(vddl) gt 0.6)
  let tp = vecmin(time*c + (1 - c))
  let at = (time ge tp)*(time le tp)
  let ml = vecmax(v(vddl)*at) - lfloor
  let ma = vecmax(v(vdda)*at) - afloor
  if tp > 1.05m
    let ml = -1
  end
  if ml < jm
    let jm = ml
  end
  if ma < jm
    let jm = ma
  end
end
set joint = "$&jm"
* seeded noise, 40 mV peak to peak (uniform, a point each 5 us), on one slow ramp of each rail:
* VDDL 0 -> its value over 1 ms with VDDA up (lok's edges), VDDA 0 -> its value over 1 ms with
* VDDL up (VDDA good's edges above 1.5 V)
set rndseed=1
let nz = 0.02*sunif(vector(241))
let nzpp = vecmax(nz) - vecmin(nz)
set nzpp = "$&nzpp"
set pw = "0 0"
let k = 1
while k < 241
  let tk = k*5u
  let vk = nz[k]
  set pw = "$pw $&tk $&vk"
  let k = k + 1
end
alter @vdda[pwl] = [ 0 $vdd_s 2 $vdd_s ]
alter @vddl[pwl] = [ 0 0 1m $vddl_s 2 $vddl_s ]
alter @vnzl[pwl] = [ $pw ]
tran 1u 1.2m 0 1u
let b = (v(lok) gt hv)
let n = length(b)
let e = abs(b[1,n-1] - b[0,n-2])
let lok_edges = mean(e)*length(e)
set lok_edges = "$&lok_edges"
alter @vnzl[pwl] = [ 0 0 1 0 ]
alter @vdda[pwl] = [ 0 0 1m $vdd_s 2 $vdd_s ]
alter @vddl[pwl] = [ 0 $vddl_s 2 $vddl_s ]
alter @vnza[pwl] = [ $pw ]
tran 1u 1.2m 0 1u
let b = (v(xfront.xmon.ag) gt 0.5*v(vdda))
let n = length(b)
let w = (v(vdda) gt 1.5)
let e = abs(b[1,n-1] - b[0,n-2])*w[1,n-1]
let ag_edges = mean(e)*length(e)
set ag_edges = "$&ag_edges"
alter @vnza[pwl] = [ 0 0 1 0 ]
* dips with the lines as when awake (code 1023, enables high): VDDL to 0 V, then to the greater
* least VDDL of the bench's shifter less 0.05 V, each 50 ns to 10 us long with 10 ns edges, 20 us
* apart. Each dip that moves lok (under half of VDDA) must give one rise of pok_l (over half of
* VDDL, VDDL over 0.6 V) in its window, at least 0.2 us (two CLK edges) after lok's rise; each that
* does not must give no fall of pok_l while VDDL stays over 0.6 V. Else it counts a runt.
let sag = lfloor - 0.1
set sag_s = "$&sag"
let wd = vector(16)
let wl = vector(16)
let td = vector(16)
let j = 0
foreach lv 0 $sag_s
  foreach wv 50n 100n 200n 500n 1u 2u 5u 10u
    let wd[j] = $wv
    let wl[j] = $lv
    let j = j + 1
  end
end
set pw = "0 $vddl_s"
let t = 5u
let j = 0
while j < 16
  let td[j] = t
  let t1 = t + 10n
  let t2 = t1 + wd[j]
  let t3 = t2 + 10n
  let lvj = wl[j]
  set pw = "$pw $&t $vddl_s $&t1 $&lvj $&t2 $&lvj $&t3 $vddl_s"
  let t = t3 + 20u
  let j = j + 1
end
let tend = t
set pw = "$pw 1 $vddl_s"
alter @vdda[pwl] = [ 0 $vdd_s 1 $vdd_s ]
alter @vddl[pwl] = [ $pw ]
tran 2n $&tend 0 0.2u
let n = length(time)
let pk = (v(pok_l) gt 0.5*v(vddl))*(v(vddl) gt 0.6)
let d = pk[1,n-1] - pk[0,n-2]
let t1v = time[1,n-1]
let v6 = (v(vddl) gt 0.6)
let both = v6[1,n-1]*v6[0,n-2]
* lok's falling threshold at the corner's VDDA, between the readings at 3.0 and 3.6 V
let offc = $lok_off_30 + (vdd_c - 3.0)/0.6*($lok_off_36 - $lok_off_30)
let runts = 0
let clear = 0
let trip = 0
let j = 0
while j < 16
  let a = td[j]
  let bb = td[j] + wd[j] + 20u
  let m = (time ge a)*(time lt bb)
  let m1 = (t1v ge a)*(t1v lt bb)
  let lmin = vecmin(v(lok)*m + 10*(1 - m))
  if lmin < hv
    let c = m*(v(lok) lt hv)
    let tf = vecmin(time*c + (1 - c))
    let c = m*(time gt tf)*(v(lok) gt hv)
    let tr = vecmin(time*c + (1 - c))
    let cr = (d gt 0.5)*m1*(t1v gt tf)
    let rises = mean(cr)*length(cr)
    let tp = vecmin(t1v*cr + (1 - cr))
    if rises > 1.5 or rises < 0.5 or tp - tr < 0.2u
      let runts = runts + 1
    else
      if wl[j] < 0.01 and clear = 0
        let clear = wd[j]
      end
    end
  else
    let tf = 1
    let cf = (d lt -0.5)*m1*both
    if mean(cf)*length(cf) > 0.5
      let runts = runts + 1
    end
  end
  if wl[j] > 0.01 and wd[j] > 1.9u
    let c = m*(v(vddl) lt offc)
    let tx = vecmin(time*c + (1 - c))
    if tf - tx > trip
      let trip = tf - tx
    end
  end
  let j = j + 1
end
set runts = "$&runts"
set clear = "$&clear"
set trip = "$&trip"
set sag_v = "$&sag"
end
.endc
.include meas/monitor.meas
.end
