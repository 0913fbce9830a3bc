# NAKIVA attenuator layout, drawn with the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/nakiva_att.tcl              (writes $env(LAYOUT_OUT)/nakiva_att.gds)

source [file join [file dirname [info script]] draw.tcl]
begin_cell nakiva_att

# ---------------------------------------------------------------- local helpers

# one MOS of nf fingers with its gate contacts on top (side 1) or at the bottom (side -1)
proc mos {kind name x y w l nf {side 1}} {
  if {$side > 0} {
    device sg13_hv_${kind}mos $name $x $y w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
  } else {
    device sg13_hv_${kind}mos $name $x $y w $w l $l nf $nf topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
  }
}
# x of strip k, and the ends of the strips
proc sx {kind l x k} { return [expr {$x + [strip_x $kind $l $k]}] }
proc strip_bottom {kind y} { return [expr {$y + [strip_y $kind]}] }
proc strip_top {kind y w} { return [expr {$y + $w + [strip_y $kind] - 0.14}] }

# a strip taken to a Metal2 track (or a rail, with no cut) below or above the device
proc drop {x y_track y_strip {cut 1}} {
  vwire m1 $x $y_track $y_strip 0.26
  if {$cut} { via 1 $x $y_track }
}

# TopVia1 between Metal5 and TopMetal1, centred at x y
proc topvia {x y} {
  rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
  rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
  rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}


# One row of one-finger units on a rail at yb: a unit is D (a dummy, all on the rail) or
# {name drain source}, with the rail's net given as RAIL. Drains and sources drop to their
# nets' tracks; every gate rises to the gate rail at ygate. Returns each net's strip positions.
proc unit_row {kind yb y x0 pitch w l units tracks ygate} {
  set reach [dict create]
  set gates {}
  set x $x0
  foreach unit $units {
    set wu $w
    if {[llength $unit] == 4} { set wu [lindex $unit 3] }
    set name [expr {$unit eq "D" ? "DUMMY[string toupper $kind][format %.0f [expr {$yb * 10}]]_[llength $gates]" : [lindex $unit 0]}]
    mos $kind $name $x $y $wu $l 1
    set xd [sx $kind $l $x 0]
    set xs [sx $kind $l $x 1]
    set yg [expr {$y + [gate_y $kind $wu]}]
    set ys [strip_bottom $kind $y]
    if {$unit eq "D"} {
      drop $xd [expr {$yb + 0.3}] [expr {$ys + 0.15}] 0
      drop $xs [expr {$yb + 0.3}] [expr {$ys + 0.15}] 0
      rect m1 [expr {$xs - 0.63}] [expr {$yg - 0.5}] [expr {$xs + 0.13}] [expr {$yg + 0.08}]
      lappend gates {}
    } else {
      foreach xk [list $xd $xs] net [lrange $unit 1 2] {
        if {$net eq "RAIL"} {
          drop $xk [expr {$yb + 0.3}] [expr {$ys + 0.15}] 0
        } else {
          drop $xk [dict get $tracks $net] [expr {$ys + 0.15}]
          dict lappend reach $net $xk
        }
      }
      set xg [expr {$x + ($kind eq "p" ? 0.62 : 0.0) + 0.34 + $l / 2.0}]
      vwire m1 $xg $yg $ygate
      lappend gates $xg
    }
    set x [expr {$x + $pitch}]
  }
  set xgs [lsearch -all -inline -not -exact $gates {}]
  dict set reach GATE $xgs
  return $reach
}

# ---------------------------------------------------------------- frame
set W 192.0
set H 214.5
ring psd psc 0.0 0.0 $W $H

# ---------------------------------------------------------------- rhigh bias chains
# RBP1..4 and RBN1..4 interdigitated as P N N P P N N P between two dummies, so that both
# chains share their centroid. Both gates leave at the top; gate_bias joins the two chains'
# far ends at the top right.

set YR 6.0
rrow RB 3.0 $YR 2.0 0.5 203.0 10 rhigh
rlink RB -1 1 {1 4}
rlink RB -1 1 {5 8}
rjoin RB -1 2 3
rjoin RB -1 6 7
rjoin RB 1 4 5
rlink RB 1 1 {3 6}
rjoin RB 1 7 8
foreach p {0 9} {
  rdummy RB $p
  vwire m1 [rx RB $p] 0.5 [expr {[redge RB -1] + 0.1}]
}

