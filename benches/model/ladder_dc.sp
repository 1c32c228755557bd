ISAVO model ladder_dc -- the ladder's units and switches from DC configurations, for the model
* Run by benches/model/model.py in its run folder: corner.spice there holds the corner's header
* and the cells (the extracted ladder). Switch gates from ideal sources at VDDA or 0 (the level
* shifters switch rail to rail), references from ideal sources (the model adds the bench's 10 ohm).
* Each configuration is one operating point; wrdata appends one row to ladder_dc.txt:
*   cfg  i(vrh)  i(vrl)  v(vlad)  v(st0..st14)  v(sb0..sb5)  v(n0..n5)  v(sx)
* cfg: 100 + k leg k alone on VREFH; 200 + k leg k alone on VREFL (all else on VREFH);
* 300 + j bit j alone on VREFH; 400 + j bit j alone on VREFL (all else on VREFH);
* 500 every leg and bit on VREFH (only the terminator on VREFL); 600 every leg on VREFL.

* ---- Include
.include corner.spice

* ---- Options
* tight tolerances: the R-2R units come from differences of branch currents (KCL), so node
* voltages are needed to far below a microvolt
.options reltol=1e-9 vntol=1e-13 abstol=1e-16

* ---- Parameters
.param vrefh=0.8 vrefl=0.1

* ---- Force
vss VSS 0 0
vgate vg 0 {vdd}
vrh VREFH 0 {vrefh}
vrl VREFL 0 {vrefl}
vt0 t0 0 0
vtb0 tb0 0 {vdd}
vt1 t1 0 0
vtb1 tb1 0 {vdd}
vt2 t2 0 0
vtb2 tb2 0 {vdd}
vt3 t3 0 0
vtb3 tb3 0 {vdd}
vt4 t4 0 0
vtb4 tb4 0 {vdd}
vt5 t5 0 0
vtb5 tb5 0 {vdd}
vt6 t6 0 0
vtb6 tb6 0 {vdd}
vt7 t7 0 0
vtb7 tb7 0 {vdd}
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
vb0 b0 0 0
vbb0 bb0 0 {vdd}
vb1 b1 0 0
vbb1 bb1 0 {vdd}
vb2 b2 0 0
vbb2 bb2 0 {vdd}
vb3 b3 0 0
vbb3 bb3 0 {vdd}
vb4 b4 0 0
vbb4 bb4 0 {vdd}
vb5 b5 0 0
vbb5 bb5 0 {vdd}

* ---- DUT
xlad VREFH VREFL VSS t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vlad isavo_ladder

* ---- Probe and control
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set appendwrite
op
let vg = v(vg)
* leg k alone on VREFH
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter vt$m dc = 0
    alter vtb$m dc = $&vg
  end
  foreach m 0 1 2 3 4 5
    alter vb$m dc = 0
    alter vbb$m dc = $&vg
  end
  alter vt$k dc = $&vg
  alter vtb$k dc = 0
  op
  let cfg = 100 + $k
  wrdata ladder_dc.txt cfg i(vrh) i(vrl) v(vlad) v(xlad.st0) v(xlad.st1) v(xlad.st2) v(xlad.st3) v(xlad.st4) v(xlad.st5) v(xlad.st6) v(xlad.st7) v(xlad.st8) v(xlad.st9) v(xlad.st10) v(xlad.st11) v(xlad.st12) v(xlad.st13) v(xlad.st14) v(xlad.sb0) v(xlad.sb1) v(xlad.sb2) v(xlad.sb3) v(xlad.sb4) v(xlad.sb5) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.sx)
end
* leg k alone on VREFL
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter vt$m dc = $&vg
    alter vtb$m dc = 0
  end
  foreach m 0 1 2 3 4 5
    alter vb$m dc = $&vg
    alter vbb$m dc = 0
  end
  alter vt$k dc = 0
  alter vtb$k dc = $&vg
  op
  let cfg = 200 + $k
  wrdata ladder_dc.txt cfg i(vrh) i(vrl) v(vlad) v(xlad.st0) v(xlad.st1) v(xlad.st2) v(xlad.st3) v(xlad.st4) v(xlad.st5) v(xlad.st6) v(xlad.st7) v(xlad.st8) v(xlad.st9) v(xlad.st10) v(xlad.st11) v(xlad.st12) v(xlad.st13) v(xlad.st14) v(xlad.sb0) v(xlad.sb1) v(xlad.sb2) v(xlad.sb3) v(xlad.sb4) v(xlad.sb5) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.sx)
