# NAKIVA bias cell layout, drawn with the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/nakiva_bias.tcl             (writes $env(LAYOUT_OUT)/nakiva_bias.gds)

source [file join [file dirname [info script]] draw.tcl]
begin_cell nakiva_bias

# The mirrors are drawn as one-finger units of the schematic's fingers: MN0 and MN1 as two
# 4/4 um units each, MP0 to MP6 as four 6/4 um units each. Every unit's source drops to its
# row's tap rail, its drain to its net's track below the row, and its gate to the gate rail
# above it. A dummy on the rail ends each row.

set XA 12.0
# left edge of the rings
set XL [expr {$XA - 11.0}]
proc unit {kind x y w l name drain_y source_y gate_y dummy} {
  device sg13_hv_${kind}mos $name $x $y w $w l $l nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
  set top [expr {$y + [strip_y $kind] + 0.15}]
  set drain [expr {$x + [strip_x $kind $l 0]}]
  set source [expr {$x + [strip_x $kind $l 1]}]
  set gate [expr {$y + [gate_y $kind $w]}]
  vwire m1 $source $source_y $top 0.26
  if {$dummy} {
    vwire m1 $drain $source_y $top 0.26
    rect m1 [expr {$source - 0.63}] [expr {$gate - 0.5}] [expr {$source + 0.13}] [expr {$gate + 0.08}]
    return
  }
  vwire m1 $drain $drain_y $top 0.26
  via 1 $drain $drain_y
  set edge [expr {$kind eq "p" ? 0.62 : 0.0}]
  vwire m1 [expr {$x + $edge + 0.34 + $l / 2.0}] $gate $gate_y
}

# nets leave on Metal3 columns left of the arrays, and their pins sit at the bottom edge
set columns {PG IREF IB_S1 IB_S2 IB_S3 IB_A1 IB_A2 IB_BUF}
proc column_x {net} {
  global XA columns
  return [expr {$XA - 1.5 - 0.8 * [lsearch $columns $net]}]
}

# ---------------------------------------------------------------- NMOS row
# MN0 (A) and MN1 (B) as A B B A between dummies, so that the copy shares the diode's centroid

set PN 6.0
set YN 2.0
set ncols 6
set nright [expr {$XA + $ncols * $PN}]
set ntrack {IREF 0 PG 1}
proc ntrack_y {net} {
  global YN ntrack
  return [expr {$YN + 1.1 + 0.6 * [dict get $ntrack $net]}]
}
set yngate [expr {$YN + 2.6 + [gate_y n 4.0] + 0.65}]
tap_rail psd psc $XL [expr {$nright + 3.0}] $YN
set reach [dict create]
foreach col {0 1 2 3 4 5} unit {D A B B A D} {
  set x [expr {$XA + $col * $PN}]
  set drain [dict get {A IREF B PG D IREF} $unit]
  unit n $x [expr {$YN + 2.6}] 4.0 4.0 N$col [ntrack_y $drain] [expr {$YN + 0.3}] $yngate [expr {$unit eq "D"}]
  if {$unit ne "D"} { dict lappend reach $drain [expr {$x + [strip_x n 4.0 0]}] }
}
dict for {net xs} $reach {
  hwire m2 [column_x $net] [tcl::mathfunc::max {*}$xs] [ntrack_y $net]
  via 2 [column_x $net] [ntrack_y $net]
}
hwire m1 [column_x IREF] [expr {$nright - 1.0}] $yngate
stack 1 3 [column_x IREF] $yngate
set ring_top [expr {$yngate + 2.0}]
ring psd psc $XL 0.0 [expr {$nright + 3.0}] $ring_top

# ---------------------------------------------------------------- PMOS array
# MP0 to MP6 in four rows of seven units between dummies. Rows 0 and 3 mirror each other,
# as do rows 1 and 2, so each device's four units add up to the array's centre and every
# copy shares its centroid with the diode MP0; the rows 1 and 2 order is shifted so that
# no device sits in one column.

set PP 7.0
set RP 13.6
set pcols 9
set prows 4
set pright [expr {$XA + $pcols * $PP}]
set YP [expr {$ring_top + 4.0}]
set pdrain {MP0 PG MP1 IB_S1 MP2 IB_S2 MP3 IB_S3 MP4 IB_A1 MP5 IB_A2 MP6 IB_BUF}
set porder {MP1 MP2 MP3 MP0 MP4 MP5 MP6}
set pshift {MP5 MP6 MP0 MP1 MP2 MP3 MP4}
proc prow_units {row} {
  global porder pshift
  return [dict get [list 0 $porder 1 $pshift 2 [lreverse $pshift] 3 [lreverse $porder]] $row]
}
proc ptrack_y {yb net} {
  global pdrain
  return [expr {$yb + 1.1 + 0.6 * ([lsearch [dict values $pdrain] $net])}]
}
for {set row 0} {$row < $prows} {incr row} {
  set yb [expr {$YP + $row * $RP}]
  set ygate [expr {$yb + 5.4 + [gate_y p 6.0] + 0.51}]
  tap_rail nsd nsc [expr {$XL + 0.5}] [expr {$pright + 2.5}] $yb
  set units [concat D [prow_units $row] D]
  set reach [dict create]
  for {set col 0} {$col < $pcols} {incr col} {
    set x [expr {$XA + $col * $PP}]
    set name [lindex $units $col]
    set dummy [expr {$name eq "D"}]
    set drain [expr {$dummy ? "" : [dict get $pdrain $name]}]
    unit p $x [expr {$yb + 5.4}] 6.0 4.0 P${row}_$col [expr {$dummy ? 0 : [ptrack_y $yb $drain]}] \
      [expr {$yb + 0.3}] $ygate $dummy
    if {!$dummy} { dict lappend reach $drain [expr {$x + [strip_x p 4.0 0]}] }
  }
  dict for {net xs} $reach {
    hwire m2 [column_x $net] [tcl::mathfunc::max {*}$xs] [ptrack_y $yb $net]
    via 2 [column_x $net] [ptrack_y $yb $net]
  }
  hwire m1 [column_x PG] [expr {$pright - 1.0}] $ygate
  stack 1 3 [column_x PG] $ygate
}
set ptop [expr {$YP + $prows * $RP}]
set well_top [expr {$ptop + 1.0}]
rect nwell $XL [expr {$ring_top + 1.5}] [expr {$pright + 4.0}] [expr {$well_top + 0.5}]
ring nsd nsc [expr {$XL + 0.5}] [expr {$ring_top + 2.0}] [expr {$pright + 3.5}] $well_top

# ---------------------------------------------------------------- columns and ports

set ylast [expr {$YP + ($prows - 1) * $RP}]
foreach net $columns {
  set x [column_x $net]
  set top [expr {$net eq "IREF" ? $yngate : ($net eq "PG" ? $ylast + 5.4 + [gate_y p 6.0] + 0.51 : [ptrack_y $ylast $net])}]
  vwire m3 $x 0.0 $top
  if {$net ne "PG"} { pin $net m3 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 1.0 }
}
pin VSS m1 $XL 0.0 [expr {$XL + 1.0}] 1.0
pin VDD m1 [expr {$XL + 0.5}] [expr {$well_top - 1.0}] [expr {$XL + 1.5}] $well_top

end_cell nakiva_bias
