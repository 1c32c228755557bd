# isavo_ls -- the 1.8 V to 3.3 V level shifter, drawn with the kit's device generators.
# Run by `make layout` in build/layout (magic -dnull -noconsole, the kit's magicrc); writes
# isavo_ls.mag with its device cells and isavo_ls.gds. Lengths in um. The schematic
# (xschem/isavo_ls.sch) gives the nets and sizes; MF (W 12) is drawn as two units of W 6.
#
# Plan: a tile for a row of 24 (the macro's shifter row, 24 x 8.2 um under the ladder's 201 um).
# Power on horizontal metal1 rails across the whole width, VDDL at the bottom, VSS, VDDA at the
# top; rst and ok on metal3 tracks across the whole width; both wells span the width, so copies
# placed side by side join their rails, tracks and wells. Everything else keeps 0.35 um of its
# HVI from the sides (HVI spacing 0.7). in enters at the bottom edge, out and outb leave at the
# top edge (metal2). Bottom to top:
#   VDDL rail, MPI in the VDDL well, MNI, VSS rail (the ok track above it);
#   MN1 | MF | MF | MN2 as one four-finger device (W 6 each), strips out ft VSS ft outb: the
#     input pair mirrored about the cell's axis with the footer between them;
#   MR, MKO | MKB: the latch's NMOS, MKO and MKB mirrored about the axis;
#   MP1 | MP2: the latch's PMOS, mirrored about the axis; VDDA rail.
# The latch devices are turned 90 degrees (gates across the cell), so that the out half stands
# left of the axis and the outb half right of it, each pair's gates facing the axis, where they
# cross over to the other half. Neighbouring rings overlap (all but 0.06 um, hvntm.2); contacts
# only on a ring side that no other ring overlaps.

# ---- Helpers
proc f {v} {format %.3f [expr {round($v * 200) / 200.0}]}
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]
proc um {v} {expr {$v / 200.0}}
proc bb {} {lmap v [select bbox] {um $v}}

