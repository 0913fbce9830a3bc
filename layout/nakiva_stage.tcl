# NAKIVA stage layout, drawn with the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/nakiva_stage.tcl            (writes $env(LAYOUT_OUT)/nakiva_stage.gds)

source [file join [file dirname [info script]] draw.tcl]
begin_cell nakiva_stage

# One row of 3 um units with a shared gate: sources drop to the tap rail at yb, each drain
# to its net's track, each gate to the rail at ygate; the end units are dummies on the rail.
# Returns the drain positions of each net.
proc unit_row {kind yb y pitch cols l units drains track ygate} {
  global XA
  set reach [dict create]
  set top [expr {[strip_y $kind] + 0.15}]
  set edge [expr {$kind eq "p" ? 0.62 : 0.0}]
  for {set col 0} {$col < $cols} {incr col} {
    set x [expr {$XA + $col * $pitch}]
    device sg13_hv_${kind}mos [string toupper $kind]${yb}_$col $x $y w 3.0 l $l nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set drain [expr {$x + [strip_x $kind $l 0]}]
    set source [expr {$x + [strip_x $kind $l 1]}]
    set gate [expr {$y + [gate_y $kind 3.0]}]
    vwire m1 $source [expr {$yb + 0.3}] [expr {$y + $top}] 0.26
    if {$col == 0 || $col == $cols - 1} {
      vwire m1 $drain [expr {$yb + 0.3}] [expr {$y + $top}] 0.26
      rect m1 [expr {$source - 0.63}] [expr {$gate - 0.5}] [expr {$source + 0.13}] [expr {$gate + 0.08}]
      continue
    }
    set net [dict get $drains [lindex $units [expr {$col - 1}]]]
    dict lappend reach $net $drain
    vwire m1 $drain [$track $yb $net] [expr {$y + $top}] 0.26
    via 1 $drain [$track $yb $net]
    vwire m1 [expr {$x + $edge + 0.34 + $l / 2.0}] $gate $ygate
  }
  return $reach
}

# ---------------------------------------------------------------- NMOS array
# Tails MT1 and MT2, the reference MR, the leg MNL and the replica's sink MCB, in units of
# 3/11 um that share gate (VNB) and source (VSS). The tails fill the four middle rows, MT1
# on the left and MT2 as its point mirror on the right, so that together they share their
# centroid with the leg in the outer rows. Each tail stays compact, because its drain is a
# source node of the pair and its wiring would otherwise bypass RS at high frequency. Each
# row has its substrate tap below, its drain tracks and its gate rail above; a dummy unit
# ends every row.

set XA 30.0
set YN 4.0
set PN 12.4
set RN 8.8
set ncols 21
set nrows 6
set ndrain {MT1 SP MT2 SN MNL NL MR VNB MCB VGX}
proc nrow_units {row} {
  if {$row == 0 || $row == 5} {
    return [concat [lrepeat 4 MNL] MCB [lrepeat 9 MNL] MCB [lrepeat 4 MNL]]
  }
  set end [expr {$row == 1 || $row == 4 ? "MR" : ""}]
  return [concat [expr {$end eq "" ? "MT1" : "MR"}] [lrepeat 8 MT1] MR [lrepeat 8 MT2] [expr {$end eq "" ? "MT2" : "MR"}]]
}
proc ntrack_y {yb net} {
  return [expr {$yb + 1.2 + 1.2 * [dict get {SP 0 SN 0 NL 0 VNB 1 VGX 1} $net]}]
}
# columns left of the array; SN rises on the drain of the first MT2 unit of each row
proc ncolumn_x {net} {
  global XA
  return [expr {$XA - 1.5 - 0.8 * [lsearch {SP SN NL VGX VNB} $net]}]
}
set XSN [expr {$XA + 11 * $PN + [strip_x n 11.0 0]}]
proc nriser_x {net} {
  global XSN
  return [expr {$net eq "SN" ? $XSN : [ncolumn_x $net]}]
}
set nright [expr {$XA + $ncols * $PN}]
proc substrate_rail {y} {
  global XA nright
  tap_rail psd psc [expr {$XA - 10.0}] [expr {$nright + 2.0}] $y
}

