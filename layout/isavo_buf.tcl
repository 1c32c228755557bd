# isavo_buf -- the class-AB x2 buffer, drawn with the kit's device generators.
# Run by `make layout` in build/layout (magic -dnull -noconsole, the kit's magicrc); writes
# isavo_buf.mag with its device cells, isavo_buf.gds and buf-terminals.txt (rows, tracks and
# terminals, for reading the drawing). Lengths in um. The schematic
# (xschem/isavo_buf.sch) gives the nets and sizes; a device may be drawn as parallel units
# (same L, same total W) or a resistor as series segments (same total L).
#
# Plan: rows of devices, bottom to top, each device in its own guard ring (rings of
# neighbours overlap; substrate ties around NMOS, n-well ties around PMOS). Between rows a
# channel of metal2 tracks, one a net: drains and sources rise to the channel above their
# row in metal3, gates and ring ties drop to the channel below. Each net's tracks are joined
# by a metal3 trunk in the field left of the rows; the ports end their trunks on the top edge.

# ---- Devices (mos NAME TYPE W L NF D G S [BODY]; res NAME L SEGS IN OUT; cap NAME TOP BOT)
# D: a dummy unit, every terminal on the rail, at each array's edge.
proc pmos {n w l d g s {b VDDA}} {list mos $n p $w $l 1 $d $g $s $b}
proc nmos {n w l d g s {b VSS}} {list mos $n n $w $l 1 $d $g $s $b}
proc pd {w l} {pmos D $w $l VDDA VDDA VDDA}
proc nd {w l} {nmos D $w $l VSS VSS VSS}
set gap {gap 4.0}       ;# separate wells, HV n-well spacing with room
set rgap {gap 2.0}

# Row 0: the four divider units in one array, A B B A (Rf1 Rg1 Rg2 Rf2) as the schematic's
# note says, a dummy unit on VSS at each end; each unit four series segments of L 25.875
# (both ends on top). Rt as six segments of 43.25 (259.5), the nulling resistors as two
# segments of 21.625 each, side by side. Mdn (W 500 L 1) as 10 fingers of 50.
set row0 [list \
  {resarr RDIV 25.875 4 {{D VSS VSS} {Rf1 rfm vo} {Rg1 rgm fb} {Rg2 VSS rgm} {Rf2 fb rfm} {D VSS VSS}}} $rgap \
  {resarr RT 43.25 6 {{Rt gc gp}}} $rgap \
  {resarr RZ 21.625 2 {{Rz1 nz1 nn} {Rz2 nz2 np}}} $rgap \
  {mos Mdn n 50 1 10 vo nn VSS VSS}]
# Row 1: the first stage's sinks and the bias sinks on vbn, W 3 L 4 units: Ms1 (A) and Ms2
# (B), 11 units each, mirrored about the row's centre, where Mnb (two units) and Mnb2 sit (a ratio of 1
# to the sinks' units, their gradient error cancels about the centre).
set row1 [list [nd 3 4]]
foreach u {A B A B A B A B A B A n m n B A B A B A B A B A B} {
  lappend row1 [dict get [list A [nmos Ms1 3 4 f1 vbn VSS] B [nmos Ms2 3 4 f2 vbn VSS] \
    n [nmos Mnb 3 4 vbn vbn VSS] m [nmos Mnb2 3 4 vabp vbn VSS]] $u]
}
lappend row1 [nd 3 4]
# Row 2: the NMOS cascodes Mc1/Mc2 as four units of W 10 each, A B B A A B B A; then the
# class-AB NMOS stack (Mabn, Mbn1, Mbn2), the cascode bias Mcb and the power-down switches.
set row2 [list [nd 10 2]]
foreach u {A B B A A B B A} {
  lappend row2 [expr {$u eq "A" ? [nmos Mc1 10 2 gc vcn f1] : [nmos Mc2 10 2 nn vcn f2]}]
}
lappend row2 [nd 10 2] [nmos Mabn 11 2 np vabn nn] [nmos Mbn1 4 2 vabn vabn xn] \
  [nmos Mbn2 5 1 xn xn VSS] [nmos Mcb 0.7 4 vcn vcn VSS] [nmos Mo1 1 0.5 nn enb VSS] \
  [nmos Mo2 2 0.5 vo enb VSS] [nmos Mo3 1 0.5 vbn enb VSS] [nmos Mo4 1 0.5 vcn enb VSS] \
  [nmos Mo5 1 0.5 vabn enb VSS]
