# isavo_ladder -- the ladder and its 44 switches, drawn with the kit's device generators.
# Run by `make layout` in build/layout (magic -dnull -noconsole, the kit's magicrc); writes
# isavo_ladder.mag with its device cells, isavo_ladder.gds and ladder-placement.md.
# Lengths in um. The schematic (xschem/isavo_ladder.sch) gives the nets and sizes.

# ---- Placement tables
# One row of 52 unit slots, left to right. Each unit is two series segments (U-shape, both
# ends on top), so every unit has the same size, orientation and current direction (in: left
# segment, down; out: right segment, up). D: dummy unit, both ends on VSS, at each array edge.
# MSB legs in common centroid: leg i's A and B sit in slots s and 51 - s. Leg order: taken in
# thermometer order (t0 first), the running sum of a bowl-shaped gradient's leg errors peaks at
# 16% of what legs in slot order give (scratch calculation over the 15 slot pairs). The R-2R
# units sit beside them, each A/B pair mirrored the same way.
set row {
  D   RXA  RB0A RB1A RS0  RB2A RB3A RS2  RB4A RB5A RO
  RT8A RT13A RT4A RT2A RT10A RT1A RT7A RT11A RT3A RT14A RT0A RT6A RT5A RT12A RT9A
  RT9B RT12B RT5B RT6B RT0B RT14B RT3B RT11B RT7B RT1B RT10B RT2B RT4B RT13B RT8B
  RS4 RB5B RB4B RS3 RB3B RB2B RS1 RB1B RB0B RXB D
}
# One row of 44 identical switches, ordered like the A units that they feed; MBH0/MXA share
# gate b0 and MXB/MBL0 gate bb0, so each pair sits side by side.
set switches {
  MBH0 MXA MXB MBL0 MBH1 MBL1 MBH2 MBL2 MBH3 MBL3 MBH4 MBL4 MBH5 MBL5
  MH8 ML8 MH13 ML13 MH4 ML4 MH2 ML2 MH10 ML10 MH1 ML1 MH7 ML7 MH11 ML11
  MH3 ML3 MH14 ML14 MH0 ML0 MH6 ML6 MH5 ML5 MH12 ML12 MH9 ML9
}
# Channel tracks (metal2), bottom to top. With the buses, risers and stubs, their resistance adds
# 7.6 uV to the INL at VOUT (0.1719 -> 0.1795 mV; make ladder-wires at tt on 4c51d9b, design notes).
set tracks {vlad mt14 mt13 mt12 mt11 mt10 mt9 mt8 mt7 mt6 mt5 mt4 mt3 mt2 mt1 mt0
  mb5 mb4 mb3 mb2 mb1 mb0 mx n0 n1 n2 n3 n4 n5
  st14 st13 st12 st11 st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 st0
  sb5 sb4 sb3 sb2 sb1 sb0 sx}
# Ports in the schematic's order.
set ports {VREFH VREFL VSS t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
  tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
  b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vlad}

# ---- Nets of a unit (in, out) and of a switch (drain, gate, source), as in the schematic
proc unit_nets {u} {
  if {$u eq "D"} {return {VSS VSS}}
  if {[regexp {^RT(\d+)A$} $u - i]} {return [list st$i mt$i]}
  if {[regexp {^RT(\d+)B$} $u - i]} {return [list mt$i vlad]}
  if {[regexp {^RB(\d)A$} $u - j]}  {return [list sb$j mb$j]}
  if {[regexp {^RB(\d)B$} $u - j]}  {return [list mb$j n$j]}
  if {[regexp {^RS(\d)$} $u - j]}   {return [list n$j n[expr {$j + 1}]]}
  return [dict get {RO {n5 vlad} RXA {sx mx} RXB {mx n0}} $u]
}
proc switch_nets {m} {
  if {[regexp {^MH(\d+)$} $m - i]}  {return [list st$i t$i VREFH]}
  if {[regexp {^ML(\d+)$} $m - i]}  {return [list st$i tb$i VREFL]}
  if {[regexp {^MBH(\d)$} $m - j]}  {return [list sb$j b$j VREFH]}
  if {[regexp {^MBL(\d)$} $m - j]}  {return [list sb$j bb$j VREFL]}
  return [dict get {MXA {sx b0 VREFL} MXB {sx bb0 VREFL}} $m]
}
# Common-centroid check: every A/B pair mirrored about the row's centre.
foreach u $row {
  if {[regexp {^(R.*)A$} $u - b] && [lsearch $row ${b}A] + [lsearch $row ${b}B] != [llength $row] - 1} {
    puts stderr "isavo_ladder.tcl: $b A/B not mirrored"; exit 1
  }
}