end
* bit j alone on VREFH
foreach k 0 1 2 3 4 5
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter vt$m dc = 0
    alter vtb$m dc = $&vg
  end
  foreach m 0 1 2 3 4 5
    alter vb$m dc = 0
    alter vbb$m dc = $&vg
  end
  alter vb$k dc = $&vg
  alter vbb$k dc = 0
  op
  let cfg = 300 + $k
  wrdata ladder_dc.txt cfg i(vrh) i(vrl) v(vlad) v(xlad.st0) v(xlad.st1) v(xlad.st2) v(xlad.st3) v(xlad.st4) v(xlad.st5) v(xlad.st6) v(xlad.st7) v(xlad.st8) v(xlad.st9) v(xlad.st10) v(xlad.st11) v(xlad.st12) v(xlad.st13) v(xlad.st14) v(xlad.sb0) v(xlad.sb1) v(xlad.sb2) v(xlad.sb3) v(xlad.sb4) v(xlad.sb5) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.sx)
end
* bit j alone on VREFL
foreach k 0 1 2 3 4 5
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter vt$m dc = $&vg
    alter vtb$m dc = 0
  end
  foreach m 0 1 2 3 4 5
    alter vb$m dc = $&vg
    alter vbb$m dc = 0
  end
  alter vb$k dc = 0
  alter vbb$k dc = $&vg
  op
  let cfg = 400 + $k
  wrdata ladder_dc.txt cfg i(vrh) i(vrl) v(vlad) v(xlad.st0) v(xlad.st1) v(xlad.st2) v(xlad.st3) v(xlad.st4) v(xlad.st5) v(xlad.st6) v(xlad.st7) v(xlad.st8) v(xlad.st9) v(xlad.st10) v(xlad.st11) v(xlad.st12) v(xlad.st13) v(xlad.st14) v(xlad.sb0) v(xlad.sb1) v(xlad.sb2) v(xlad.sb3) v(xlad.sb4) v(xlad.sb5) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.sx)
end
* everything on VREFH, then everything on VREFL
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter vt$m dc = $&vg
    alter vtb$m dc = 0
  end
  foreach m 0 1 2 3 4 5
    alter vb$m dc = $&vg
    alter vbb$m dc = 0
  end
  op
  let cfg = 500
  wrdata ladder_dc.txt cfg i(vrh) i(vrl) v(vlad) v(xlad.st0) v(xlad.st1) v(xlad.st2) v(xlad.st3) v(xlad.st4) v(xlad.st5) v(xlad.st6) v(xlad.st7) v(xlad.st8) v(xlad.st9) v(xlad.st10) v(xlad.st11) v(xlad.st12) v(xlad.st13) v(xlad.st14) v(xlad.sb0) v(xlad.sb1) v(xlad.sb2) v(xlad.sb3) v(xlad.sb4) v(xlad.sb5) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.sx)
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter vt$m dc = 0
    alter vtb$m dc = $&vg
  end
  foreach m 0 1 2 3 4 5
    alter vb$m dc = 0
    alter vbb$m dc = $&vg
  end
  op
  let cfg = 600
  wrdata ladder_dc.txt cfg i(vrh) i(vrl) v(vlad) v(xlad.st0) v(xlad.st1) v(xlad.st2) v(xlad.st3) v(xlad.st4) v(xlad.st5) v(xlad.st6) v(xlad.st7) v(xlad.st8) v(xlad.st9) v(xlad.st10) v(xlad.st11) v(xlad.st12) v(xlad.st13) v(xlad.st14) v(xlad.sb0) v(xlad.sb1) v(xlad.sb2) v(xlad.sb3) v(xlad.sb4) v(xlad.sb5) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.sx)
.endc

.end