for {set row 0} {$row < $nrows} {incr row} {
  set yb [expr {$YN + $row * $RN}]
  substrate_rail $yb
  hwire m1 [ncolumn_x VNB] [expr {$nright - 1.0}] [expr {$yb + 8.25}]
  stack 1 3 [ncolumn_x VNB] [expr {$yb + 8.25}]
  set reach [unit_row n $yb [expr {$yb + 4.2}] $PN $ncols 11.0 [nrow_units $row] $ndrain ntrack_y [expr {$yb + 8.25}]]
  dict for {net xs} $reach {
    lappend xs [nriser_x $net]
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [ntrack_y $yb $net]
    via 2 [nriser_x $net] [ntrack_y $yb $net]
    dict lappend nrows_of $net $yb
  }
}
set ntop [expr {$YN + $nrows * $RN}]
proc nlowest {net} {
  global nrows_of
  return [ntrack_y [tcl::mathfunc::min {*}[dict get $nrows_of $net]] $net]
}
vwire m3 [ncolumn_x VNB] [ntrack_y $YN VNB] [expr {$YN + ($nrows - 1) * $RN + 8.25}]

# PMOS array parameters, needed by the rows below it. Side P's groups sit in the left half
# and side N's in the right half, each the point mirror of the other, so the groups of both
# sides together share their centroid with the leg; each group stays in a compact block
# because its drain node carries the output's signal when the group is steered in.
set PP 10.0
set pcols 28
set prows 6
set RP 7.4
set pdrain {MPL PB MG1P D1P MG2P D2P MG3P D3P MG1N D1N MG2N D2N MG3N D3N}
proc prow_units {row} {
  if {$row == 0 || $row == 5} { return [lrepeat 26 MPL] }
  if {$row <= 2} {
    set left [concat {MPL MPL MG3P} [lrepeat 10 MG1P]]
  } else {
    set left [concat {MPL MPL} [lrepeat 4 MG3P] [lrepeat 7 MG2P]]
  }
  if {5 - $row <= 2} {
    set other [concat {MPL MPL MG3P} [lrepeat 10 MG1P]]
  } else {
    set other [concat {MPL MPL} [lrepeat 4 MG3P] [lrepeat 7 MG2P]]
  }
  set right {}
  foreach unit [lreverse $other] {
    lappend right [expr {$unit eq "MPL" ? $unit : "[string range $unit 0 end-1]N"}]
  }
  return [concat $left $right]
}
# track slot of each drain net in a row: PB runs the whole row, the groups share two slots
proc pslot {net} {
  return [dict get {PB 0 D1P 1 D2P 1 D1N 1 D2N 1 D3P 2 D3N 2} $net]
}
proc ptrack_y {yb net} { return [expr {$yb + 1.1 + 0.6 * [pslot $net]}] }
# PB rises on Metal3 left of the array, clear of the NMOS columns
proc pcolumn_x {net} {
  global XA
  return [expr {$XA - 6.3}]
}
# each group's drain drops to the steering row on Metal3 between two units of its block
set pdrop {D3P 2 D1P 7 D2P 9 D2N 16 D1N 18 D3N 22}
proc pdrop_x {net} {
  global XA PP pdrop
  return [expr {$XA + ([dict get $pdrop $net] + 1) * $PP + 9.96}]
}
set pright [expr {$XA + $pcols * $PP}]
proc well_rail {y} {
  global XA pright
  tap_rail nsd nsc [expr {$XA - 10.5}] [expr {$pright + 2.5}] $y
}

# ---------------------------------------------------------------- core
# The pair, the cascodes, the degeneration and MH, and the bias devices MD and MC, above
# the NMOS array. Below them runs one band of Metal2 tracks on a substrate tap.

set YC 58.0
set ctracks {SP CP OUTP OUTN CN SN}
proc ctrack_y {net} {
  global YC ctracks
  return [expr {$YC + 1.1 + 0.6 * [lsearch $ctracks $net]}]
}
# the outputs rise on Metal3 at the load row's two ends, OUTP on the left and OUTN on the right
set XOUTP 64.0
set XOUTN 262.0
set XP 100.0
set XMC2 92.5
set XMC1 250.0
substrate_rail $YC
hwire m2 [expr {[ncolumn_x SP] - 0.3}] [expr {$XP + 40.0}] [ctrack_y SP]
via 2 [ncolumn_x SP] [ctrack_y SP]
hwire m2 [expr {[ncolumn_x SN] - 0.3}] [expr {$XSN + 0.3}] [ctrack_y SN]
hwire m2 $XMC2 [expr {$XP + 40.0}] [ctrack_y CP]
hwire m2 $XP [expr {$XMC1 + 4.3}] [ctrack_y CN]
hwire m2 [expr {$XOUTP - 0.3}] [expr {$XMC2 + 4.0}] [ctrack_y OUTP]
hwire m2 $XMC1 [expr {$XOUTN + 0.3}] [ctrack_y OUTN]
via 2 $XOUTP [ctrack_y OUTP]
via 2 $XOUTN [ctrack_y OUTN]