# ---------------------------------------------------------------- headroom string
# RH1..4 as one serpentine with a dummy at each end; both ends (headroom, triode) at the
# bottom, next to the NMOS rows.

rrow RH 25.0 $YR 2.0 0.5 134.3 6
rjoin RH 1 1 2
rjoin RH -1 2 3
rjoin RH 1 3 4
foreach p {0 5} {
  rdummy RH $p
  vwire m1 [rx RH $p] 0.5 [expr {[redge RH -1] + 0.1}]
}

# risers left of the NMOS rows
set XR 44.0
set col [dict create triode 37.8 headroom 38.6 replica 39.4 bias_p 40.2 ref_cas 41.0 IB 41.8 ib_low 42.6]
proc col_x {net} { global col; return [dict get $col $net] }
set XGB 23.0

lassign [rexit RH 1 -1] x y
vwire m3 $x 2.6 $y
via 2 $x 2.6
hwire m2 $x [col_x headroom] 2.6
via 2 [col_x headroom] 2.6
lassign [rexit RH 4 -1] x y
vwire m3 $x 3.4 $y
via 2 $x 3.4
hwire m2 $x [col_x triode] 3.4
via 2 [col_x triode] 3.4

# ---------------------------------------------------------------- NMOS bias rows
# 4/4 um units of the IB diode, its cascode, MREF, MREFC and MSINK; MPAIR and MTRIODE on
# their own row above. Each row has a substrate rail below, its tracks, and its gate rail.

set RAILR [expr {$W - 0.5}]
proc nrow_tracks {yb nets} {
  set tracks [dict create]
  foreach net $nets k {0 1 2 3} {
    if {$net ne ""} { dict set tracks $net [expr {$yb + 1.2 + 0.6 * $k}] }
  }
  return $tracks
}

set yb 2.0
tap_rail psd psc $XR $RAILR $yb
set t1 [nrow_tracks $yb {ib_low ref_cas gate_bias}]
set ygate1 [expr {$yb + 8.7}]
set reach [unit_row n $yb [expr {$yb + 3.6}] [expr {$XR + 1.0}] 5.6 4.0 4.0 \
  {D {MIB1 ib_low RAIL} {MIB2 ib_low RAIL} {MREF ref_cas RAIL} {MSINK gate_bias RAIL} {MIB3 ib_low RAIL} {MIB4 ib_low RAIL} D} \
  $t1 $ygate1]
set xg [dict get $reach GATE]
hwire m1 [col_x ib_low] [tcl::mathfunc::max {*}$xg] $ygate1
stack 1 3 [col_x ib_low] $ygate1
foreach net {ib_low ref_cas} {
  track [dict get $t1 $net] [concat [dict get $reach $net] [col_x $net]]
  via 2 [col_x $net] [dict get $t1 $net]
}
track [dict get $t1 gate_bias] [concat [dict get $reach gate_bias] $XGB]
via 2 $XGB [dict get $t1 gate_bias]

set yb 11.4
tap_rail psd psc $XR $RAILR $yb
set t2 [nrow_tracks $yb {IB ib_low bias_p ref_cas}]
set ygate2 [expr {$yb + 8.7}]
set reach [unit_row n $yb [expr {$yb + 3.6}] [expr {$XR + 1.0}] 5.6 4.0 4.0 \
  {D {MIBC1 IB ib_low} {MIBC2 IB ib_low} {MREFC bias_p ref_cas} {MIBC3 IB ib_low} {MIBC4 IB ib_low} D} \
  $t2 $ygate2]
set xg [dict get $reach GATE]
hwire m1 [col_x IB] [tcl::mathfunc::max {*}$xg] $ygate2
stack 1 3 [col_x IB] $ygate2
foreach net {IB ib_low bias_p ref_cas} {
  track [dict get $t2 $net] [concat [dict get $reach $net] [col_x $net]]
  via 2 [col_x $net] [dict get $t2 $net]
}
vwire m3 [col_x ib_low] [dict get $t1 ib_low] [dict get $t2 ib_low]
vwire m3 [col_x ref_cas] [dict get $t1 ref_cas] [dict get $t2 ref_cas]
vwire m3 [col_x IB] [dict get $t2 IB] $ygate2