# Row 3: the bias mirror on ib, W 2 L 1 units: reference Mpd (P, 4), tail (T, 11), the
# three bias outputs (1: two units, 2, 3) spread through the tail; then Mbp2, the power-down switches,
# and in wells of their own Mbp1 (body xp) and Mabp (body np).
set row3 [list [pd 2 1]]
foreach u {1 T P T T 1 T P T T 2 T P T 3 T T P T} {
  lappend row3 [dict get [list T [pmos Mtail 2 1 ns ib VDDA] P [pmos Mpd 2 1 ib ib VDDA] \
    1 [pmos Mpb1 2 1 vbn ib VDDA] 2 [pmos Mpb2 2 1 vcn ib VDDA] \
    3 [pmos Mpb3 2 1 vabn ib VDDA]] $u]
}
lappend row3 [pd 2 1] [pmos Mbp2 2 1 xp xp VDDA] [pmos Mpu1 1 0.5 ib en VDDA] \
  [pmos Mpu2 1 0.5 gp en VDDA] [pmos Mpu3 1 0.5 np en VDDA] [pmos Mpu4 1 0.5 vabp en VDDA] \
  $gap [pmos Mbp1 4 1 vabp vabp xp xp] $gap [pmos Mabp 11 1 nn vabp np np]
# Row 4: the PMOS mirror Mt1/Mt2 (W 16 L 2, two units of 8 each) and its cascodes Mt3/Mt4
# (W 24 L 1, two units of 12 each), each pair A B B A between dummies.
set row4 [list [pd 8 2]]
foreach u {A B B A} {lappend row4 [expr {$u eq "A" ? [pmos Mt1 8 2 a1 gp VDDA] : [pmos Mt2 8 2 a2 gp VDDA]}]}
lappend row4 [pd 8 2] [pd 12 1]
foreach u {A B B A} {lappend row4 [expr {$u eq "A" ? [pmos Mt3 12 1 gp gc a1] : [pmos Mt4 12 1 np gc a2]}]}
lappend row4 [pd 12 1]
# Row 5: the input pair (W 32 L 3 each, two units of 16) in common centroid A B B A between
# dummies, so that a linear gradient gives both the same mean; then the pull-up Mdp
# (W 200 L 1 as 10 fingers of 20) and the two Miller capacitors side by side (equal
# surroundings), beside the output pair's drains.
set row5 [list [pd 16 3]]
foreach u {A B B A} {lappend row5 [expr {$u eq "A" ? [pmos Mp1 16 3 f1 fbg ns] : [pmos Mp2 16 3 f2 vin ns]}]}
lappend row5 [pd 16 3] $gap {mos Mdp p 20 1 10 vo np VDDA VDDA} $rgap {cap Cc1 nz1 vo} $rgap {cap Cc2 nz2 vo}
set rows [list $row0 $row1 $row2 $row3 $row4 $row5]

# Ports in the schematic's order; wide tracks and trunks for the output and the rails.
set ports {VDDA VSS vin vo ib en enb fb fbg}
set wide {VDDA VSS vo}

# ---- Helpers
proc f {v} {format %.3f [expr {round($v * 200) / 200.0}]}
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]
# metal1 at x y up to metal3 (stacked via1 and via2)
proc stack {x y} {via_at 1 $x $y; via_at 2 $x $y}
proc um {v} {expr {$v / 200.0}}
proc bb {} {lmap v [select bbox] {um $v}}

# ---- Generated cells, one a parameter set; their geometry read back from the cell
set cells [dict create]
proc gen {key args} {
  if {[dict exists $::cells $key]} {return}
  set c [magic::gencell_makecell {*}$args]
  load $c
  box values -100000 -100000 100000 100000
  set g [dict create cell $c bbox [lmap v [property FIXED_BBOX] {um $v}]]
  set kind [lindex [split $key] 0]
  set layers [dict get {mos {pc polycont} res {} cap {m3 metal3}} $kind]
  if {$kind eq "mos"} {lappend layers diff mv[lindex $key 1]diff}
  foreach {k layer} $layers {
    select clear
    select area $layer
    dict set g $k [bb]
  }
  select clear
  dict set ::cells $key $g
}
proc mkcell {e} {
  switch [lindex $e 0] {
    mos {
      lassign $e - n t w l nf
      # gate contact below only; ring sides shared with neighbours (no contacts there),
      # metal1 on the ring's bottom side for its tie. A multi-finger device stands alone
      # and its wide diffusion needs taps at its sides too (LU.2).
      set sc [expr {$nf > 1}]
      gen "mos $t $w $l $nf" sky130::sky130_fd_pr__${t}fet_g5v0d10v5 w $w l $l nf $nf \
        topc 0 botc 1 glc $sc grc $sc viagb 100
      return "mos $t $w $l $nf"
    }
    resarr {
      lassign $e - n l k units
      # one array, guard ring on VSS with metal1 on its top side
      gen "res $l [expr {$k * [llength $units]}]" sky130::sky130_fd_pr__res_high_po_1p41 \
        w 1.41 l $l nx [expr {$k * [llength $units]}] guard 1 full_metal 0 viagt 100
      return "res $l [expr {$k * [llength $units]}]"
    }
    cap {gen cap sky130::sky130_fd_pr__cap_mim_m3_1 w 25.5 l 25.5; return cap}
  }
}