# input pair: units of two 30/1 um fingers with the drain in the middle, D A B B A A B B A D
set ycore [expr {$YC + 4.4}]
set pairgate {INP INN}
set pairside {A {CN INP SP} B {CP INN SN}}
foreach {u kind} {0 D 1 A 2 B 3 B 4 A 5 A 6 B 7 B 8 A 9 D} {
  set x [expr {$XP + 4.0 * $u}]
  device sg13_hv_nmos PAIR$u $x $ycore w 30.0 l 1.0 nf 2 botc 0 viasrc 0 viadrn 0 viagate 0
  rect m1 [expr {$x + 0.36}] [expr {$ycore + 30.32}] [expr {$x + 2.70}] [expr {$ycore + 30.9}]
  if {$kind eq "D"} {
    foreach k {0 1 2} { vwire m1 [expr {$x + [strip_x n 1.0 $k]}] [expr {$YC + 0.3}] [expr {$ycore + 0.4}] 0.26 }
    rect m1 [expr {$x + 0.02}] [expr {$ycore + 29.8}] [expr {$x + 0.6}] [expr {$ycore + 30.9}]
    continue
  }
  lassign [dict get $pairside $kind] drain gate source
  foreach k {0 2} {
    set xs [expr {$x + [strip_x n 1.0 $k]}]
    vwire m1 $xs [ctrack_y $source] [expr {$ycore + 0.4}] 0.26
    via 1 $xs [ctrack_y $source]
  }
  set xd [expr {$x + [strip_x n 1.0 1]}]
  vwire m1 $xd [ctrack_y $drain] [expr {$ycore + 0.4}] 0.26
  via 1 $xd [ctrack_y $drain]
  set yg [expr {$ycore + 31.5 + 0.6 * [lsearch $pairgate $gate]}]
  vwire m1 $xd [expr {$ycore + 30.6}] $yg
  via 1 $xd $yg
}
foreach gate $pairgate {
  hwire m2 0.0 [expr {$XP + 36.0}] [expr {$ycore + 31.5 + 0.6 * [lsearch $pairgate $gate]}]
}

# cascodes: four 15/0.6 um fingers, sources on the even strips, drains on the odd ones
set yvc [expr {$ycore + 16.5}]
foreach {name x drain source} [list MC1 $XMC1 OUTN CN MC2 $XMC2 OUTP CP] {
  device sg13_hv_nmos $name $x $ycore w 15.0 l 0.6 nf 4 botc 0 viasrc 0 viadrn 0 viagate 0
  rect m1 [expr {$x + 0.36}] [expr {$ycore + 15.32}] [expr {$x + 3.86}] [expr {$ycore + 15.9}]
  for {set k 0} {$k <= 4} {incr k} {
    set net [expr {$k % 2 ? $drain : $source}]
    set xs [expr {$x + [strip_x n 0.6 $k]}]
    vwire m1 $xs [ctrack_y $net] [expr {$ycore + 0.4}] 0.26
    via 1 $xs [ctrack_y $net]
  }
  vwire m1 [expr {$x + 2.11}] [expr {$ycore + 15.6}] $yvc
  via 1 [expr {$x + 2.11}] $yvc
}
hwire m2 [expr {$XMC2 + 2.11}] [expr {$XMC1 + 2.4}] $yvc

# degeneration rows: RS_big halves interdigitated (A = RB1, B = RB2), then RS_small (C = RS1,
# D = RS2) and MH
set yres 65.0
rrow RB 36.0 $yres 2.0 1.0 8.5 16
rdummy RB 0
rdummy RB 15
rlink RB 1 1 {3 5}
rlink RB 1 1 {7 9}
rlink RB 1 1 {11 13}
rlink RB 1 2 {4 6}
rlink RB 1 2 {8 10}
rlink RB 1 2 {12 14}
rlink RB -1 1 {1 3}
rlink RB -1 1 {5 7}
rlink RB -1 1 {9 11}
rlink RB -1 1 {13 14}
rlink RB -1 2 {2 4}
rlink RB -1 2 {6 8}
rlink RB -1 2 {10 12}
rrow RSS 72.0 $yres 2.0 1.0 8.5 6
rdummy RSS 0
rdummy RSS 5
rlink RSS 1 2 {1 4}
rlink RSS 1 1 {2 3}
rlink RSS -1 2 {1 4}
rlink RSS -1 1 {2 3}
foreach {name p} {RB 0 RB 15 RSS 0} {
  vwire m1 [rx $name $p] [expr {$YC + 0.3}] [redge $name -1]
}
# the last dummy sits over the X1 and X2 straps, so it reaches VSS on Metal3
lassign [rexit RSS 5 -1] x y
vwire m3 $x [expr {$YC + 0.3}] $y
stack 1 3 $x [expr {$YC + 0.3}]