# MPAIR copies the next stage's input device, MTRIODE trims the replica's drift; both gates
# sit on the replica
set yb 20.8
tap_rail psd psc $XR $RAILR $yb
set t3 [nrow_tracks $yb {replica headroom triode}]
set ygate3 [expr {$yb + 3.6 + 14.75 + 1.05}]
set reach [unit_row n $yb [expr {$yb + 3.6}] [expr {$XR + 1.0}] 4.0 14.75 1.0 \
  {{MPAIR replica headroom}} $t3 $ygate3]
set xg [dict get $reach GATE]
set reach2 [unit_row n $yb [expr {$yb + 3.6}] [expr {$XR + 6.0}] 4.0 0.5 2.6 \
  {{MTRIODE triode RAIL}} $t3 $ygate3]
set xg [concat $xg [dict get $reach2 GATE]]
hwire m1 [col_x replica] [tcl::mathfunc::max {*}$xg] $ygate3
stack 1 3 [col_x replica] $ygate3
foreach net {replica headroom triode} {
  set xs [concat [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}] \
                 [expr {[dict exists $reach2 $net] ? [dict get $reach2 $net] : {}}] [col_x $net]]
  track [dict get $t3 $net] $xs
  via 2 [col_x $net] [dict get $t3 $net]
}
vwire m3 [col_x headroom] 2.6 [dict get $t3 headroom]
vwire m3 [col_x triode] 3.4 [dict get $t3 triode]

# ---------------------------------------------------------------- PMOS sources
# MSP and MSN as nine 14.9/4 um units each, interdigitated about MPREF in the middle, with
# MPREP's two units and a dummy at each end, in one VDD well.

set YP 43.0
set pt [dict create tap0_p [expr {$YP + 1.1}] tap0_n [expr {$YP + 1.7}] bias_p [expr {$YP + 2.3}] replica [expr {$YP + 2.9}]]
set yprow [expr {$YP + 3.2}]
set ypgate [expr {$yprow + 14.9 + 0.84 + 0.7}]
set units {D {MPREP1 replica RAIL 10.0}}
foreach side {P N N P P N N P P} k {1 2 3 4 5 6 7 8 9} { lappend units [list MS${side}_$k tap0_[string tolower $side] RAIL] }
lappend units {MPREF bias_p RAIL 10.0}
foreach side {N N P P N N P P N} k {10 11 12 13 14 15 16 17 18} { lappend units [list MS${side}_$k tap0_[string tolower $side] RAIL] }
lappend units {MPREP2 replica RAIL 10.0} D
set XP [expr {$XR + 1.0}]
set PITCHP 6.2
set reach [unit_row p $YP $yprow $XP $PITCHP 14.9 4.0 $units $pt $ypgate]
set xpend [expr {$XP + [llength $units] * $PITCHP}]
tap_rail nsd nsc [expr {$XR + 0.5}] [expr {$xpend + 0.5}] $YP
rect nwell $XR [expr {$YP - 0.6}] [expr {$xpend + 1.0}] [expr {$ypgate + 0.7}]
set xg [dict get $reach GATE]
hwire m1 [col_x bias_p] [tcl::mathfunc::max {*}$xg] $ypgate
stack 1 3 [col_x bias_p] $ypgate
vwire m3 [col_x bias_p] [dict get $t2 bias_p] $ypgate
vwire m3 [col_x replica] [dict get $t3 replica] [dict get $pt replica]
foreach net {bias_p replica} {
  track [dict get $pt $net] [concat [dict get $reach $net] [col_x $net]]
  via 2 [col_x $net] [dict get $pt $net]
}

# ---------------------------------------------------------------- followers
# MFP and MFN as two 13/1 um units each, P N N P, in three wells, each well tied to its
# follower's source; MSHIFT in a fourth well on the replica. Drains go to VSS on Metal2.