load isavo_buf -silent
set keys {}
foreach row $rows {
  set rk {}
  foreach e $row {lappend rk [expr {[lindex $e 0] eq "gap" ? "" : [mkcell $e]}]}
  lappend keys $rk
}
load isavo_buf

# ---- Terminals of an element placed with its cell origin at ox oy:
# {net x y dir}, dir up (to the channel above its row) or dn (below).
proc mos_terms {e g ox oy tie} {
  lassign $e - n t w l nf d gn s b
  lassign [dict get $g diff] dx0 dy0 dx1 dy1
  set p [expr {$l + 0.29}]
  set out {}
  if {$nf == 1} {
    set ym [expr {$oy + ($dy0 + $dy1) / 2}]
    lappend out [list $s [expr {$ox + $dx0 + 0.145}] $ym up] [list $d [expr {$ox + $dx1 - 0.145}] $ym up]
  } else {
    # strips: even ones source, odd ones drain; sources joined by a metal2 bar at the top,
    # drains at the bottom
    set ys [expr {$oy + $dy1 - 0.3}]
    set yd [expr {$oy + $dy0 + 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
      set x [expr {$ox + $dx0 + 0.145 + $k * $p}]
      via_at 1 $x [expr {$k % 2 ? $yd : $ys}]
    }
    set xl [expr {$ox + $dx0 + 0.145}]
    set xr [expr {$ox + $dx0 + 0.145 + $nf * $p}]
    rect m2 [- $xl 0.16] [- $ys 0.2] [+ $xr 0.16] [+ $ys 0.2]
    rect m2 [+ $xl [- $p 0.16]] [- $yd 0.2] [+ [- $xr [expr {$nf % 2 ? 0 : $p}]] 0.16] [+ $yd 0.2]
    lappend out [list $s $xl $ys up2] [list $d [+ $xl $p] $yd up2]
  }
  # metal1 of the bottom ring carried over the 0.06 um to the neighbour's
  lassign [dict get $g bbox] bx0 by0 bx1
  rect m1 [expr {$ox + $bx0 - 0.1}] [expr {$oy + $by0 - 0.115}] [expr {$ox + $bx1 + 0.1}] [expr {$oy + $by0 + 0.115}]
  # gates joined in metal1 along their contacts
  lassign [dict get $g pc] px0 py0 px1 py1
  set yg [expr {$oy + ($py0 + $py1) / 2}]
  rect m1 [expr {$ox + $px0 - 0.06}] [- $yg 0.115] [expr {$ox + $px1 + 0.06}] [+ $yg 0.115]
  lappend out [list $gn [expr {$ox + $dx0 + 0.29 + $l / 2.0}] $yg dn]
  if {$tie} {
    lassign [dict get $g bbox] bx0 by0
    lappend out [list $b [expr {$ox + $bx0 + 0.3}] [expr {$oy + $by0}] dn]
  }
  return $out
}
proc res_terms {e g ox oy} {
  lassign $e - n l k units
  set nx [expr {$k * [llength $units]}]
  set yt [expr {$oy + $l / 2.0 + 0.9975}]
  set yb [expr {$oy - $l / 2.0 - 0.9975}]
  set out {}
  set i 0
  foreach u $units {
    lassign $u un in o
    for {set j 0} {$j < $k - 1} {incr j} {
      # jumpers between the unit's segments, bottom and top in turn
      set xa [expr {$ox + ($i + $j - ($nx - 1) / 2.0) * 1.89}]
      set yj [expr {$j % 2 ? $yt : $yb}]
      rect m1 [- $xa 0.655] [- $yj 1.0525] [+ $xa [+ 1.89 0.655]] [+ $yj 1.0525]
    }
    lappend out [list $in [expr {$ox + ($i - ($nx - 1) / 2.0) * 1.89}] $yt up]
    lappend out [list $o [expr {$ox + ($i + $k - 1 - ($nx - 1) / 2.0) * 1.89}] $yt up]
    incr i $k
  }
  lassign [dict get $g bbox] bx0 by0 bx1 by1
  lappend out [list VSS [expr {$ox + $bx0 + 0.5}] [expr {$oy + $by1}] up]
  return $out
}
proc cap_terms {e g ox oy} {
  lassign $e - n top bot
  lassign [dict get $g m3] mx0 my0 mx1 my1
  # bottom plate (metal3): a metal3 strap up from its top edge; top plate (metal4): up past
  # the plate's edge, down to metal3 there
  set xb [expr {$ox + $mx0 + 1.0}]
  set yp [expr {$oy + $my1}]
  set xt [expr {$ox + ($mx0 + $mx1) / 2 - 2.0}]
  rect m4 [- $xt 0.2] [- $yp 1.5] [+ $xt 0.2] [+ $yp 1.6]
  via_at 3 $xt [+ $yp 1.45]
  return [list [list $bot $xb [- $yp 0.2] up3] [list $top $xt [+ $yp 1.45] up3]]
}

# ---- Placement: rows bottom-aligned on their rings, channels sized by their nets
proc ext {e key} {
  # x0 x1 y0 y1 of an element about its cell origin (rings' centre lines; a capacitor's plate)
  set g [dict get $::cells $key]
  if {[lindex $e 0] eq "cap"} {
    lassign [dict get $g m3] x0 y0 x1 y1
    return [list $x0 $x1 $y0 [+ $y1 1.8]]
  }
  lassign [dict get $g bbox] x0 y0 x1 y1
  return [list $x0 $x1 $y0 $y1]
}
# a ring tie on the first device of each run of overlapping rings, and on every device whose
# body is not its row's rail
proc ties {row} {
  set out {}
  set prev gap
  foreach e $row {
    set b [expr {[lindex $e 0] eq "mos" ? [lindex $e 9] : ""}]
    lappend out [expr {[lindex $e 0] eq "mos" && ($prev ne "mos" || $b ni {VDDA VSS})}]
    set prev [lindex $e 0]
  }
  return $out
}
# nets each row sends up and down, in order of first use
set nrows [llength $rows]
for {set r 0} {$r < $nrows} {incr r} {
  set up($r) {}
  set dn($r) {}
  foreach e [lindex $rows $r] t [ties [lindex $rows $r]] {
    switch [lindex $e 0] {
      mos {
        lassign $e - - - - - - d g s b
        foreach x [list $s $d] {if {$x ni $up($r)} {lappend up($r) $x}}
        foreach x [expr {$t ? [list $g $b] : [list $g]}] {if {$x ni $dn($r)} {lappend dn($r) $x}}
      }
      resarr {
        foreach u [lindex $e 4] {foreach x [lrange $u 1 2] {if {$x ni $up($r)} {lappend up($r) $x}}}
        if {"VSS" ni $up($r)} {lappend up($r) VSS}
      }
      cap {foreach x [lrange $e 2 3] {if {$x ni $up($r)} {lappend up($r) $x}}}
    }
  }
}
proc tw {net} {expr {$net in $::wide ? 1.0 : 0.3}}
# channel c lies below row c: first the tracks of row c-1's upward nets, then row c's downward
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
  set y0 $y
  set y [+ $y 0.6]
  set subs [list [expr {$c > 0 ? $up([- $c 1]) : {}}] [expr {$c < $nrows ? $dn($c) : {}}]]
  foreach sub {0 1} nets $subs {
    foreach net $nets {
      set track($c,$sub,$net) [expr {$y + [tw $net] / 2}]
      lappend trk($net) "$c,$sub"
      set y [expr {$y + [tw $net] + 0.45}]
    }
  }
  set y [expr {max($y + 0.15, $y0 + ($c == 0 || $c == $nrows ? 0 : 4.0))}]
  if {$c == $nrows} break
  # row c: bottom at y
  set rowy($c) $y
  set top $y
  foreach e [lindex $rows $c] k [lindex $keys $c] {
    if {$k eq ""} continue
    lassign [ext $e $k] x0 x1 y0e y1e
    set top [expr {max($top, $y - $y0e + $y1e)}]
  }
  set y $top
}
set y_top [+ $y 1.0]