# SP and SN buses over the rows
set ysp [expr {[redge RB 1] + 2.6}]
set ysn [expr {[redge RB 1] + 3.2}]
hwire m2 [expr {[ncolumn_x SP] - 0.3}] [rx RSS 1] $ysp
hwire m2 [expr {[ncolumn_x SN] - 0.3}] [rx RSS 2] $ysn
via 2 [ncolumn_x SP] $ysp
via 2 [ncolumn_x SN] $ysn
rextension RB 1 1
via 1 [rx RB 1] [expr {[redge RB 1] + 0.3}]
vwire m2 [rx RB 1] [expr {[redge RB 1] + 0.3}] $ysp
lassign [rexit RB 2 1] x y
vwire m3 $x $y $ysn
via 2 $x $ysn
vwire m2 [rx RSS 1] [rlevel_y RSS 1 2] $ysp
stack 1 3 [rx RSS 2] [rlevel_y RSS 1 1]
vwire m3 [rx RSS 2] [rlevel_y RSS 1 1] $ysn
via 2 [rx RSS 2] $ysn

# MH between X1 (even strips) and X2 (odd strips), at the AC ground of RS_small
set XMH 85.0
device sg13_hv_nmos MH $XMH $yres w 10.0 l 0.6 nf 4 botc 0 viasrc 0 viadrn 0 viagate 0
rect m1 [expr {$XMH + 0.36}] [expr {$yres + 10.32}] [expr {$XMH + 3.86}] [expr {$yres + 10.9}]
set yx1 [rlevel_y RSS -1 2]
set yx2 [rlevel_y RSS -1 1]
hwire m2 [rx RSS 4] [expr {$XMH + [strip_x n 0.6 4]}] $yx1
hwire m1 [rx RSS 3] [expr {$XMH + [strip_x n 0.6 3]}] $yx2
for {set k 0} {$k <= 4} {incr k} {
  set xs [expr {$XMH + [strip_x n 0.6 $k]}]
  if {$k % 2} {
    vwire m1 $xs $yx2 [expr {$yres + 0.4}] 0.26
  } else {
    vwire m1 $xs [expr {$yres - 0.3}] [expr {$yres + 0.4}] 0.26
    via 1 $xs [expr {$yres - 0.3}]
    vwire m2 $xs [expr {$yres - 0.3}] $yx1
  }
}
set yh [expr {$yres + 11.6}]
vwire m1 [expr {$XMH + 2.11}] [expr {$yres + 10.6}] $yh
stack 1 3 [expr {$XMH + 2.11}] $yh
set yhport [expr {$yvc + 0.9}]
vwire m3 [expr {$XMH + 2.11}] $yh $yhport
via 2 [expr {$XMH + 2.11}] $yhport

# bias: MD lifts IB by one VGS above VNB, MC cascodes the leg MNL into PB
set ybias 84.0
set yvnb 82.3
set ynl 82.9
set ypb 83.5
set yib 95.1
device sg13_hv_nmos MD 34.0 $ybias w 4.0 l 2.0 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
rect m1 34.02 [expr {$ybias + 3.9}] 34.6 [expr {$ybias + 4.48}]
vwire m1 [expr {34.0 + [strip_x n 2.0 1]}] $yvnb [expr {$ybias + 0.4}] 0.26
via 1 [expr {34.0 + [strip_x n 2.0 1]}] $yvnb
hwire m2 [expr {[ncolumn_x VNB] - 0.3}] [expr {34.0 + [strip_x n 2.0 1]}] $yvnb
via 2 [ncolumn_x VNB] $yvnb
vwire m1 35.34 [expr {$ybias + 4.4}] $yib
via 1 35.34 $yib