set YS [expr {$ypgate + 1.7}]
tap_rail psd psc $XR $RAILR $YS
set YF [expr {$YS + 2.2}]
set yfdev [expr {$YF + 1.4}]
set ydrain [expr {$YF + 1.0}]
set ygn [expr {$yfdev + 13.0 + 1.6}]
set ygp [expr {$ygn + 0.8}]
set XT0P 48.0
set XT0N 93.0
# a well with its tap rail and its devices
proc island {x0 devices} {
  global YF yfdev
  set n [llength $devices]
  set x1 [expr {$x0 + $n * 3.4 - 0.48}]
  rect nwell [expr {$x0 - 0.4}] [expr {$YF - 0.6}] [expr {$x1 + 0.4}] [expr {$yfdev + 14.24 + 0.4}]
  tap_rail nsd nsc $x0 $x1 $YF
  set x $x0
  foreach d $devices {
    lassign $d name w
    mos p $name $x $yfdev $w 1.0 1
    set x [expr {$x + 3.4}]
  }
}
set followers {}
set xi 46.0
foreach {well devices} {P {MFP_1} N {MFN_1 MFN_2} P {MFP_2}} {
  island $xi [lmap d $devices {list $d 13.0}]
  set x $xi
  foreach d $devices {
    lappend followers [list $d $x $well]
    set x [expr {$x + 3.4}]
  }
  set xi [expr {$xi + [llength $devices] * 3.4 - 0.48 + 2.8}]
}
set drains {}
foreach f $followers {
  lassign $f name x well
  set xd [sx p 1.0 $x 0]
  set xs [sx p 1.0 $x 1]
  drop $xs [expr {$YF + 0.3}] [expr {[strip_bottom p $yfdev] + 0.15}] 0
  drop $xd $ydrain [expr {[strip_bottom p $yfdev] + 0.15}]
  lappend drains $xd
  set xg [expr {$x + 0.62 + 0.34 + 0.5}]
  set yg [expr {$yfdev + [gate_y p 13.0]}]
  set ygl [expr {$well eq "P" ? $ygp : $ygn}]
  vwire m1 $xg $yg $ygl
  via 1 $xg $ygl
  dict lappend fgate $well $xg
}
# drains to the substrate rail between the first two wells
set xvss 50.3
track $ydrain [concat $drains $xvss]
vwire m2 $xvss [expr {$YS + 0.3}] $ydrain
via 1 $xvss [expr {$YS + 0.3}]

# sources: both P wells to tap0_p, the N well to tap0_n
lassign [lindex $followers 0] name xpa
lassign [lindex $followers 3] name xpb
lassign [lindex $followers 1] name xna
set yrail [expr {$YF + 0.3}]
stack 1 3 $XT0P $yrail
set xtp [expr {$xpb + 2.0}]
stack 1 3 $xtp $yrail
vwire m3 $xtp [dict get $pt tap0_p] $yrail
via 2 $xtp [dict get $pt tap0_p]
set xtn [expr {$xna + 5.0}]
stack 1 3 $xtn $yrail
vwire m3 $xtn [dict get $pt tap0_n] $yrail
via 2 $xtn [dict get $pt tap0_n]
dict lappend reach tap0_n $xtn

# MSHIFT: a diode from the replica down to gate_bias, in a well on the replica
set xsh [expr {$xpb + 6.2}]
rect nwell [expr {$xsh - 0.4}] [expr {$YF - 0.6}] [expr {$xsh + 2.92 + 0.4}] [expr {$yfdev + 1.86 + 1.24 + 0.4}]
tap_rail nsd nsc $xsh [expr {$xsh + 2.92}] $YF
mos p MSHIFT $xsh $yfdev 1.86 1.0 1
set xd [sx p 1.0 $xsh 0]
set xs [sx p 1.0 $xsh 1]
drop $xs [expr {$YF + 0.3}] [expr {[strip_bottom p $yfdev] + 0.15}] 0
set yg [expr {$yfdev + [gate_y p 1.86]}]
rect m1 [expr {$xd - 0.13}] [expr {$yg - 0.5}] [expr {$xd + 0.63}] [expr {$yg + 0.08}]
set xg [expr {$xsh + 1.46}]
set ygb [expr {$yg + 1.2}]
vwire m1 $xg $yg $ygb
via 1 $xg $ygb
hwire m2 $XGB $xg $ygb
via 2 $XGB $ygb
set xrep [expr {$xsh + 1.46}]
stack 1 3 $xrep $yrail
vwire m3 $xrep [dict get $pt replica] $yrail
via 2 $xrep [dict get $pt replica]
dict lappend reach replica $xrep
track [dict get $pt replica] [concat [dict get $reach replica] [col_x replica]]

