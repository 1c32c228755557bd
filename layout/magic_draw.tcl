# magic_draw -- drawing procedures shared by the layout scripts (isavo_ladder.tcl, isavo_buf.tcl),
# sourced by each after it defines its own f (the coordinate format). Lengths in um.
proc + {a b} {expr {$a + $b}}
proc - {a b} {expr {$a - $b}}
proc rect {layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  paint $layer
}
# a via with its metal pads, centred at x y (via1 0.26 in 0.32 pads, via2 in 0.37, via3 in 0.4)
proc via_at {n x y} {
  set h [dict get {1 0.13 2 0.14 3 0.16} $n]
  set p [dict get {1 0.16 2 0.185 3 0.2} $n]
  set lo [dict get {1 m1 2 m2 3 m3} $n]
  set hi [dict get {1 m2 2 m3 3 m4} $n]
  rect $lo [- $x $p] [- $y $p] [+ $x $p] [+ $y $p]
  rect $hi [- $x $p] [- $y $p] [+ $x $p] [+ $y $p]
  rect via$n [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
}