device sg13_hv_nmos MC 40.0 $ybias w 8.5 l 2.0 nf 2 botc 0 viasrc 0 viadrn 0 viagate 0
rect m1 40.36 [expr {$ybias + 8.82}] 44.70 [expr {$ybias + 9.4}]
foreach k {0 2} {
  set xs [expr {40.0 + [strip_x n 2.0 $k]}]
  vwire m1 $xs $ynl [expr {$ybias + 0.4}] 0.26
  via 1 $xs $ynl
}
set xs [expr {40.0 + [strip_x n 2.0 1]}]
vwire m1 $xs $ypb [expr {$ybias + 0.4}] 0.26
via 1 $xs $ypb
hwire m2 [expr {[ncolumn_x NL] - 0.3}] [expr {40.0 + [strip_x n 2.0 2]}] $ynl
via 2 [ncolumn_x NL] $ynl
vwire m1 42.53 [expr {$ybias + 9.1}] $yib
via 1 42.53 $yib
hwire m2 0.0 42.53 $yib

# a substrate tap rail over the pair and the bias devices, joined to the ring's left side:
# the pair's active reaches 34 um above the rail under the core, and the kit's latch-up
# rule LU.b wants every part of N+Activ within 20 um of a substrate tie
tap_rail psd psc [expr {$XA - 11.0}] 146.0 95.6

# NMOS columns up to their last connection
vwire m3 [ncolumn_x SP] [nlowest SP] $ysp
vwire m3 [ncolumn_x SN] [ctrack_y SN] $ysn
via 2 [ncolumn_x SN] [ctrack_y SN]
vwire m3 $XSN [nlowest SN] [ctrack_y SN]
via 2 $XSN [ctrack_y SN]
vwire m3 [ncolumn_x NL] [nlowest NL] $ynl
vwire m3 [ncolumn_x VNB] [ntrack_y $YN VNB] $yvnb

# replica of the load drop: RRA (15 units) from VDD down to VC, then RRB (11 units) down
# to VREP, as one serpentine of long units right of the pair, with a dummy at each end
set YR 63.0
rrow RR 150.0 $YR 3.0 2.0 48.4 28
for {set p 1} {$p < 26} {incr p} {
  rjoin RR [expr {$p % 2 ? -1 : 1}] $p [expr {$p + 1}]
}
foreach p {0 27} {
  rdummy RR $p
  vwire m1 [rx RR $p] [expr {$YC + 0.3}] [redge RR -1]
}
set xvc [expr {([rx RR 15] + [rx RR 16]) / 2.0}]
stack 1 3 $xvc $YR
vwire m3 $xvc $YR $yvc
via 2 $xvc $yvc

# the dump switches MN sit in one row over the replica, just under the ring's top edge
set ymn [expr {[redge RR 1] + 1.3}]

# substrate ring around the NMOS array and the core
set ring_top [expr {$ymn + 3.0}]
ring psd psc [expr {$XA - 11.0}] -1.0 [expr {$nright + 3.0}] $ring_top

# ---------------------------------------------------------------- steering row
# MW steers group k to the output, MX holds it at the replica's level when it is dumped;
# both sit at the foot of the n-well, and MXR, which sets that level, stands beside them.
# MN, the NMOS that switches each dump to VSS, sits below the ring.

