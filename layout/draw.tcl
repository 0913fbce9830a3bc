# NAKIVA layout helpers for the Magic scripts in layout/, drawn with the kit's generators

# ---------------------------------------------------------------- the cell

# a new top cell of this name, drawn without live DRC on the internal grid
proc begin_cell {name} {
  drc off
  snap internal
  random seed 1
  cellname rename (UNNAMED) $name
}

# the cell's GDS into $LAYOUT_OUT (build/layout by default), and the end of the script
proc end_cell {name} {
  set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
  gds write [file join $out $name.gds]
  quit -noprompt
}

# ---------------------------------------------------------------- drawing helpers

proc rect {layer x1 y1 x2 y2} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  paint $layer
}

# a square landing of both metals around one cut, centred at x y
set viacut {via1 via2 via3 via4}
set viametal {{m1 m2} {m2 m3} {m3 m4} {m4 m5}}
proc via {level x y} {
  global viacut viametal
  set n [expr {$level - 1}]
  foreach metal [lindex $viametal $n] {
    rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  }
  rect [lindex $viacut $n] [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# stacked cuts from metal `from` up to metal `to`
proc stack {from to x y} {
  for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

# wires of a given width between two points on one axis
proc hwire {layer x1 x2 y {width 0.3}} {
  rect $layer [expr {min($x1, $x2) - $width / 2}] [expr {$y - $width / 2}] [expr {max($x1, $x2) + $width / 2}] [expr {$y + $width / 2}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
  rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - $width / 2}] [expr {$x + $width / 2}] [expr {max($y1, $y2) + $width / 2}]
}

# a Metal2 track at y through a list of x positions
proc track {y xs} {
  hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# one device from the kit's generator, its bounding box's lower left corner at x y
proc device {type name x y args} {
  set params [sg13g2::${type}_defaults]
  foreach {key value} $args { dict set params $key $value }
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  magic::gencell sg13g2::$type $name {*}[dict get $params]
  select clear
}

proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  label $name c $layer
  port make
}

# Generator geometry, measured from the bounding box's lower left corner. A MOS of nf fingers
# has nf + 1 source and drain strips (0.26 um of Metal1, from strip_y to w + strip_y - 0.14)
# at a pitch of l + 0.38, and a Metal1 gate strip over each finger at its top. The PMOS box
# carries 0.62 um of n-well on each side and 0.44 um more at the bottom.
proc strip_x {kind l k} {
  set edge [expr {$kind eq "p" ? 0.64 : 0.02}]
  return [expr {$edge + 0.13 + $k * ($l + 0.38)}]
}
proc strip_y {kind} { return [expr {$kind eq "p" ? 0.69 : 0.25}] }
proc gate_y {kind w} { return [expr {$w + ($kind eq "p" ? 0.84 : 0.40)}] }


# ---------------------------------------------------------------- resistor rows
# A row of equal rppd units standing side by side. Units are joined at their heads: a pad
# of level 1 reaches a Metal1 strap 1.2 um out, a pad of level 2 drops a cut and reaches a
# Metal2 strap 1.9 um out, so that interleaved strings can cross on one side of the row.

proc rrow {name x0 y0 pitch w l count {type rppd}} {
  global rows
  dict set rows $name [dict create x0 $x0 y0 $y0 pitch $pitch w $w l $l]
  for {set p 0} {$p < $count} {incr p} {
    device $type ${name}_$p [expr {$x0 + $p * $pitch}] $y0 w $w l $l bar 0 guard 0 vias 0
  }
}
proc rx {name p} {
  global rows
  set row [dict get $rows $name]
  return [expr {[dict get $row x0] + $p * [dict get $row pitch] + [dict get $row w] / 2.0}]
}
# outer edge of a head's pad (side 1 is the top, -1 the bottom)
proc redge {name side} {
  global rows
  set row [dict get $rows $name]
  set y0 [dict get $row y0]
  return [expr {$side > 0 ? $y0 + [dict get $row l] + 0.79 : $y0 + 0.07}]
}
proc rlevel_y {name side level} {
  return [expr {[redge $name $side] + $side * ($level == 1 ? 1.2 : 1.9)}]
}
proc rextension {name p side} {
  global rows
  set half [expr {[dict get [dict get $rows $name] w] / 2.0 - 0.02}]
  set edge [redge $name $side]
  set x [rx $name $p]
  rect m1 [expr {$x - $half}] [expr {min($edge, $edge + $side * 0.5)}] [expr {$x + $half}] [expr {max($edge, $edge + $side * 0.5)}]
}
proc rlink {name side level positions} {
  set edge [redge $name $side]
  set strap [rlevel_y $name $side $level]
  foreach p $positions {
    set x [rx $name $p]
    if {$level == 1} {
      vwire m1 $x [expr {$edge - $side * 0.1}] $strap
    } else {
      rextension $name $p $side
      via 1 $x [expr {$edge + $side * 0.3}]
      vwire m2 $x [expr {$edge + $side * 0.3}] $strap
    }
  }
  set xs [lmap p $positions {rx $name $p}]
  hwire [expr {$level == 1 ? "m1" : "m2"}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $strap
}
# two neighbouring heads joined on Metal1 right at the row's edge
proc rjoin {name side p q} {
  global rows
  set half [expr {[dict get [dict get $rows $name] w] / 2.0 - 0.02}]
  set edge [redge $name $side]
  rect m1 [expr {[rx $name $p] - $half}] [expr {min($edge - $side * 0.16, $edge + $side * 0.3)}] \
          [expr {[rx $name $q] + $half}] [expr {max($edge - $side * 0.16, $edge + $side * 0.3)}]
}
# a head brought up to Metal3; returns the landing
proc rexit {name p side} {
  rextension $name $p $side
  set x [rx $name $p]
  set y [expr {[redge $name $side] + $side * 0.3}]
  stack 1 3 $x $y
  return [list $x $y]
}
# a dummy: both heads on one Metal1 line over the body
proc rdummy {name p} {
  set x [rx $name $p]
  vwire m1 $x [expr {[redge $name -1] + 0.1}] [expr {[redge $name 1] - 0.1}]
}

# tap rails, from ring to ring
proc tap_rail {diff contact x1 x2 y} {
  rect $diff $x1 $y $x2 [expr {$y + 0.6}]
  rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.45}]
  rect m1 $x1 $y $x2 [expr {$y + 0.6}]
}
# a tap column, 0.6 um wide, from y1 to y2 with its left edge at x
proc tap_column {diff contact x y1 y2} {
  rect $diff $x $y1 [expr {$x + 0.6}] $y2
  rect $contact [expr {$x + 0.15}] [expr {$y1 + 0.2}] [expr {$x + 0.45}] [expr {$y2 - 0.2}]
  rect m1 $x $y1 [expr {$x + 0.6}] $y2
}
proc ring {diff contact x1 y1 x2 y2} {
  foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.0}]  $x1 [expr {$y2 - 1.0}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 1.0}] $y2  [expr {$x2 - 1.0}] $y1 $x2 $y2] {
    rect $diff $a $b $c $d
    rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    rect m1 $a $b $c $d
  }
}
