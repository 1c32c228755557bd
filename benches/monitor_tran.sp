ISAVO monitor_tran -- the supply monitor in time: pok_l's hold, joint ramps, noise, dips of VDDL
* The monitor bench's circuit (benches/lib/monitor_dut.spice) and its first control block (the
* bench shifter's least VDDL, the headroom and the thresholds, for the floors below), then, with the
* analog path's VDDA_H at 0 V (only the monitor and the shifters' gates on it matter here):
*   hold       pok_l's release after lok and VDDA good are both high: VDDL returning in 1 us with VDDA
*              up, and VDDA arriving in 1 us with VDDL up
*   joint      both rails over 1 ms, together and each leading by 0.25 ms: both above their floors
*              when pok_l rises
*   noise      one slow ramp of each rail with seeded noise: exactly one edge of lok and of VDDA good
*   dips       VDDL dips to 0 V and sags to the bench shifter's least VDDL less 0.05 V, 50 ns to 10 us,
*              the lines as when awake: runts, lok's trip delay, the shortest dip that clears
* Corners only: the mismatch rows read the monitor bench. Figures: ISAVO measurements, section
* monitor_tran.
* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice
.include lib/monitor_dut.spice
.include lib/monitor_thresholds.spice
* ---- Control
.control
* ---- The transient tests. Truncation-error control back on (order 2), the rails set for each test.
option maxord=2 trtol=7
alter @vddah[pwl] = [ 0 0 1 0 ]
set vdd_s = "$&vdd_c"
set vddl_s = "$&vddl_c"
* vectors read after later analyses live in the const plot
setplot const
let hv = vdd_c/2
let lfloor = $flip_30 + 0.05
if $flip_36 + 0.05 > lfloor
  let lfloor = $flip_36 + 0.05
end
let afloor = $headroom + 0.1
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
let offc = $lok_off_30 + (vdd_c - 3.0)/0.6*($lok_off_36 - $lok_off_30)
* pok hold: (a) VDDL returns in 1 us at 5 us with VDDA up; (b) VDDA arrives in 1 us at 5 us with
* VDDL up. hold: from the later of lok's and VDDA good's rise to pok_l's (over half of VDDL).
alter @vdda[pwl] = [ 0 $vdd_s 1 $vdd_s ]
alter @vddl[pwl] = [ 0 0 5u 0 6u $vddl_s 1 $vddl_s ]
tran 10n 25u 0 0.1u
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
tran 10n 25u 0 0.1u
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
set jm = 10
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
  if ml < $jm
    set jm = "$&ml"
  end
  if ma < $jm
    set jm = "$&ma"
  end
end
set joint = $jm
* seeded noise, 40 mV peak to peak (uniform, a point each 5 us), on one slow ramp of each rail:
* VDDL 0 -> its value over 1 ms with VDDA up (lok's edges), VDDA 0 -> its value over 1 ms with
* VDDL up (VDDA good's edges above 1.5 V). Each rail's points are the ramp plus the noise. (A noise
* source in series with the rail's source slowed the schedule tenfold: design notes.)
set rndseed=1
let nz = 0.02*sunif(vector(241))
let nzpp = vecmax(nz) - vecmin(nz)
set nzpp = "$&nzpp"
set pwl_l = "0 0"
set pwl_a = "0 0"
let k = 1
while k < 241
  let tk = k*5u
  let rk = tk/1m
  if rk > 1
    let rk = 1
  end
  let vl = rk*vddl_c + nz[k]
  let va = rk*vdd_c + nz[k]
  set pwl_l = "$pwl_l $&tk $&vl"
  set pwl_a = "$pwl_a $&tk $&va"
  let k = k + 1
end
alter @vdda[pwl] = [ 0 $vdd_s 2 $vdd_s ]
alter @vddl[pwl] = [ $pwl_l ]
tran 5u 1.2m 0 5u
let b = (v(lok) gt hv)
let n = length(b)
let e = abs(b[1,n-1] - b[0,n-2])
let lok_edges = mean(e)*length(e)
set lok_edges = "$&lok_edges"
alter @vdda[pwl] = [ $pwl_a ]
alter @vddl[pwl] = [ 0 $vddl_s 2 $vddl_s ]
tran 5u 1.2m 0 5u
let b = (v(xfront.xmon.ag) gt 0.5*v(vdda))
let n = length(b)
let w = (v(vdda) gt 1.5)
let e = abs(b[1,n-1] - b[0,n-2])*w[1,n-1]
let ag_edges = mean(e)*length(e)
set ag_edges = "$&ag_edges"
* dips with the lines as when awake (code 1023, enables high): VDDL to 0 V, then to the greater
* least VDDL of the bench's shifter less 0.05 V, each 50 ns to 10 us long with 10 ns edges, 20 us
* apart. Each dip that moves lok (under half of VDDA) must give one rise of pok_l (over half of
* VDDL, VDDL over 0.6 V) in its window, at least 0.2 us (two CLK edges) after lok's rise. Each that
* does not must either leave pok_l over half of VDDL from 50 ns after VDDL is back (it follows VDDL
* down and up with the dip itself), or give one rise of pok_l at least 0.2 us after VDDL is back (a
* clean restart through the hold node). Else it counts a runt. A dip to 0 V clears the sequencer
* when it gives a clean restart either way.
set pw = "0 $vddl_s"
setplot const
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
tran 2n $&tend 0 0.5u
let n = length(time)
let pk = (v(pok_l) gt 0.5*v(vddl))*(v(vddl) gt 0.6)
let d = pk[1,n-1] - pk[0,n-2]
let t1v = time[1,n-1]
* offc: lok's falling threshold at the corner's VDDA, between the readings at 3.0 and 3.6 V
set runts = 0
set clear = 0
set trip = 0
set j = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let a = td[$j]
  let bb = td[$j] + wd[$j] + 20u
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
    let hh = tp - tr
    let ww = wd[$j]
    let lw = wl[$j]
    echo "dip $j: width $&ww s, to $&lw V: lok fell, pok_l rises $&rises, hold $&hh s"
    if rises > 1.5 or rises < 0.5 or tp - tr < 0.2u
      let rr = $runts + 1
      set runts = "$&rr"
    else
      if wl[$j] < 0.01 and $clear = 0
        let cw = wd[$j]
        set clear = "$&cw"
      end
    end
  else
    let tf = 1
    let tb = a + wd[$j] + 20n
    let cf = m*(time gt tb + 50n)*(1 - pk)
    let nlow = mean(cf)*length(cf)
    let ww = wd[$j]
    let lw = wl[$j]
    if nlow > 0.5
      let cr = (d gt 0.5)*m1*(t1v gt tb)
      let rises = mean(cr)*length(cr)
      let tp = vecmin(t1v*cr + (1 - cr))
      let hh = tp - tb
      echo "dip $j: width $&ww s, to $&lw V: lok held, pok_l low after VDDL is back, rises $&rises, hold $&hh s"
      if rises > 1.5 or rises < 0.5 or tp - tb < 0.2u
        let rr = $runts + 1
        set runts = "$&rr"
      else
        if wl[$j] < 0.01 and $clear = 0
          set clear = "$&ww"
        end
      end
    else
      echo "dip $j: width $&ww s, to $&lw V: lok held, pok_l high once VDDL is back"
    end
  end
  if wl[$j] > 0.01 and wd[$j] > 1.9u
    let c = m*(v(vddl) lt offc)
    let tx = vecmin(time*c + (1 - c))
    let dl = tf - tx
    if dl > $trip
      set trip = "$&dl"
    end
  end
end
set sag_v = $sag_s
.endc
.include meas/monitor_tran.meas
.end