set YS [expr {$ring_top + 4.5}]
set YP [expr {$ring_top + 23.6}]
set stracks {OUTN OUTP D1P D2P D3P D1N D2N D3N}
set sgates {GS1 GS2 GS3 GB1 GB2 GB3}
proc strack_y {net} {
  global YS stracks
  return [expr {$YS + 0.5 + 0.6 * [lsearch $stracks $net]}]
}
set ysteer [expr {$YS + 5.8}]
# level where a strip that leaves the steering row changes to Metal2, under the tracks
set ydown [expr {$YS - 0.6}]
# gate lines at twice the track pitch, so that a switching line kicks its quiet neighbour
# less; the DC line VGX comes last, behind a VDD line that keeps GB3's edges off it
proc sgate_y {net} {
  global ysteer sgates
  return [expr {$ysteer + 4.0 + 1.2 * [lsearch [concat $sgates SHIELD VGX] $net]}]
}
# a PMOS of the steering row; strips of nets without a track are returned for the caller
proc steer_device {name x w l drain gate source} {
  global ysteer sreach stracks
  device sg13_hv_pmos $name $x $ysteer w $w l $l nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
  set loose {}
  foreach k {0 1} net [list $drain $source] {
    set xs [expr {$x + [strip_x p $l $k]}]
    if {$net ni $stracks} {
      lappend loose $net $xs
      continue
    }
    vwire m1 $xs [strack_y $net] [expr {$ysteer + 0.84}] 0.26
    via 1 $xs [strack_y $net]
    dict lappend sreach $net $xs
  }
  set xg [expr {$x + 0.62 + 0.34 + $l / 2.0}]
  vwire m1 $xg [expr {$ysteer + $w + 0.84}] [sgate_y $gate]
  via 1 $xg [sgate_y $gate]
  return $loose
}
# a strip taken down across both rings on Metal2 to y
proc strip_down {x y} {
  global ysteer ydown
  vwire m1 $x $ydown [expr {$ysteer + 0.84}] 0.26
  via 1 $x $ydown
  vwire m2 $x $ydown $y
}
# MN under its MX: the drain meets E from above, the gate takes GB on Metal3, and the source
# reaches the ring's top edge round the right of the device
proc dump_switch {name x xe gate} {
  global ymn ring_top
  device sg13_hv_nmos $name $x $ymn w 0.6 l 0.6 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
  strip_down $xe [expr {$ymn + 0.48}]
  via 1 $xe [expr {$ymn + 0.48}]
  rect m1 [expr {$x + 0.36}] [expr {$ymn + 0.92}] [expr {$x + 1.5}] [expr {$ymn + 1.6}]
  set xg [expr {$x + 1.2}]
  stack 1 3 $xg [expr {$ymn + 1.3}]
  vwire m3 $xg [expr {$ymn + 1.3}] [sgate_y $gate]
  via 2 $xg [sgate_y $gate]
  set xs [expr {$x + [strip_x n 0.6 1]}]
  vwire m1 $xs [expr {$ymn - 0.25}] [expr {$ymn + 0.4}] 0.26
  hwire m1 $xs [expr {$x + 2.2}] [expr {$ymn - 0.25}]
  vwire m1 [expr {$x + 2.2}] [expr {$ymn - 0.25}] [expr {$ring_top - 0.5}]
}
# each side's switches sit under its own half of the PMOS array
set sreach [dict create]
foreach side {P N} x0 {68.0 200.0} {
  set x $x0
  foreach k {1 2 3} w {2.5 1.75 1.25} {
    steer_device MW$k$side $x 1.2 0.5 OUT$side GS$k D$k$side
    set xmx [expr {$x + 3.2}]
    set loose [steer_device MX$k$side $xmx $w 0.5 E$k$side VGX D$k$side]
    dump_switch MN$k$side [expr {$xmx + 0.62}] [dict get $loose E$k$side] GB$k
    set x [expr {$x + 8.5}]
  }
}
set xsteer_end [expr {200.0 + 3 * 8.5}]
foreach net {D1P D2P D3P D1N D2N D3N} {
  set xs [concat [dict get $sreach $net] [pdrop_x $net]]
  hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [strack_y $net]
  via 2 [pdrop_x $net] [strack_y $net]
}
foreach net {OUTP OUTN} x [list $XOUTP $XOUTN] {
  set xs [concat [dict get $sreach $net] $x]
  hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [strack_y $net]
  via 2 $x [strack_y $net]
}
foreach net $sgates { hwire m2 0.0 $xsteer_end [sgate_y $net] }
hwire m2 [expr {$XA - 11.0}] $xsteer_end [sgate_y SHIELD]
via 1 [expr {$XA - 11.0}] [sgate_y SHIELD]

# MXR left of side N's switches, a diode whose drain joins its gate over the channel; its
# source drops to the replica's last unit
set XMXR 196.3
set loose [steer_device MXR $XMXR 1.0 0.5 VGX VGX VREP]
set xd [dict get $loose VGX]
rect m1 [expr {$xd - 0.13}] [expr {$ysteer + 1.3}] [expr {$XMXR + 1.3}] [expr {$ysteer + 1.92}]
set yrep [expr {[redge RR 1] + 0.3}]
strip_down [dict get $loose VREP] $yrep
hwire m2 [dict get $loose VREP] [rx RR 26] $yrep
rextension RR 26 1
via 1 [rx RR 26] $yrep

# VDD into the replica's first unit, from the n-well ring
rextension RR 1 1
via 1 [rx RR 1] $yrep
vwire m2 [rx RR 1] $yrep [expr {$ring_top + 2.5}]
via 1 [rx RR 1] [expr {$ring_top + 2.5}]

# VGX: the MCB column rises from the NMOS array to its line over the gate lines
set yvgx [sgate_y VGX]
vwire m3 [ncolumn_x VGX] [nlowest VGX] $yvgx
via 2 [ncolumn_x VGX] $yvgx
hwire m2 [expr {[ncolumn_x VGX] - 0.3}] [expr {$xsteer_end - 2.8}] $yvgx

# ---------------------------------------------------------------- PMOS array
# The leg MPL and the groups of both sides, in units of 3/8 um that share gate (PB) and
# source (VDD), inside the n-well. Each row has its well tap below, its drain tracks and its
# gate rail above; a dummy unit ends every row.