# ---- Draw the rows
box values 0 0 0 0
set terms {}
for {set r 0} {$r < $nrows} {incr r} {
  set x 0.0
  set first 1
  foreach e [lindex $rows $r] k [lindex $keys $r] t [ties [lindex $rows $r]] {
    if {[lindex $e 0] eq "gap"} {set x [+ $x [lindex $e 1]]; continue}
    lassign [ext $e $k] x0 x1 y0e y1e
    # MOS rings overlap their neighbours' by all but 0.06 um (HV N implants 0.74 apart, hvntm.2)
    if {!$first} {set x [+ $x [expr {[lindex $e 0] eq "mos" && $prevk eq "mos" ? 0.06 : 2.0}]]}
    set ox [- $x $x0]
    set oy [- $rowy($r) $y0e]
    set g [dict get $cells $k]
    getcell [dict get $g cell] child 0 0 parent [f $ox]um [f $oy]um
    identify [lindex $e 1]_$r\_[llength $terms]
    switch [lindex $e 0] {
      mos {set tt [mos_terms $e $g $ox $oy $t]}
      resarr {set tt [res_terms $e $g $ox $oy]}
      cap {set tt [cap_terms $e $g $ox $oy]}
    }
    foreach term $tt {lappend terms [linsert $term 0 $r]}
    set x [+ $ox $x1]
    set prevk [lindex $e 0]
    set first 0
  }
  set rowx($r) $x
}
set x_right [tcl::mathfunc::max {*}[lmap r [array names rowx] {set rowx($r)}]]

