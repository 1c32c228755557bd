ISAVO noise -- output noise at VOUT and the DAC's phase-noise contribution, codes 0, 512, 1023
* .noise at each code: densities at VOUT over 1 kHz-1 MHz (20 a decade) and at 450 kHz alone, each
* device's term read from ngspice's per-generator curves (the last .noise argument, 1).
* The fully-on switches: sky130's g5v0d10v5 models (BSIM4 4.5, holistic thermal noise, tnoimod 1)
* give a MOS in deep triode a negative channel noise (about -2.4 x 4kT gds for a ladder switch) and
* read a fully-on PMOS 17% low (design notes), so the switches would lower the total. Each MOS at
* rest (|vds| under 1% of its vdsat in the kit's own run at 450 kHz: the ladder's 22 conducting
* switches and the idle ones beside them, the output switch's NMOS and PMOS, the shifters' and the
* logic's rail devices) has the holistic partition turned off on its own model (rnoia = rnoib = 0).
* Its channel generator is then 4kT gds^2/IdovVds, the channel's Johnson noise at vds = 0, and its
* drain and source resistors give their 4kT/R: together 2.5-3.2% under 4kT Ron, Ron = 1/gds + Rd +
* Rs from its operating point (scratch deck of the design notes). ngspice refers each of these
* terms to VOUT by the same adjoint solution as the kit's own term of that device: the term is
* 4kT Ron times the device's own transfer to VOUT. Every other device keeps the kit's noise; the
* judged figures come from the corrected runs, and a negative or nan term from any device refuses
* them (meas/noise_code.meas).
* L_dac = 10 log10((Kv vn / 450 kHz)^2 / 2): vn at 450 kHz, Kv the bench tank's df/dV at VOUT
* (benches/model/tank.py). Figures: ISAVO measurements, section noise.

* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice

* ---- Options
* no klu: KLU breaks .noise (tool notes); itl1, noopiter as in the stability bench
.options itl1=300 noopiter

* ---- Parameters (defaults for a hand run; the corner's .param lines come later and win)
.param vdd=3.3 vdd_lv=1.8 cload=20p
.param code=0
.param vrefh=0.8 vrefl=0.1 rref=10

* ---- Force
* the references through the bench's 10 ohm from ideal (noise-free) sources; vrl carries the
* noise analysis's input (its ac 1 sets no figure: only the output noise is read)
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd_lv}
vss  VSS  0 0
vrh vrh0 0 {vrefh}
rrh vrh0 VREFH {rref}
vrl vrl0 0 dc {vrefl} ac 1
rrl vrl0 VREFL {rref}
vbias bias_en_l 0 {vdd_lv}
vbuf  buf_en_l  0 {vdd_lv}
vout_en out_en_l 0 {vdd_lv}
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
+ buf_en_l_q out_en_l_q pok_l isavo_analog
xload VOUT VSS varactor_load cload={cload}

* ---- Probe / Control
.control
set num_threads=1
* densities in V^2/Hz: a negative term stays negative (its square root would be nan)
set sqrnoise
foreach c 0 512 1023
  alterparam code=$c
  reset
  op
  set oplot = $curplot
  * the kit's own reading at 450 kHz: its curves name every MOS (a BSIM4 channel generator ".id"),
  * and it leaves the operating point in the devices
  noise v(VOUT) vrl lin 1 450k 450k 1
  set kplot = $curplot
  display > noise_kit_terms.txt
  * MOS at rest: the holistic partition off on its own model (reset restores the kit's models);
  * names in lots of 400 (a list variable holds about 1000 words)
  setplot new
  let n_rest = 0
  set n_lines = ( `grep -c '[.]id *:' noise_kit_terms.txt` )
  let first = 1
  dowhile first le $n_lines
    let last = first + 399
    set fa = "$&first"
    set la = "$&last"
    set mos = ( `grep '[.]id *:' noise_kit_terms.txt | head -n $la | tail -n +$fa | cut -d: -f1 | tr -d ' ' | rev | cut -d. -f2- | rev | cut -d. -f2-` )
    foreach d $mos
      let vds = @{$d}[vds]
      let vdsat = @{$d}[vdsat]
      if abs(vds) lt 0.01*abs(vdsat)
        altermod $d rnoia=0
        altermod $d rnoib=0
        let n_rest = n_rest + 1
      end
    end
    let first = first + 400
  end
  * the kit's total, signed (it may be negative)
  let kit_v2 = {$kplot}.onoise_spectrum
  let kit_nv = kit_v2/abs(kit_v2)*sqrt(abs(kit_v2))*1e9
  echo "at_rest_c$c = $&n_rest"
  echo "vn450k_kit_nv_c$c = $&kit_nv"
  * the corrected runs: the sweep (densities and integral) and 450 kHz alone, with each generator
  noise v(VOUT) vrl dec 20 1k 1meg
  set tplot = $curplot
  setplot previous
  set dplot = $curplot
  noise v(VOUT) vrl lin 1 450k 450k 1
  set pplot = $curplot
  .include meas/noise_code.meas
  * plot data (make plots): density in nV/rtHz against frequency, into the run folder
  setplot $dplot
  let vn_nv = sqrt(onoise_spectrum)*1e9
  set wr_singlescale
  wrdata noise_c{$c}.txt vn_nv
  destroy all
end
.endc
.include meas/noise.meas

.end