for {set row 0} {$row < $prows} {incr row} {
  set yb [expr {$YP + $row * $RP}]
  well_rail $yb
  set reach [unit_row p $yb [expr {$yb + 2.6}] $PP $pcols 8.0 [prow_units $row] $pdrain ptrack_y [expr {$yb + 6.95}]]
  dict for {net xs} $reach {
    if {$net eq "PB"} {
      hwire m2 [expr {[pcolumn_x PB] - 0.3}] [expr {$pright - 0.5}] [ptrack_y $yb PB]
      via 2 [pcolumn_x PB] [ptrack_y $yb PB]
    } else {
      lappend xs [pdrop_x $net]
      hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [ptrack_y $yb $net]
      via 2 [pdrop_x $net] [ptrack_y $yb $net]
      dict set ptop_row $net $yb
    }
  }
  hwire m1 [pcolumn_x PB] [expr {$pright - 1.0}] [expr {$yb + 6.95}]
  stack 1 3 [pcolumn_x PB] [expr {$yb + 6.95}]
}
set ptop [expr {$YP + $prows * $RP}]
foreach net {D1P D2P D3P D1N D2N D3N} {
  vwire m3 [pdrop_x $net] [strack_y $net] [ptrack_y [dict get $ptop_row $net] $net]
}
vwire m3 [pcolumn_x PB] $ypb [expr {$YP + ($prows - 1) * $RP + 6.95}]
hwire m2 [expr {[pcolumn_x PB] - 0.3}] [expr {40.0 + [strip_x n 2.0 1]}] $ypb
via 2 [pcolumn_x PB] $ypb

# ---------------------------------------------------------------- segment switches
# PMOS switches of 10/0.5 um fingers short the upper load segments; sources on the even
# strips, drains on the odd ones, which drop to one track per load tap.

set YM [expr {$ptop + 0.8}]
well_rail $YM
set mtracks {N1P N1N N2P N2N N3P N3N}
proc mtrack_y {net} {
  global YM mtracks
  return [expr {$YM + 1.1 + 0.6 * [lsearch $mtracks $net]}]
}
set yms [expr {$YM + 4.4}]
set ysg [expr {$yms + 11.9}]
set mgates {SG1 SG2 SG3}
foreach {name x nf gate drain} {
  MS3N 108.0 4 SG3 N3N  MS1P 122.0 8 SG1 N1P
  MS2P 145.0 6 SG2 N2P  MS2N 152.5 6 SG2 N2N
  MS1N 176.0 8 SG1 N1N  MS3P 196.0 4 SG3 N3P
} {
  device sg13_hv_pmos $name $x $yms w 10.0 l 0.5 nf $nf botc 0 viasrc 0 viadrn 0 viagate 0
  rect m1 [expr {$x + 0.98}] [expr {$yms + 10.76}] [expr {$x + 0.98 + ($nf - 1) * 0.88 + 0.46}] [expr {$yms + 11.3}]
  set xs {}
  for {set k 0} {$k <= $nf} {incr k} {
    set xk [expr {$x + [strip_x p 0.5 $k]}]
    if {$k % 2} {
      vwire m1 $xk [mtrack_y $drain] [expr {$yms + 0.84}] 0.26
      via 1 $xk [mtrack_y $drain]
      lappend xs $xk
    } else {
      vwire m1 $xk [expr {$YM + 0.3}] [expr {$yms + 0.84}] 0.26
    }
  }
  dict set mspan $drain $xs
  set yg [expr {$ysg + 1.2 * [lsearch $mgates $gate]}]
  set xg [expr {$x + [strip_x p 0.5 1]}]
  vwire m1 $xg [expr {$yms + 11.0}] $yg
  via 1 $xg $yg
}
foreach net $mgates { hwire m2 0.0 202.0 [expr {$ysg + 1.2 * [lsearch $mgates $net]}] }

# n-well and its ring
set well_top [expr {$ysg + 4.0}]
rect nwell [expr {$XA - 12.0}] [expr {$ring_top + 1.5}] [expr {$pright + 4.0}] [expr {$well_top + 0.5}]
ring nsd nsc [expr {$XA - 11.5}] [expr {$ring_top + 2.0}] [expr {$pright + 3.5}] $well_top

# ---------------------------------------------------------------- loads
# 34 units a side, ABBA interdigitated with a dummy at each end. With j = 0 at the left
# (unit q = j + 1 of the row), the A string takes j = 0, 3, 4, 7, 8, ... from OUTP at the
# left end to VDD at j = 67, and the B string j = 66, 65, 62, 61, ... from OUTN at the right
# end to VDD at j = 1. Both are tapped 12, 17 and 24 units from their output.