# ---- Geometry
set seg_l 207.5          ;# two segments in series make the schematic's L 415
set pitch 1.89           ;# segment pitch of the generator's own array (poly 1.41 + 0.48)
set nseg [expr {2 * [llength $row]}]
set head_top [expr {$seg_l / 2 + 2.05}]     ;# top of a segment's metal1 end pad
set sw_pitch 4.56        ;# guard rings overlap; HV N tip implants 0.74 apart (hvntm.2)
set ys 157.5             ;# switch row centre
set y_vlad {107.5 110.5} ;# vlad 3 um wide: the branch currents meet on it
set y_track0 111.2       ;# first narrow track centre; pitch 0.8, width 0.4
set y_vrefh {165.5 168.5} ;# reference buses in metal4, 3 um wide, a pin at each end
set y_vrefl {169.5 172.5}
set y_top 174.0          ;# gate ports
set x_edge 100.5

proc f {v} {format %.3f $v}
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]
proc seg_x {k} {expr {($k - $::nseg / 2.0 + 0.5) * $::pitch}}
proc sw_x {k} {expr {($k - [llength $::switches] / 2.0 + 0.5) * $::sw_pitch}}
proc track_y {net} {
  set r [lsearch $::tracks $net]
  if {$r < 0} {puts stderr "isavo_ladder.tcl: no track for $net"; exit 1}
  if {$r == 0} {return [expr {([lindex $::y_vlad 0] + [lindex $::y_vlad 1]) / 2}]}
  return [expr {$::y_track0 + 0.8 * ($r - 1)}]
}
# x of every connection on each track, filled by the procs below
set on_track [dict create]
proc on_track {net x} {dict lappend ::on_track $net $x}

# ---- Devices: the kit's generators
load isavo_ladder -silent
# All 104 segments in one generated array (separate devices, the generator's own spacing), with
# a guard ring tied to VSS; the ring is local interconnect only, so metal1 stubs cross it.
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
  w 1.41 l $seg_l nx $nseg guard 1 full_metal 0]
# W 10 x 4 fingers / L 0.5: the schematic's W 40 nf 4. Neighbouring guard rings overlap, so their
# sides carry no contacts (glc, grc 0); metal1 on the ring's bottom side (viagb) is VSS.
set mcell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
  w 10 l 0.5 nf 4 glc 0 grc 0 viagb 100]
load isavo_ladder
box values 0 0 0 0
getcell $rcell child 0 0 parent 0um 0um
identify RARRAY
for {set k 0} {$k < [llength $switches]} {incr k} {
  getcell $mcell child 0 0 parent [f [sw_x $k]]um [f $ys]um
  identify [lindex $switches $k]
}

# ---- A unit: bottom jumper, metal1 stubs from the top ends up to their tracks
proc draw_unit {slot name} {
  set xi [seg_x [expr {2 * $slot}]]
  set xo [seg_x [expr {2 * $slot + 1}]]
  set yb [expr {-$::head_top}]
  rect m1 [- $xi 0.655] $yb [+ $xo 0.655] [+ $yb 2.105]
  foreach x [list $xi $xo] net [unit_nets $name] {
    if {$net eq "VSS"} {
      rect m1 [- $x 0.15] [- $::head_top 0.3] [+ $x 0.15] [- $::ys 6.1]
    } else {
      set yt [track_y $net]
      rect m1 [- $x 0.15] [- $::head_top 0.3] [+ $x 0.15] $yt
      via_at 1 $x $yt
      on_track $net $x
    }
  }
}
# ---- A switch: sources (3 strips) and drains (2 strips) joined in metal2, gates in metal1;
# drain down to its track and source up to its reference bus in metal3, gate up to its port.
proc draw_switch {slot name} {
  lassign [switch_nets $name] d g s
  set x [sw_x $slot]
  set yd [- $::ys 3.0]
  set ysrc [+ $::ys 3.0]
  foreach dx {-0.79 0.79} {via_at 1 [+ $x $dx] $yd}
  foreach dx {-1.58 0 1.58} {via_at 1 [+ $x $dx] $ysrc}
  rect m2 [- $x 0.95] [- $yd 0.2] [+ $x 0.95] [+ $yd 0.2]
  rect m2 [- $x 1.74] [- $ysrc 0.2] [+ $x 1.74] [+ $ysrc 0.2]
  set xv [+ $x 0.4]
  via_at 2 $xv $yd
  set yt [track_y $d]
  rect m3 [- $xv 0.2] [- $yt 0.2] [+ $xv 0.2] [+ $yd 0.2]
  via_at 2 $xv $yt
  on_track $d $xv
  via_at 2 $xv $ysrc
  set yb [expr {$s eq "VREFH" ? $::y_vrefh : $::y_vrefl}]
  set yc [expr {([lindex $yb 0] + [lindex $yb 1]) / 2}]
  rect m3 [- $xv 0.2] [- $ysrc 0.2] [+ $xv 0.2] [+ $yc 0.2]
  via_at 3 $xv $yc
  rect m1 [- $x 1.415] [+ $::ys 5.16] [+ $x 1.415] [+ $::ys 5.39]
  set xg [- $x 1.2]
  if {$name in {MXA MBL0}} {
    # second device on b0 / bb0: joined to its neighbour's gate line
    set xn [- [sw_x [expr {$slot - 1}]] 1.2]
    rect m1 [- $xg 0.15] [+ $::ys 5.16] [+ $xg 0.15] [+ $::ys 8.0]
    rect m1 $xn [+ $::ys 7.7] $xg [+ $::ys 8.0]
  } else {
    rect m1 [- $xg 0.15] [+ $::ys 5.16] [+ $xg 0.15] $::y_top
    lappend ::gate_port($g) $xg
  }
}