# gate lines
track $ygp [concat [dict get $fgate P] 64.0]
track $ygn [concat [dict get $fgate N] 59.8]

# tap0 from the PMOS row's tracks
foreach net {tap0_p tap0_n} x [list $XT0P $XT0N] {
  track [dict get $pt $net] [concat [dict get $reach $net] $x]
  via 2 $x [dict get $pt $net]
}

# ---------------------------------------------------------------- string
# RP1..8 from tap0_p at the left end and RN1..8 from tap0_n at the right end, interleaved
# unit by unit between two dummies. The halves run in opposite directions, so each pair
# RPk, RNk straddles the row's centre and a linear gradient leaves every tap ratio alone.
# P links are on Metal1 straps, N links on Metal2; mid joins both far ends on Metal4.

set YST 97.0
rrow S 44.0 $YST 3.0 2.0 35.5 18
foreach link {{1 3} {5 7} {9 11} {13 15}} { rlink S -1 1 $link }
foreach link {{3 5} {7 9} {11 13}} { rlink S 1 1 $link }
foreach link {{16 14} {12 10} {8 6} {4 2}} { rlink S -1 2 $link }
foreach link {{14 12} {10 8} {6 4}} { rlink S 1 2 $link }
foreach p {0 17} {
  rdummy S $p
  lassign [rexit S $p -1] x y
  vwire m3 $x [expr {$YS + 0.3}] $y
  stack 1 3 $x [expr {$YS + 0.3}]
}
foreach p {2 15} {
  rextension S $p 1
  stack 1 4 [rx S $p] [expr {[redge S 1] + 0.3}]
}
hwire m4 [rx S 2] [rx S 15] [expr {[redge S 1] + 0.3}]

# ---------------------------------------------------------------- tap switches and default tap
# One column a device pair, NMOS below and PMOS above: the tap switches of both sides tap by
# tap, then the default-tap gates. Every drain and source drops to a track of its net under
# the NMOS row or rises to one over the PMOS row; gates meet the select lines between the
# rows. Risers at the right join the two sets of tracks.

set XB 102.0
set YNR 96.4
set ylow0 [expr {$YNR + 1.2}]
set lowtracks {tap3_selb tap3_sel selb_n2 selb_n1 sel_n OUTN OUTP tap3_n tap3_p tap2_n tap2_p tap1_n tap1_p tap0_n tap0_p}
proc ylow {net} { global ylow0 lowtracks; return [expr {$ylow0 + 0.6 * [lsearch $lowtracks $net]}] }
set ynd [expr {[ylow tap0_p] + 0.6}]
set yg0 [expr {$ynd + 4.55 + 0.85}]
set glines {T0 T1 T2 T3 T3B T0B T1B T2B tap3_sel tap3_selb}
proc yline {net} { global yg0 glines; return [expr {$yg0 + 0.8 * [lsearch $glines $net]}] }
set ypd [expr {[yline tap3_selb] + 1.8}]
set yhigh0 [expr {$ypd + 8.55 + 0.7}]
set hightracks {selb_p sel_p1 sel_p2 tap3_selb tap3_sel OUTN OUTP tap3_n tap3_p tap2_n tap2_p tap1_n tap1_p tap0_n tap0_p}
proc yhigh {net} { global yhigh0 hightracks; return [expr {$yhigh0 + 0.6 * [lsearch $hightracks $net]}] }
set YVR [expr {[yhigh tap0_p] + 0.6}]

