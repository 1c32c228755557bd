ISAVO stability -- buffer loop gain by double injection at the divider tap (plan, Benches: stability)
* Design review DR9 and the second review's case: the loop of isavo_buf is broken between the
* divider tap (fb) and the inverting gate (fbg), on the high-impedance side, where the schematic
* carries two stability probes that do nothing in operation: Vstb (0 V, fb -> fbg) and Istb (0 A,
* VSS -> fbg). A plain voltage break would drop the pole of the tap's impedance (Rf || Rg, about
* 48 kOhm) with the gate's capacitance and overstate the margin, so both injections are run and
* combined (Middlebrook's double injection; the same result as Tian's method):
*   voltage run  Vstb acmag 1:  Tv = -v(fb)/v(fbg)
*   current run  Istb acmag 1:  Ti = -i(Vstb)/(1 + i(Vstb))   (i(Vstb) flows fb -> fbg)
*   T = (Tv Ti - 1)/(Tv + Ti + 2), exact for any linear loading at the break.
* Whole macro: the 1.8 V code lines and enables are DC sources set by the param code (0, 512 and
* 1023 by alterparam), refs 0.8 V and 0.1 V each through 10 ohm, xload with cload (default 20p;
* signoff sets 5p, 20p, 50p). The switch-open state (out_en_l low) is run at the same three codes.
* Prints, switch closed: pm_deg (least phase margin over the three codes), ugf_mhz (least loop
* unity-gain frequency), gm_db (least gain margin); switch open: pm_open_deg; and, for the record,
* t0_db_c<code> (loop gain at 0.1 Hz: vo = 0.2, 0.9, 1.6 V), pm_deg_c<code>, ugf_mhz_c<code>,
* gm_db_c<code>, pm_open_deg_c<code> and vo_c<code> (the operating point; a vo more than 50 mV
* off 2 (VREFL + (VREFH - VREFL) code/1024) stops the run without figures). The gain margin is
* the least of -|T| in dB where the phase is at or below -180 deg; where the phase never gets there
* below 1 GHz it is -|T| at 1 GHz (a lower bound).

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
.options itl1=300

* ---- Parameters (defaults for a hand run; the corner's and the row's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8 cload=20p
.param code=0 oen=1
.param vrefh=0.8 vrefl=0.1 rref=10

* ---- Force
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd_lv}
vss  VSS  0 0
vrh vrh0 0 {vrefh}
rrh vrh0 VREFH {rref}
vrl vrl0 0 {vrefl}
rrl vrl0 VREFL {rref}
vbias bias_en_l 0 {vdd_lv}
vbuf  buf_en_l  0 {vdd_lv}
vout_en out_en_l 0 {oen*vdd_lv}
* the code lines of isavo_ctrl's registers: therm_l<i> high when floor(code/64) > i, bin_l<j> = bit j
vt14 therm_l14 0 {floor(code/64) > 14 ? vdd_lv : 0}
vt13 therm_l13 0 {floor(code/64) > 13 ? vdd_lv : 0}
vt12 therm_l12 0 {floor(code/64) > 12 ? vdd_lv : 0}
vt11 therm_l11 0 {floor(code/64) > 11 ? vdd_lv : 0}
vt10 therm_l10 0 {floor(code/64) > 10 ? vdd_lv : 0}
vt9  therm_l9  0 {floor(code/64) > 9  ? vdd_lv : 0}
vt8  therm_l8  0 {floor(code/64) > 8  ? vdd_lv : 0}
vt7  therm_l7  0 {floor(code/64) > 7  ? vdd_lv : 0}
vt6  therm_l6  0 {floor(code/64) > 6  ? vdd_lv : 0}
vt5  therm_l5  0 {floor(code/64) > 5  ? vdd_lv : 0}
vt4  therm_l4  0 {floor(code/64) > 4  ? vdd_lv : 0}
vt3  therm_l3  0 {floor(code/64) > 3  ? vdd_lv : 0}
vt2  therm_l2  0 {floor(code/64) > 2  ? vdd_lv : 0}
vt1  therm_l1  0 {floor(code/64) > 1  ? vdd_lv : 0}
vt0  therm_l0  0 {floor(code/64) > 0  ? vdd_lv : 0}
vb5 bin_l5 0 {floor(code/32) - 2*floor(code/64) > 0.5 ? vdd_lv : 0}
vb4 bin_l4 0 {floor(code/16) - 2*floor(code/32) > 0.5 ? vdd_lv : 0}
vb3 bin_l3 0 {floor(code/8)  - 2*floor(code/16) > 0.5 ? vdd_lv : 0}
vb2 bin_l2 0 {floor(code/4)  - 2*floor(code/8)  > 0.5 ? vdd_lv : 0}
vb1 bin_l1 0 {floor(code/2)  - 2*floor(code/4)  > 0.5 ? vdd_lv : 0}
vb0 bin_l0 0 {code           - 2*floor(code/2)  > 0.5 ? vdd_lv : 0}