# ---- Stubs from each terminal to its track (metal3), tracks (metal2), trunks (metal3)
foreach term $terms {
  lassign $term r net x y dir
  if {[string match up* $dir]} {set key "[+ $r 1],0,$net"} else {set key "$r,1,$net"}
  set yt $track($key)
  if {$dir in {up dn}} {stack $x $y} elseif {$dir eq "up2"} {via_at 2 $x $y}
  rect m3 [- $x 0.15] [expr {min($y, $yt)}] [+ $x 0.15] [expr {max($y, $yt)}]
  via_at 2 $x $yt
  lappend on_track($key) $x
}
# trunks: ports, and nets with tracks in more than one channel, in the field left of x = 0
set trunks {}
foreach net [lsort [array names trk]] {
  if {$net in $ports || [llength $trk($net)] > 1} {lappend trunks $net}
}
set xt -1.5
foreach net $trunks {
  set xt [- $xt [expr {[tw $net] / 2}]]
  set xtr($net) $xt
  set xt [- $xt [expr {[tw $net] / 2 + 0.6}]]
}
set x_left [- $xt 1.0]
foreach key [array names on_track] {
  lassign [split $key ,] c sub net
  set xs [lsort -real $on_track($key)]
  set x0 [lindex $xs 0]
  if {[info exists xtr($net)]} {set x0 $xtr($net); via_at 2 $x0 $track($key)}
  set h [expr {[tw $net] / 2}]
  rect m2 [- $x0 $h] [- $track($key) $h] [+ [lindex $xs end] [expr {max($h, 0.185)}]] [+ $track($key) $h]
}
foreach net $trunks {
  set ys [lmap k $trk($net) {set track($k,$net)}]
  set ys [lsort -real $ys]
  set y1 [expr {$net in $ports ? $y_top : [lindex $ys end] + 0.5}]
  set h [expr {[tw $net] / 2}]
  rect m3 [- $xtr($net) $h] [- [lindex $ys 0] 0.5] [+ $xtr($net) $h] $y1
}

# ---- Port labels on the trunks' top ends, in the schematic's order
proc pin {n name layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c $layer
  port make $n
}
set n 1
foreach p $ports {
  set h [expr {[tw $p] / 2}]
  pin $n $p m3 [- $xtr($p) $h] [- $y_top 1.0] [+ $xtr($p) $h] $y_top
  incr n
}

set fd [open buf-terminals.txt w]
foreach r [lsort -integer [array names rowy]] {puts $fd "row $r y $rowy($r)"}
foreach k [lsort [array names track]] {puts $fd "track $k $track($k)"}
foreach t $terms {puts $fd "term $t"}
close $fd
select top cell
writeall force
gds write isavo_buf.gds
puts "isavo_buf: [format %.2f [- $x_right $x_left]] x [format %.2f $y_top] um"
quit -noprompt