# ---- Devices: one generated cell each, geometry read back (ring bbox, diffusion, gate contact)
# gen NAME DEVICE W L NF SIDES: SIDES sets the ring's contacts and metal1 (glc grc gtc gbc viag*)
# and the gate contact side (topc, botc), in the device's own frame.
proc gen {name dev w l nf args} {
  set c [magic::gencell_makecell sky130::sky130_fd_pr__$dev w $w l $l nf $nf {*}$args]
  load $c
  box values -100000 -100000 100000 100000
  set g [dict create cell $c l $l nf $nf bbox [lmap v [property FIXED_BBOX] {um $v}]]
  set t [expr {[string match p* $dev] ? "p" : "n"}]
  set d [expr {[string match *g5v0d10v5 $dev] ? "mv${t}diff" : "${t}diff"}]
  foreach {k layer} [list diff $d pc pc] {
    select clear
    select area $layer
    dict set g $k [bb]
  }
  select clear
  set ::dev($name) $g
}
# Orientations: 0 as drawn; r (90, clockwise: x y -> y -x) and rh (90h: x y -> -y -x).
proc xf {o x y} {
  switch $o {0 {list $x $y} r {list $y [expr {-$x}]} rh {list [expr {-$y}] [expr {-$x}]}}
}
proc place {name o cx cy} {
  set g $::dev($name)
  set mo [dict get {0 {} r 90 rh 90h} $o]
  getcell [dict get $g cell] {*}$mo child 0 0 parent [f $cx]um [f $cy]um
  identify $name
  dict set ::dev($name) at [list $o $cx $cy]
}
# a point of a placed device, given in its own frame
proc at {name x y} {
  lassign [dict get $::dev($name) at] o cx cy
  lassign [xf $o $x $y] u v
  list [expr {$cx + $u}] [expr {$cy + $v}]
}
# a rectangle in a device's own frame
proc lrect {name layer x1 y1 x2 y2} {
  lassign [at $name $x1 $y1] a b
  lassign [at $name $x2 $y2] c d
  rect $layer [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}
# strip k (source/drain contact column, 0 at the left in the device's frame): its x, and its
# diffusion's y span
proc sx {name k} {
  set g $::dev($name)
  expr {[lindex [dict get $g diff] 0] + 0.145 + $k * ([dict get $g l] + 0.29)}
}
proc sy {name} {lassign [dict get $::dev($name) diff] - y0 - y1; list $y0 $y1}
# the centre of strip k's diffusion and of gate k's contact, absolute
proc strip {name k} {lassign [sy $name] y0 y1; at $name [sx $name $k] [expr {($y0 + $y1) / 2}]}
proc gx {name k} {expr {[sx $name $k] + 0.145 + [dict get $::dev($name) l] / 2.0}}
proc gy {name} {lassign [dict get $::dev($name) pc] - y0 - y1; expr {($y0 + $y1) / 2}}
# gate k's via, 0.25 um outward of its contact (clear of the strips), with metal1 out to it
proc gate_via {name k {up 1}} {
  set x [gx $name $k]
  set y [gy $name]
  set yo [expr {$y + ([lindex [dict get $::dev($name) pc] 1] < 0 ? -0.25 : 0.25)}]
  lrect $name m1 [- $x 0.16] [expr {min($y, $yo) - 0.16}] [+ $x 0.16] [expr {max($y, $yo) + 0.16}]
  lassign [at $name $x $yo] X Y
  via_at 1 $X $Y
  if {$up > 1} {via_at 2 $X $Y}
  list $X $Y
}
# metal1 over strip k, carried (across the strip for a turned device, along it for an upright
# one) to the line y = $to
proc strip_to {name k to} {
  lassign [sy $name] y0 y1
  set x [sx $name $k]
  lassign [at $name [- $x 0.115] $y0] a b
  lassign [at $name [+ $x 0.115] $y1] c d
  rect m1 [expr {min($a, $c)}] [expr {min($b, $d, $to)}] [expr {max($a, $c)}] [expr {max($b, $d, $to)}]
}

load isavo_ls -silent
# MPI, MNI: 1.8 V inverter; MPI's gate contact on top, MNI's below, facing each other; MPI's ring
# metal on its bottom side (the VDDL rail), MNI's on its top side (the VSS rail).
gen MPI pfet_01v8 0.84 0.15 1 topc 1 botc 0 viagb 100
gen MNI nfet_01v8 0.42 0.15 1 topc 0 botc 1 viagt 100
# The input pair and footer: strips out ft VSS ft outb, gates inb ok ok in; contacts below,
# ring contacted all round, metal1 on its top side (VSS for the latch's sources above it).
gen MNF nfet_g5v0d10v5 6 0.5 4 topc 0 botc 1 viagt 100
# Latch NMOS (turned; frame sides: left -> top, right -> bottom, for r bottom -> left, for rh
# bottom -> right). MR left of MKO, all three standing on the pair's ring.
gen MR  nfet_g5v0d10v5 0.42 0.5 1 topc 0 botc 1 glc 1 grc 1 gtc 0 gbc 1 viagr 100
gen MKO nfet_g5v0d10v5 1 0.5 1 topc 0 botc 1 glc 1 grc 0 gtc 0 gbc 0
gen MKB nfet_g5v0d10v5 0.42 4 1 topc 0 botc 1 glc 1 grc 0 gtc 1 gbc 0
# Latch PMOS (turned), metal1 on their top sides (the VDDA rail)
gen MP1 pfet_g5v0d10v5 0.42 4 1 topc 0 botc 1 glc 1 grc 1 gtc 1 gbc 0 viagl 100
gen MP2 pfet_g5v0d10v5 0.42 1 1 topc 0 botc 1 glc 1 grc 1 gtc 1 gbc 0 viagl 100
load isavo_ls
box values 0 0 0 0

# ---- Placement (ring bboxes; turned devices swap their extents)
proc hw {name} {lassign [dict get $::dev($name) bbox] x0 y0 x1 y1; expr {$x1}}
proc hh {name} {lassign [dict get $::dev($name) bbox] x0 y0 x1 y1; expr {$y1}}
set gap 0.06
# LV part: VDDL rail 0-0.6 with MPI's ring side on it (its n-tap 0.215 inside the well's edge at
# 0, diff/tap.10 0.18); MNI's p-well marker (1.105 about its centre) from the well's edge (its
# p-tap then 0.18 over the well, diff/tap.11 0.13), the VSS rail on its top side.
set y_mpi [expr {0.3 + [hh MPI]}]
set y_well_lv [expr {$y_mpi + 1.34}]
set y_mni [expr {$y_well_lv + 1.105}]
set y_vss [expr {$y_mni + [hh MNI]}]
# the pair's ring 1.0 over the VSS rail (LV to MV tap 0.27, with room for the ok track)
set y_mnf [expr {$y_vss + 1.0 + [hh MNF]}]
set y_nb [expr {$y_mnf + [hh MNF] + $gap}]
# latch NMOS: MKO and MKB at +-d_n, rings 0.06 apart; MR left of MKO
set d_n [expr {([hh MKO] + [hh MKB] + $gap) / 2}]
set x_mr [expr {-$d_n - [hh MKO] - $gap - [hh MR]}]
set y_nt [expr {$y_nb + 2 * [hw MKB]}]
# PMOS 1.1 over the NMOS: n-tap to p-tap 0.76 (diff/tap.20) with both rings' half widths
set y_pb [expr {$y_nt + 1.1}]
set d_p [expr {([hh MP1] + [hh MP2] + $gap) / 2}]
set y_pt [expr {$y_pb + 2 * [hw MP1]}]

place MPI 0 0 $y_mpi
place MNI 0 0 $y_mni
place MNF 0 0 $y_mnf
place MR  r  $x_mr [expr {$y_nb + [hw MR]}]
place MKO rh [expr {-$d_n}] [expr {$y_nb + [hw MKO]}]
place MKB r  $d_n [expr {$y_nb + [hw MKB]}]
place MP1 rh [expr {-$d_p}] [expr {$y_pb + [hw MP1]}]
place MP2 r  $d_p [expr {$y_pb + [hw MP2]}]

# Cell edges: 0.35 um beyond the HVI (0.185 beyond the outermost MV tap) of MR and the pair
set x_left [expr {$x_mr - [hh MR] - 0.145 - 0.185 - 0.35}]
set x_right [expr {[hw MNF] + 0.145 + 0.185 + 0.35}]
set y_top [expr {$y_pt + 0.145 + 0.33 + 0.075}]

# ---- Wells: each spans the width, so neighbours' wells join
rect nwell $x_left 0 $x_right $y_well_lv
rect nwell $x_left [expr {$y_pb - 0.475}] $x_right $y_top

# ---- Rails (metal1 across the width) and tracks (metal3 across the width)
rect m1 $x_left 0 $x_right 0.6
rect m1 $x_left [- $y_vss 0.3] $x_right [+ $y_vss 0.3]
rect m1 $x_left [- $y_pt 0.3] $x_right [+ $y_pt 0.3]
set y_ok $y_vss
rect m3 $x_left [- $y_ok 0.15] $x_right [+ $y_ok 0.15]

# ---- The 1.8 V inverter: sources (strip 1) to their rings' metal, drains (strip 0) joined in
# metal2 as inb, gates joined in metal1 as in
strip_to MPI 1 [- $y_mpi [hh MPI]]
strip_to MNI 1 [+ $y_mni [hh MNI]]
lassign [strip MPI 0] x_inb y1
lassign [strip MNI 0] - y2
via_at 1 $x_inb $y1
via_at 1 $x_inb $y2
set y_ping [expr {$y_mpi + [gy MPI]}]
set y_ning [expr {$y_mni + [gy MNI]}]
rect m1 -0.145 $y_ping 0.145 $y_ning
# in: from the bottom edge (metal2) under gate 3 of the pair, a metal1 jog to the inverter's gates
set x_in [gx MNF 3]
set y_jog [f [expr {($y_well_lv + $y_mni - [hh MNI]) / 2}]]
rect m1 -0.145 [- $y_jog 0.115] [+ $x_in 0.16] [+ $y_jog 0.115]
via_at 1 $x_in $y_jog

# ---- The input pair and footer
set xs [lmap k {0 1 2 3 4} {sx MNF $k}]
# gates: inb (0), ok (1, 2, joined), in (3), each down through a via
lassign [gate_via MNF 0] xg0 yg
gate_via MNF 3
set yp [expr {$y_mnf + [gy MNF]}]
rect m1 [- [gx MNF 1] 0.23] [- $yp 0.115] [+ [gx MNF 2] 0.23] [+ $yp 0.115]
set x_okv [+ [gx MNF 2] 0.105]
rect m1 [- $x_okv 0.16] [- $yg 0.16] [+ $x_okv 0.16] $yp
via_at 1 $x_okv $yg
# in (metal2) from the bottom edge to gate 3
rect m2 [- $x_in 0.15] 0 [+ $x_in 0.15] $yg
# inb (metal2) from the inverter's drains over to gate 0
rect m2 [- $x_inb 0.15] $y1 [+ $x_inb 0.15] $y2
rect m2 [- $xg0 0.15] [- $y2 0.15] [+ $x_inb 0.15] [+ $y2 0.15]
rect m2 [- $xg0 0.15] [- $y2 0.15] [+ $xg0 0.15] $yg
# ok (metal2) down to its track
rect m2 [- $x_okv 0.15] $y_ok [+ $x_okv 0.15] $yg
via_at 2 $x_okv $y_ok
# footer source (strip 2, VSS): down through a via to the VSS rail, up to the ring's metal
lassign [sy MNF] d0 d1
set y_s2 [expr {$y_mnf + $d0 + 0.16}]
via_at 1 0 $y_s2
rect m2 -0.15 $y_vss 0.15 $y_s2
via_at 1 0 $y_vss
rect m1 -0.115 [expr {$y_mnf + $d1 - 0.1}] 0.115 [expr {$y_mnf + [hh MNF]}]
# ft: strips 1 and 3 joined in metal2 near the top
set y_ft [expr {$y_mnf + $d1 - 0.75}]
via_at 1 [lindex $xs 1] $y_ft
via_at 1 [lindex $xs 3] $y_ft
rect m2 [lindex $xs 1] [- $y_ft 0.15] [lindex $xs 3] [+ $y_ft 0.15]
# out (strip 0) and outb (strip 4): vias near the top, metal2 jogs to the buses
set y_oo [expr {$y_mnf + $d1 - 0.25}]

# ---- Buses (metal2): out left of the axis, outb right of it, from the pair to the top edge
# (a turned device's strips share one x: the buses run straight over the PMOS drains)
lassign [strip MP1 1] x_out -
lassign [strip MP2 1] x_outb -
foreach k {0 4} xb [list $x_out $x_outb] {
  set x [lindex $xs $k]
  via_at 1 $x $y_oo
  rect m2 [expr {min($x, $xb) - 0.16}] [- $y_oo 0.16] [expr {max($x, $xb) + 0.16}] [+ $y_oo 0.16]
  rect m2 [- $xb 0.15] [- $y_oo 0.16] [+ $xb 0.15] $y_top
}
# the latch's drains on the buses (turned, strip 0 is on top: the NMOS drains' strip, and strip 1
# the PMOS drains')
foreach name {MKO MKB MP1 MP2} xb [list $x_out $x_outb $x_out $x_outb] {
  set k [expr {[string match MP* $name] ? 1 : 0}]
  lassign [strip $name $k] x y
  via_at 1 $x $y
  rect m2 [expr {min($x, $xb) - 0.16}] [- $y 0.16] [expr {max($x, $xb) + 0.16}] [+ $y 0.16]
}
# MR's drain joined to MKO's in metal1 across their rings
lassign [strip MR 0] xr yr
lassign [strip MKO 0] xk -
rect m1 $xr [- $yr 0.115] $xk [+ $yr 0.115]
# sources: MR, MKO, MKB down to a VSS bar in metal1 on the pair's ring (its top side's metal)
foreach name {MR MKO MKB} {strip_to $name 1 $y_nb}
rect m1 [expr {$x_mr - [hh MR]}] [- $y_nb 0.175] [hw MNF] [+ $y_nb 0.115]
# PMOS sources up to the VDDA rail
strip_to MP1 0 $y_pt
strip_to MP2 0 $y_pt

# ---- Cross-coupling: each side's gates joined in metal1 beside the axis, then over to the
# other side's bus in metal2 in the gap between the NMOS and the PMOS
set y_a [expr {$y_nt + 0.3}]
set y_b [expr {$y_nt + 0.8}]
# outb on the gates of MKO and MP1 (left): a line over both gate contacts (x -0.69 to -0.46 and
# -0.84 to -0.61), 0.15 clear of MKO's drain strip (to -0.85)
lassign [at MKO [gx MKO 0] [gy MKO]] - y_gko
set x_gl -0.585
rect m1 [- $x_gl 0.115] [- $y_gko 0.23] [+ $x_gl 0.115] [+ $y_pb 1.5]
via_at 1 $x_gl $y_a
rect m2 [- $x_gl 0.16] [- $y_a 0.15] [+ $x_outb 0.15] [+ $y_a 0.15]
# out on the gates of MKB and MP2 (right): over both gate contacts (0.75 to 0.98, 0.61 to 0.84),
# 0.145 clear of MP2's drain strip (from 1.045)
set x_gr 0.785
lassign [at MP2 [gx MP2 0] [gy MP2]] - y_gp2
rect m1 [- $x_gr 0.115] [- $y_nt 1.5] [+ $x_gr 0.115] $y_gp2
via_at 1 $x_gr $y_b
rect m2 [- $x_out 0.15] [- $y_b 0.15] [+ $x_gr 0.16] [+ $y_b 0.15]

# ---- rst: MR's gate up to its track (metal3)
lassign [gate_via MR 0 2] x_rst y_rst
rect m3 $x_left [- $y_rst 0.15] $x_right [+ $y_rst 0.15]

# ---- Ports in the schematic's order: rails and tracks labelled at the left edge, in at the
# bottom edge, out and outb at the top edge
proc pin {n name layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c $layer
  port make $n
}
pin 1 VDDA m1 $x_left [- $y_pt 0.3] [+ $x_left 0.5] [+ $y_pt 0.3]
pin 2 VDDL m1 $x_left 0 [+ $x_left 0.5] 0.6
pin 3 VSS m1 $x_left [- $y_vss 0.3] [+ $x_left 0.5] [+ $y_vss 0.3]
pin 4 in m2 [- $x_in 0.15] 0 [+ $x_in 0.15] 0.5
pin 5 out m2 [- $x_out 0.15] [- $y_top 0.5] [+ $x_out 0.15] $y_top
pin 6 outb m2 [- $x_outb 0.15] [- $y_top 0.5] [+ $x_outb 0.15] $y_top
pin 7 rst m3 $x_left [- $y_rst 0.15] [+ $x_left 0.5] [+ $y_rst 0.15]
pin 8 ok m3 $x_left [- $y_ok 0.15] [+ $x_left 0.5] [+ $y_ok 0.15]

select top cell
writeall force
gds write isavo_ls.gds
puts "isavo_ls: [format %.3f [- $x_right $x_left]] x [format %.3f $y_top] um"
quit -noprompt