# columns: {nmos: name w nf drain gate source} {pmos: name w nf drain gate source}
set columns {}
foreach k {0 1 2 3} {
  foreach side {P N} {
    set s [string tolower $side]
    set gn [expr {$k < 3 ? "T$k" : "tap3_sel"}]
    set gp [expr {$k < 3 ? "T${k}B" : "tap3_selb"}]
    lappend columns [list [list MT${k}N$side 4.0 2 OUT$side $gn tap${k}_$s] [list MT${k}P$side 8.0 2 OUT$side $gp tap${k}_$s]]
  }
}
lappend columns \
  {{MSEL1N 1.0 1 tap3_sel T3B sel_n} {MSEL1P 1.0 1 tap3_sel T3B VDD}} \
  {{MSEL2N 1.0 1 sel_n T0 VSS} {MSEL2P 2.0 1 sel_p1 T0 VDD}} \
  {{MSEL3N 1.0 1 sel_n T1 VSS} {MSEL3P 2.0 1 sel_p2 T1 sel_p1}} \
  {{MSEL4N 1.0 1 sel_n T2 VSS} {MSEL4P 2.0 1 tap3_sel T2 sel_p2}} \
  {{MSELB1N 1.0 1 tap3_selb T3 VSS} {MSELB1P 2.0 1 selb_p T3 VDD}} \
  {{MSELB2N 2.0 1 tap3_selb T0B selb_n1} {MSELB2P 1.0 1 tap3_selb T0B selb_p}} \
  {{MSELB3N 2.0 1 selb_n1 T1B selb_n2} {MSELB3P 1.0 1 tap3_selb T1B selb_p}} \
  {{MSELB4N 2.0 1 selb_n2 T2B VSS} {MSELB4P 1.0 1 tap3_selb T2B selb_p}}

set lowreach [dict create]
set highreach [dict create]
set linereach [dict create]
set x $XB
foreach column $columns {
  lassign $column nm pm

  # NMOS, gate on top
  lassign $nm name w nf drain gate source
  mos n $name $x $ynd $w 0.6 $nf 1
  set ys [expr {[strip_bottom n $ynd] + 0.15}]
  for {set k 0} {$k <= $nf} {incr k} {
    set net [expr {$k % 2 ? $source : $drain}]
    if {$nf == 2} { set net [expr {$k == 1 ? $drain : $source}] }
    set xk [sx n 0.6 $x $k]
    if {$net eq "VSS"} {
      drop $xk [expr {$YNR + 0.3}] $ys 0
    } else {
      drop $xk [ylow $net] $ys
      dict lappend lowreach $net $xk
    }
  }
  set yp [expr {$ynd + $w + 0.32}]
  rect m1 [expr {$x + 0.36}] $yp [expr {$x + ($nf == 2 ? 1.90 : 0.92)}] [expr {$yp + 0.48}]
  set xg [expr {$x + 0.64}]
  vwire m1 $xg [expr {$yp + 0.3}] [yline $gate]
  via 1 $xg [yline $gate]
  dict lappend linereach $gate $xg

  # PMOS, gate at the bottom, shifted right so that its gate wire clears the NMOS one
  lassign $pm name w nf drain gate source
  set xp [expr {$x + 0.6}]
  mos p $name $xp $ypd $w 0.5 $nf -1
  set yt [expr {[strip_top p $ypd $w] - 0.15}]
  for {set k 0} {$k <= $nf} {incr k} {
    set net [expr {$k % 2 ? $source : $drain}]
    if {$nf == 2} { set net [expr {$k == 1 ? $drain : $source}] }
    set xk [sx p 0.5 $xp $k]
    if {$net eq "VDD"} {
      drop $xk [expr {$YVR + 0.3}] $yt 0
    } else {
      drop $xk [yhigh $net] $yt
      dict lappend highreach $net $xk
    }
  }
  rect m1 [expr {$xp + 0.98}] [expr {$ypd + 0.32}] [expr {$xp + ($nf == 2 ? 2.32 : 1.44)}] [expr {$ypd + 0.48}]
  set xg [expr {$xp + ($nf == 2 ? 2.09 : 1.21)}]
  vwire m1 $xg [expr {$ypd + 0.4}] [yline $gate]
  via 1 $xg [yline $gate]
  dict lappend linereach $gate $xg

  set x [expr {$x + 4.0}]
}
set xbend $x

# wells and rails of the block
tap_rail psd psc [expr {$XB - 1.5}] $RAILR $YNR
set XVDD 187.0
tap_rail nsd nsc [expr {$XB - 1.0}] [expr {$XVDD + 0.5}] $YVR
rect nwell [expr {$XB - 1.5}] [expr {$ypd - 0.4}] [expr {$XVDD + 1.0}] [expr {$YVR + 1.2}]