set YL [expr {$well_top + 3.0}]
rrow L 60.0 $YL 3.0 2.0 12.1 70
proc lq {j} { return [expr {$j + 1}] }
proc lstring {first second i} {
  return [expr {4 * ($i / 2) + ($i % 2 ? $second : $first)}]
}
for {set i 0} {$i < 33} {incr i} {
  set a0 [lq [lstring 0 3 $i]]; set a1 [lq [lstring 0 3 [expr {$i + 1}]]]
  set b0 [lq [lstring 1 2 $i]]; set b1 [lq [lstring 1 2 [expr {$i + 1}]]]
  if {$i % 2 == 0} {
    rlink L 1 2 [list $a0 $a1]
    rlink L 1 1 [list $b0 $b1]
  } else {
    rlink L -1 1 [list $a0 $a1]
    rlink L -1 2 [list $b0 $b1]
  }
}
rdummy L 0
rdummy L 69
foreach q [list 0 69 [lq 1] [lq 67]] {
  vwire m1 [rx L $q] [expr {$well_top - 0.5}] [expr {[redge L -1] + 0.1}]
}

# load taps to the switches, and the outputs
proc tap_down {x ytop net} {
  vwire m3 $x [mtrack_y $net] $ytop
  via 2 $x [mtrack_y $net]
  global mspan
  set xs [concat [dict get $mspan $net] $x]
  hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [mtrack_y $net]
}
foreach {net j0 j1 side level} {N1P 23 24 -1 1  N3P 47 48 -1 1  N2N 33 34 1 1} {
  set x [expr {([rx L [lq $j0]] + [rx L [lq $j1]]) / 2.0}]
  set y [rlevel_y L $side $level]
  stack 1 3 $x $y
  tap_down $x $y $net
}
foreach {net j side} {N1N 42 -1  N3N 18 -1  N2P 32 1} {
  set x [rx L [lq $j]]
  set y [rlevel_y L $side 2]
  via 2 $x $y
  tap_down $x $y $net
}
foreach {net j x} [list OUTP 0 $XOUTP OUTN 66 $XOUTN] {
  lassign [rexit L [lq $j] -1] xe ye
  vwire m3 $x [ctrack_y $net] $ye
}

# ---------------------------------------------------------------- RH
# H reaches MH's gate through three rhigh bars on the left edge, which slow the switch. H
# enters bar 0 at the top, and HS leaves bar 2 at the bottom on MH's gate line.

set yrh 70.0
rrow RH 4.0 $yrh 2.0 0.5 150.0 3 rhigh
rjoin RH -1 0 1
rjoin RH 1 1 2
set xh 1.5
lassign [rexit RH 0 1] x y
hwire m3 $xh $x $y
vwire m3 $xh $yhport $y
via 2 $xh $yhport
hwire m2 0.0 $xh $yhport
set y [expr {[redge RH -1] - 0.3}]
rextension RH 2 -1
via 1 [rx RH 2] $y
vwire m2 [rx RH 2] $y $yhport
hwire m2 [rx RH 2] [expr {$XMH + 2.11}] $yhport

# ---------------------------------------------------------------- ports

pin VSS m1 [expr {$XA - 11.0}] -1.0 [expr {$XA - 10.0}] 0.0
pin VDD m1 [expr {$XA - 11.5}] [expr {$well_top - 1.0}] [expr {$XA - 10.5}] $well_top
foreach {name y} [list INP [expr {$ycore + 31.5}] INN [expr {$ycore + 32.1}] IB $yib H $yhport] {
  pin $name m2 0.0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}
foreach name $sgates { pin $name m2 0.0 [expr {[sgate_y $name] - 0.15}] 1.0 [expr {[sgate_y $name] + 0.15}] }
foreach name $mgates {
  set y [expr {$ysg + 1.2 * [lsearch $mgates $name]}]
  pin $name m2 0.0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}
pin OUTP m3 [expr {$XOUTP - 0.15}] [expr {[ctrack_y OUTP] - 0.15}] [expr {$XOUTP + 0.15}] [expr {[ctrack_y OUTP] + 0.85}]
pin OUTN m3 [expr {$XOUTN - 0.15}] [expr {[ctrack_y OUTN] - 0.15}] [expr {$XOUTN + 0.15}] [expr {[ctrack_y OUTN] + 0.85}]

end_cell nakiva_stage