for {set s 0} {$s < [llength $row]} {incr s} {draw_unit $s [lindex $row $s]}
for {set k 0} {$k < [llength $switches]} {incr k} {draw_switch $k [lindex $switches $k]}

# ---- Tracks, buses, VSS
dict for {net xs} $on_track {
  set xs [lsort -real $xs]
  set y [track_y $net]
  if {$net eq "vlad"} {lassign $y_vlad y0 y1} else {set y0 [- $y 0.2]; set y1 [+ $y 0.2]}
  rect m2 [- [lindex $xs 0] 0.2] $y0 [+ [lindex $xs end] 0.2] $y1
}
rect m4 -$x_edge [lindex $y_vrefh 0] $x_edge [lindex $y_vrefh 1]
rect m4 -$x_edge [lindex $y_vrefl 0] $x_edge [lindex $y_vrefl 1]
# VSS: one metal1 strip under the switches' guard rings, tied to the array's guard ring
set yv0 [- $ys 6.35]
set yv1 [- $ys 5.85]
rect m1 -$x_edge $yv0 $x_edge $yv1
set xr [expr {[seg_x 0] - 0.705 - 0.48}]   ;# inner edge of the array's ring, left side
foreach sx {-1 1} {
  set x0 [expr {$sx * ($xr - 0.085)}]
  rect mcon [- $x0 0.085] -100 [+ $x0 0.085] 100
  rect m1 [- $x0 0.115] -100.2 [+ $x0 0.115] $yv1
}

# ---- Port labels on metal, in the schematic's order
proc pin {n name layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c $layer
  port make $n
}
set n 1
foreach p $ports {
  switch -glob $p {
    VREFH - VREFL {
      # a pin at each end of the bus, both fed by the level above: fed from the left end alone,
      # the bus's 3.1 ohm cost 23 uV of INL at VOUT, both ends 6 uV (make ladder-wires at tt on
      # 7e1af0a and 4c51d9b, design notes)
      set yb [expr {$p eq "VREFH" ? $y_vrefh : $y_vrefl}]
      pin $n $p m4 -$x_edge [lindex $yb 0] [+ -$x_edge 2] [lindex $yb 1]
      pin $n $p m4 [- $x_edge 2] [lindex $yb 0] $x_edge [lindex $yb 1]
    }
    VSS   {pin $n $p m1 -$x_edge $yv0 [+ -$x_edge 2] $yv1}
    vlad  {
      set x0 [lindex [lsort -real [dict get $on_track vlad]] 0]
      pin $n $p m2 [- $x0 0.2] [lindex $y_vlad 0] [+ $x0 1] [lindex $y_vlad 1]
    }
    default {
      set xg [lindex $gate_port($p) 0]
      pin $n $p m1 [- $xg 0.15] [- $y_top 0.5] [+ $xg 0.15] $y_top
    }
  }
  incr n
}

select top cell
writeall force
gds write isavo_ladder.gds

# ---- Placement map
set fd [open ladder-placement.md w]
puts $fd "# isavo_ladder placement\n"
puts $fd "Generated by layout/isavo_ladder.tcl (make layout-doc); do not edit.\n"
puts $fd "Resistor row, left to right: slot, unit, its in and out nets, centre x of its two segments (um)."
puts $fd "Each unit is two series segments of W 1.41 / L $seg_l um; D is a dummy unit tied to VSS.\n"
puts $fd "| slot | unit | in | out | x (um) |\n|---|---|---|---|---|"
for {set s 0} {$s < [llength $row]} {incr s} {
  set u [lindex $row $s]
  lassign [unit_nets $u] a b
  puts $fd "| $s | $u | $a | $b | [format %.2f [expr {([seg_x [expr {2*$s}]] + [seg_x [expr {2*$s+1}]]) / 2}]] |"
}
puts $fd "\nSwitch row (nfet_g5v0d10v5 W 10 x 4 fingers / L 0.5), left to right: slot, device, drain, gate, source, centre x (um).\n"
puts $fd "| slot | switch | drain | gate | source | x (um) |\n|---|---|---|---|---|---|"
for {set k 0} {$k < [llength $switches]} {incr k} {
  set m [lindex $switches $k]
  lassign [switch_nets $m] d g s
  puts $fd "| $k | $m | $d | $g | $s | [format %.2f [sw_x $k]] |"
}
puts $fd "\nMetal2 channel tracks, bottom to top: [join $tracks {, }]."
puts $fd "\nHeights (um): resistor row centred at 0 ([expr {2 * $head_top}] tall), channel tracks from\
  [lindex $y_vlad 0] to [format %.1f [expr {[track_y [lindex $tracks end]] + 0.2}]], switch row centred at $ys,\
  VREFH and VREFL buses (metal4) at [lindex $y_vrefh 0] and [lindex $y_vrefl 0], gate ports at $y_top."
close $fd
quit -noprompt