# risers between the tracks under and over the block
set risers {tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n OUTP OUTN tap3_sel tap3_selb}
proc xriser {net} { global xbend risers; return [expr {$xbend + 1.0 + 0.8 * [lsearch $risers $net]}] }
foreach net $risers {
  set xr [xriser $net]
  vwire m3 $xr [ylow $net] [yhigh $net]
  via 2 $xr [ylow $net]
  via 2 $xr [yhigh $net]
  dict lappend lowreach $net $xr
  dict lappend highreach $net $xr
}
foreach net {tap3_sel tap3_selb} {
  via 2 [xriser $net] [yline $net]
  dict lappend linereach $net [xriser $net]
}

# taps from the string down or up to their tracks
lassign [rexit S 1 1] x y
vwire m3 $XT0P [dict get $pt tap0_p] $y
via 2 $XT0P [ylow tap0_p]
dict lappend lowreach tap0_p $XT0P
lassign [rexit S 16 1] x y
vwire m3 $XT0N [dict get $pt tap0_n] $y
via 2 $XT0N [ylow tap0_n]
dict lappend lowreach tap0_n $XT0N
foreach {net p side level} {tap1_p 7 1 1  tap2_p 11 1 1  tap3_p 13 -1 1  tap1_n 10 1 2  tap2_n 6 1 2  tap3_n 4 -1 2} {
  set x [rx S $p]
  set y [rlevel_y S $side $level]
  if {$level == 1} { stack 1 3 $x $y } else { via 2 $x $y }
  vwire m3 $x $y [ylow $net]
  via 2 $x [ylow $net]
  dict lappend lowreach $net $x
}

dict for {net xs} $lowreach { track [ylow $net] $xs }
dict for {net xs} $highreach { track [yhigh $net] $xs }
foreach net $glines {
  set xs [dict get $linereach $net]
  if {$net ni {tap3_sel tap3_selb}} { lappend xs [expr {$W - 2.0}] }
  track [yline $net] $xs
}
foreach net {OUTP OUTN} { hwire m2 [xriser $net] [expr {$W - 2.0}] [ylow $net] }

# VDD from the PMOS row's rail up to the block's rail
stack 1 3 $XVDD [expr {$YP + 0.3}]
stack 1 3 $XVDD [expr {$YVR + 0.3}]
vwire m3 $XVDD [expr {$YP + 0.3}] [expr {$YVR + 0.3}]

# ---------------------------------------------------------------- coupling capacitors
# Each coupling is four 15.88 um units in a 2 x 2 block; the blocks stand side by side
# inside a ring of Metal5 on VSS with a bar between them, so that both see the same edges.
# The top plates (TopMetal1) leave sideways to their inputs, the bottom plates (Metal5) drop
# to Metal4 on tabs: at the bottom to the followers, at the top to the rhigh chains.

set UC 17.08
set YC 168.0
set XCP 46.0
set XCN [expr {$XCP + 2 * $UC + 4.0}]
foreach {side x0} [list P $XCP N $XCN] {
  for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
      device cap_cmim CC$side[expr {2 * $j + $i + 1}] [expr {$x0 + $i * $UC}] [expr {$YC + $j * $UC}] w 15.88 l 15.88
    }
  }
  rect m6 [expr {$x0 + 0.8}] [expr {$YC + 0.8}] [expr {$x0 + 2 * $UC - 0.8}] [expr {$YC + 2 * $UC - 0.8}]
}
set ycap_top [expr {$YC + 2 * $UC}]
set xring0 [expr {$XCP - 3.0}]
set xring1 [expr {$XCN + 2 * $UC + 3.0}]
set yring0 [expr {$YC - 3.0}]
set yring1 [expr {$ycap_top + 3.0}]
foreach {a b c d} [list $xring0 $yring0 $xring1 [expr {$yring0 + 1.0}]  $xring0 [expr {$yring1 - 1.0}] $xring1 $yring1 \
                        $xring0 $yring0 [expr {$xring0 + 1.0}] $yring1  [expr {$xring1 - 1.0}] $yring0 $xring1 $yring1] {
  rect m5 $a $b $c $d
}
set xbar [expr {$XCP + 2 * $UC + 2.0}]
rect m5 [expr {$xbar - 0.5}] $yring0 [expr {$xbar + 0.5}] $yring1
set xvss_cap [expr {$xring1 - 8.0}]
stack 1 5 $xvss_cap [expr {$yring1 - 0.5}]
vwire m1 $xvss_cap [expr {$yring1 - 0.5}] [expr {$H - 0.5}]