* ---- DUT
* the 24 lines leave the logic through the kit's buf_1 on VDDL (register output stage)
xreg VDDL VSS therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0 bin_l5 bin_l4 bin_l3 bin_l2
+ bin_l1 bin_l0 bias_en_l buf_en_l out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q
+ therm_l10_q therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q
+ therm_l2_q therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q
+ bias_en_l_q buf_en_l_q out_en_l_q isavo_regout
xdut VDDA VDDL VSS VREFH VREFL VOUT therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q isavo_analog
xload VOUT VSS varactor_load cload={cload}

* ---- Probe / Control
.control
set num_threads=1
set pm_closed = 1000
set pm_open = 1000
set ugf_closed = 1000
set gm_closed = 1000
foreach state 1 0
  foreach c 0 512 1023
    alterparam code=$c
    alterparam oen=$state
    reset
    op
    let vodc = v(xdut.vo)
    if $state eq 1
      * the macro must be converting: vo within 50 mV of 2 (VREFL + (VREFH - VREFL) code/1024)
      let vo_ideal = 2*(0.1 + 0.7*$c/1024)
      if abs(vodc - vo_ideal) gt 0.05
        echo "stability: vo = $&vodc V at code $c, not near $&vo_ideal V; no figures"
        quit 1
      end
      echo "vo_c$c = $&vodc"
    end
    * voltage injection
    alter @v.xdut.xbuf.vstb[acmag] = 1
    alter @i.xdut.xbuf.istb[acmag] = 0
    ac dec 20 0.1 1g
    let tv = -v(xdut.xbuf.fb)/v(xdut.xbuf.fbg)
    set vplot = $curplot
    * current injection
    alter @v.xdut.xbuf.vstb[acmag] = 0
    alter @i.xdut.xbuf.istb[acmag] = 1
    ac dec 20 0.1 1g
    let ip = i(v.xdut.xbuf.vstb)
    let ti = -ip/(1 + ip)
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf_hz when tdb=0 fall=1
    meas ac ph_ugf find tph when tdb=0 fall=1
    let pm = 180 + ph_ugf
    let t0 = tdb[0]
    * gain margin: least -|T| where the phase is at or below -180 deg, else -|T| at 1 GHz
    let under = tph le -180
    let gmv = -tdb[length(tdb) - 1]
    if vecmax(under) > 0
      let gmv = -vecmax(tdb*under - 1000*(1 - under))
    end
    let ugfm = ugf_hz/1e6
    if $state eq 1
      echo "pm_deg_c$c = $&pm"
      echo "t0_db_c$c = $&t0"
      echo "ugf_mhz_c$c = $&ugfm"
      echo "gm_db_c$c = $&gmv"
      if pm lt $pm_closed
        set pm_closed = "$&pm"
      end
      if ugfm lt $ugf_closed
        set ugf_closed = "$&ugfm"
      end
      if gmv lt $gm_closed
        set gm_closed = "$&gmv"
      end
    else
      echo "pm_open_deg_c$c = $&pm"
      if pm lt $pm_open
        set pm_open = "$&pm"
      end
    end
    destroy all
  end
end
echo "pm_deg = $pm_closed"
echo "ugf_mhz = $ugf_closed"
echo "gm_db = $gm_closed"
echo "pm_open_deg = $pm_open"
.endc

.end