# inputs
set yin [expr {$YC + $UC}]
set xinp [expr {$xring0 - 3.5}]
hwire m6 $xinp [expr {$XCP + 1.0}] $yin 2.0
topvia $xinp $yin
stack 2 5 $xinp $yin
set xinn [expr {$xring1 + 3.5}]
hwire m6 [expr {$XCN + 2 * $UC - 1.0}] $xinn $yin 2.0
topvia $xinn $yin
stack 2 5 $xinn $yin

# bottom-plate tabs
proc tab {x edge side} {
  rect m5 [expr {$x - 0.4}] [expr {min($edge, $edge + $side * 1.2)}] [expr {$x + 0.4}] [expr {max($edge, $edge + $side * 1.2)}]
  via 4 $x [expr {$edge + $side * 0.8}]
  return [expr {$edge + $side * 0.8}]
}
# gate_p and gate_n run apart, because the coupling between them counts twice for the
# differential signal and adds straight to the coupling's capacitive divider
set XGP 98.5
set XGN 106.0
set ygp4 [expr {$ygp + 3.0}]
set ytab [tab [expr {$XCP + $UC}] $YC -1]
hwire m4 [expr {$XCP + $UC}] $XGP $ytab
vwire m4 $XGP $ytab $ygp4
hwire m4 64.0 $XGP $ygp4
vwire m4 64.0 $ygp4 $ygp
stack 2 4 64.0 $ygp
set ytab [tab [expr {$XCN + 1.5 * $UC}] $YC -1]
hwire m4 $XGN [expr {$XCN + 1.5 * $UC}] $ytab
vwire m4 $XGN $ytab $ygn
hwire m4 59.8 $XGN $ygn
stack 2 4 59.8 $ygn

# to the rhigh chains' tops
set ygp_top [expr {[redge RB 1] - 2.3}]
set ygn_top [expr {$H - 1.7}]
set ytab [tab [expr {$XCP + 4.0}] $ycap_top 1]
vwire m4 [expr {$XCP + 4.0}] $ytab $ygp_top
hwire m4 [rx RB 1] [expr {$XCP + 4.0}] $ygp_top
set ytab [tab [expr {$XCN + $UC}] $ycap_top 1]
vwire m4 [expr {$XCN + $UC}] $ytab $ygn_top
hwire m4 [rx RB 2] [expr {$XCN + $UC}] $ygn_top
lassign [rexit RB 1 1] x y
vwire m3 $x $ygp_top $y
via 3 $x $ygp_top
lassign [rexit RB 2 1] x y
vwire m3 $x $y $ygn_top
via 3 $x $ygn_top

# gate_bias from the chains' far ends down the gap between the resistor columns
lassign [rexit RB 8 1] x y
hwire m3 $x $XGB $y
vwire m3 $XGB [dict get $t1 gate_bias] $y

# ---------------------------------------------------------------- ports

pin VSS m1 0.0 0.0 1.0 1.0
pin VDD m1 [expr {$XR + 0.5}] $YP [expr {$XR + 1.5}] [expr {$YP + 0.6}]
pin IB m3 [expr {[col_x IB] - 0.15}] [expr {$ygate2 - 0.15}] [expr {[col_x IB] + 0.15}] [expr {$ygate2 + 0.85}]
pin INP m3 [expr {$xinp - 0.15}] [expr {$yin - 0.15}] [expr {$xinp + 0.15}] [expr {$yin + 0.85}]
pin INN m3 [expr {$xinn - 0.15}] [expr {$yin - 0.15}] [expr {$xinn + 0.15}] [expr {$yin + 0.85}]
foreach name {T0 T0B T1 T1B T2 T2B T3 T3B} {
  pin $name m2 [expr {$W - 3.0}] [expr {[yline $name] - 0.15}] [expr {$W - 2.0}] [expr {[yline $name] + 0.15}]
}
foreach name {OUTP OUTN} {
  pin $name m2 [expr {$W - 3.0}] [expr {[ylow $name] - 0.15}] [expr {$W - 2.0}] [expr {[ylow $name] + 0.15}]
}

end_cell nakiva_att
