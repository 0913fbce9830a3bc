# NAKIVA output buffer layout, drawn with the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/nakiva_buf.tcl              (writes $env(LAYOUT_OUT)/nakiva_buf.gds)

source [file join [file dirname [info script]] draw.tcl]
begin_cell nakiva_buf

# a TopVia1 from Metal5 up to TopMetal1, centred at x y
proc topvia {x y} {
  rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
  rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}


# cell outline
set W 192.0
set H 185.5

# ---------------------------------------------------------------- replica load
# 51 units of the stage's load unit (rppd 2 x 12.1 um) in one serpentine from VDD at the
# bottom of unit 1 to replica_in at the top of unit 51, with a dummy at each end on VSS.

set YL 4.0
rrow RL 30.0 $YL 3.0 2.0 12.1 53
for {set p 1} {$p < 51} {incr p} {
  rjoin RL [expr {$p % 2 ? 1 : -1}] $p [expr {$p + 1}]
}
foreach p {0 52} {
  rdummy RL $p
  vwire m1 [rx RL $p] 0.5 [expr {[redge RL -1] + 0.1}]
}

# VDD enters under the row
set yvdd 2.3
rextension RL 1 -1
via 1 [rx RL 1] [expr {[redge RL -1] - 0.3}]
vwire m2 [rx RL 1] $yvdd [expr {[redge RL -1] - 0.3}]

# ---------------------------------------------------------------- mirror
# MREF1 (the IB diode), MDROP1 (the load-drop copy) and MGATE1 (the replica's sink) in
# units of 80/20 um, DROP REF GATE REF DROP, so that the three share one centroid. The
# gates join on one Metal1 strap at the top, which MREF1's drains meet; sources drop to the
# tap rail and the other drains to their tracks below the row. A unit's active is 80 um
# tall, and the kit's latch-up rule LU.b wants every part of N+Activ within 20 um of a
# substrate tie, so a tap column rises from the rail beside every unit, 0.6 um from the
# units' active and so 0.33 um outside their thick oxide.

set XM 30.0
set YM 27.0
set PM 22.48
set ytap 19.6
set yrin 21.0
set yrgate 21.6
tap_rail psd psc 28.6 [expr {$W - 0.5}] $ytap
# the columns start at the rail's top edge, so that their contacts stay apart from the
# rail's: Magic cuts no contact where the two contact areas overlap
set ycolumn [expr {$YM + 79.5}]
foreach x [list [expr {$XM - 1.2}] {*}[lmap u {1 2 3 4} {expr {$XM + $u * $PM - 1.2}}] \
    [expr {$XM + 4 * $PM + 21.28}]] {
  tap_column psd psc $x [expr {$ytap + 0.6}] $ycolumn
}
set munits {MDROP1_0 MREF1_0 MGATE1 MREF1_1 MDROP1_1}
set mdrain {MDROP1_0 replica_in MREF1_0 IB MGATE1 replica_gate MREF1_1 IB MDROP1_1 replica_in}
set ystrap [expr {$YM + 80.32}]
foreach name $munits u {0 1 2 3 4} {
  set x [expr {$XM + $u * $PM}]
  device sg13_hv_nmos $name $x $YM w 80.0 l 20.0 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
  set kd [expr {$u < 3 ? 1 : 0}]
  set xd [expr {$x + [strip_x n 20.0 $kd]}]
  set xs [expr {$x + [strip_x n 20.0 [expr {1 - $kd}]]}]
  vwire m1 $xs [expr {$ytap + 0.3}] [expr {$YM + 0.4}] 0.26
  set net [dict get $mdrain $name]
  if {$net eq "IB"} {
    vwire m1 $xd [expr {$YM + 79.8}] [expr {$ystrap + 0.3}] 0.26
    continue
  }
  set y [expr {$net eq "replica_in" ? $yrin : $yrgate}]
  vwire m1 $xd $y [expr {$YM + 0.4}] 0.26
  via 1 $xd $y
  dict lappend mreach $net $xd
}
rect m1 [expr {$XM + 0.36}] $ystrap [expr {$XM + 4 * $PM + 20.32}] [expr {$ystrap + 0.58}]

# ---------------------------------------------------------------- followers
# NMOS row: the pull-up followers in halves of six 2/0.45 um fingers, common-centroid about
# the replica finger MUPR1 in the middle, D P N R N P D, with a dummy at each end. Drains
# (even strips) take VDD, sources (odd strips) their output, each on a Metal2 track below.

set XF 145.0
set YNR 80.0
set ntrack [dict create OUTP [expr {$YNR - 0.8}] OUTN [expr {$YNR - 1.4}] replica_out [expr {$YNR - 2.0}] VDD [expr {$YNR - 2.6}]]
set ngate [dict create INP [expr {$YNR + 3.6}] replica_in [expr {$YNR + 4.2}] INN [expr {$YNR + 4.8}]]
set nrail [expr {$YNR - 4.0}]
set nunits {
  DUMMY_N0 1 -        -
  MUPP1_0  6 INP      OUTP
  MUPN1_0  6 INN      OUTN
  MUPR1    1 replica_in replica_out
  MUPN1_1  6 INN      OUTN
  MUPP1_1  6 INP      OUTP
  DUMMY_N1 1 -        -
}
set x $XF
foreach {name nf gate source} $nunits {
  device sg13_hv_nmos $name $x $YNR w 2.0 l 0.45 nf $nf botc 0 viasrc 0 viadrn 0 viagate 0
  set width [expr {0.3 + $nf * 0.83}]
  if {$gate eq "-"} {
    rect m1 [expr {$x + 0.02}] [expr {$YNR + 2.0}] [expr {$x + 1.11}] [expr {$YNR + 2.9}]
    foreach k {0 1} {
      vwire m1 [expr {$x + [strip_x n 0.45 $k]}] [expr {$nrail + 0.3}] [expr {$YNR + 2.2}] 0.26
    }
  } else {
    rect m1 [expr {$x + 0.36}] [expr {$YNR + 2.32}] [expr {$x + 0.77 + ($nf - 1) * 0.83}] [expr {$YNR + 2.9}]
    for {set k 0} {$k <= $nf} {incr k} {
      set net [expr {$k % 2 ? $source : "VDD"}]
      set xs [expr {$x + [strip_x n 0.45 $k]}]
      vwire m1 $xs [dict get $ntrack $net] [expr {$YNR + 0.4}] 0.26
      via 1 $xs [dict get $ntrack $net]
      dict lappend nreach $net $xs
    }
    set xg [expr {$x + $width / 2.0}]
    vwire m1 $xg [expr {$YNR + 2.6}] [dict get $ngate $gate]
    via 1 $xg [dict get $ngate $gate]
    dict lappend greach $gate $xg
  }
  set x [expr {$x + $width + 0.5}]
}
set nright $x
tap_rail psd psc [expr {$XF - 0.5}] [expr {$W - 0.5}] $nrail

# PMOS row: the pull-down followers, ten 10/0.4 um fingers each, in n-wells of their own
# tied to their sources, with the replica finger MDOWNR1 in a third well between them,
# since each well sits on its own source. Sources (even strips) go to their output tracks,
# drains (odd strips) to VSS; MDOWNR1 is a diode whose drain joins its gate at the top.

set YPR [expr {$YNR + 10.0}]
set ptrack [dict create OUTP [expr {$YPR - 0.6}] OUTN [expr {$YPR - 1.2}] replica_out [expr {$YPR - 1.8}] VSS [expr {$YPR - 2.4}] replica_gate [expr {$YPR - 3.0}]]
set pgate [dict create gate_p [expr {$YPR + 11.9}] gate_n [expr {$YPR + 13.1}]]
set punits {
  MDOWNP1 10 gate_p       OUTP
  MDOWNR1 1  replica_gate replica_out
  MDOWNN1 10 gate_n       OUTN
}
set x $XF
foreach {name nf gate source} $punits {
  set xdev [expr {$x + 1.5}]
  set width [expr {1.24 + 0.3 + $nf * 0.78}]

  # well, and its tap bridged to source strip 0
  rect nwell $x $YPR [expr {$xdev + $width}] [expr {$YPR + 11.24}]
  rect nsd [expr {$x + 0.62}] [expr {$YPR + 1.0}] [expr {$x + 1.22}] [expr {$YPR + 10.0}]
  rect nsc [expr {$x + 0.77}] [expr {$YPR + 1.2}] [expr {$x + 1.07}] [expr {$YPR + 9.8}]
  rect m1 [expr {$x + 0.62}] [expr {$YPR + 1.0}] [expr {$x + 1.22}] [expr {$YPR + 10.0}]
  device sg13_hv_pmos $name $xdev $YPR w 10.0 l 0.4 nf $nf botc 0 viasrc 0 viadrn 0 viagate 0
  rect m1 [expr {$x + 1.0}] [expr {$YPR + 5.0}] [expr {$xdev + 0.9}] [expr {$YPR + 5.5}]

  # sources, drains and gates
  for {set k 0} {$k <= $nf} {incr k} {
    set net [expr {$k % 2 ? ($nf == 1 ? "replica_gate" : "VSS") : $source}]
    set xs [expr {$xdev + [strip_x p 0.4 $k]}]
    vwire m1 $xs [dict get $ptrack $net] [expr {$YPR + 0.84}] 0.26
    via 1 $xs [dict get $ptrack $net]
    dict lappend preach $net $xs
  }
  if {$nf == 1} {
    # diode
    vwire m1 [expr {$xdev + 1.55}] [expr {$YPR + 10.4}] [expr {$YPR + 11.0}] 0.26
    rect m1 [expr {$xdev + 0.98}] [expr {$YPR + 10.76}] [expr {$xdev + 1.68}] [expr {$YPR + 11.3}]
  } else {
    rect m1 [expr {$xdev + 0.98}] [expr {$YPR + 10.76}] [expr {$xdev + 1.34 + ($nf - 1) * 0.78}] [expr {$YPR + 11.3}]
    foreach j {2 7} {
      set xg [expr {$xdev + 1.16 + $j * 0.78}]
      vwire m1 $xg [expr {$YPR + 11.0}] [dict get $pgate $gate]
      via 1 $xg [dict get $pgate $gate]
      dict lappend greach $gate $xg
    }
  }
  set x [expr {$xdev + $width + 2.0}]
}
set pright $x

# Metal3 columns: gate-side nets left of the block, output-side nets right of it. Side P's
# input and gate lines are kept apart from side N's, with the DC replica nets between them,
# because every fF between the two sides counts twice at the input under differential drive.
set XL 139.5
set lcolumn {INP 0 gate_p 1 replica_in 2 replica_gate 3 INN 4 gate_n 5}
proc lx {net} {
  global XL lcolumn
  return [expr {$XL + 0.8 * [dict get $lcolumn $net]}]
}
set XR [expr {max($nright, $pright) + 0.5}]
set rcolumn {OUTP 0 OUTN 1 replica_out 2 VDD 3 VSS 4}
proc rxc {net} {
  global XR rcolumn
  return [expr {$XR + 0.8 * [dict get $rcolumn $net]}]
}

# outputs, VDD and VSS
foreach net {OUTP OUTN replica_out} {
  set yn [dict get $ntrack $net]
  set yp [dict get $ptrack $net]
  track $yn [concat [dict get $nreach $net] [rxc $net]]
  track $yp [concat [dict get $preach $net] [rxc $net]]
  via 2 [rxc $net] $yn
  via 2 [rxc $net] $yp
  vwire m3 [rxc $net] $yn $yp
}
track [dict get $ntrack VDD] [concat [dict get $nreach VDD] [rxc VDD]]
via 2 [rxc VDD] [dict get $ntrack VDD]
vwire m3 [rxc VDD] $yvdd [dict get $ntrack VDD]
via 2 [rxc VDD] $yvdd
hwire m2 [rx RL 1] [rxc VDD] $yvdd
track [dict get $ptrack VSS] [concat [dict get $preach VSS] [rxc VSS]]
via 2 [rxc VSS] [dict get $ptrack VSS]
vwire m3 [rxc VSS] [expr {$nrail + 0.3}] [dict get $ptrack VSS]
stack 1 3 [rxc VSS] [expr {$nrail + 0.3}]

# replica nets from the mirror's tracks up to the block
track $yrin [concat [dict get $mreach replica_in] [rx RL 51] [lx replica_in]]
rextension RL 51 1
via 1 [rx RL 51] [expr {[redge RL 1] + 0.3}]
vwire m2 [rx RL 51] [expr {[redge RL 1] + 0.3}] $yrin
via 2 [lx replica_in] $yrin
vwire m3 [lx replica_in] $yrin [dict get $ngate replica_in]
via 2 [lx replica_in] [dict get $ngate replica_in]
track [dict get $ngate replica_in] [concat [dict get $greach replica_in] [lx replica_in]]
set ypgate [dict get $ptrack replica_gate]
via 2 [lx replica_gate] $yrgate
vwire m3 [lx replica_gate] $yrgate $ypgate
via 2 [lx replica_gate] $ypgate
track $ypgate [concat [dict get $preach replica_gate] [lx replica_gate]]

# input and gate lines
foreach net {INP INN} {
  track [dict get $ngate $net] [concat [dict get $greach $net] [lx $net]]
  via 2 [lx $net] [dict get $ngate $net]
}
foreach net {gate_p gate_n} {
  track [dict get $pgate $net] [concat [dict get $greach $net] [lx $net]]
  via 2 [lx $net] [dict get $pgate $net]
}

# ---------------------------------------------------------------- couplings
# CCOUPLEP and CCOUPLEN side by side, 63 x 63 um each. The top plate (TopMetal1, the
# input) and the bottom plate (Metal5, the PMOS gate) leave at the bottom edge into a
# corridor of Metal4 lines between them and the mirror, which end on the left columns.

# The generator clamps w and l to its wmax and lmax of 30 um. The kit's deck allows a MIM of
# up to 5625 um2 (MIM.g), so both limits are raised to the coupling's 63 um.
set YC 114.0
set XCP 30.0
set XCN 100.2
device cap_cmim CCOUPLEP $XCP $YC w 63.0 l 63.0 wmax 63.0 lmax 63.0
device cap_cmim CCOUPLEN $XCN $YC w 63.0 l 63.0 wmax 63.0 lmax 63.0
set corridor [dict create INP 109.2 gate_p 110.0 INN 112.0 gate_n 112.8]
foreach {top bottom xcap} [list INP gate_p $XCP INN gate_n $XCN] {
  set xt [expr {$xcap + ($top eq "INP" ? 60.5 : 1.5)}]
  set xb [expr {$xcap + ($top eq "INP" ? 63.6 : 4.0)}]
  set yt [dict get $corridor $top]
  set yb [dict get $corridor $bottom]
  # top plate tab, bottom plate tab, corridor lines
  rect m6 [expr {$xt - 0.9}] [expr {$yt - 0.9}] [expr {$xt + 0.9}] [expr {$YC + 1.5}]
  topvia $xt $yt
  via 4 $xt $yt
  rect m5 [expr {$xb - 0.3}] [expr {$yb - 0.2}] [expr {$xb + 0.3}] [expr {$YC + 0.5}]
  via 4 $xb $yb
  hwire m4 $xt [lx $top] $yt
  hwire m4 $xb [lx $bottom] $yb
  via 3 [lx $top] $yt
  via 3 [lx $bottom] $yb
  vwire m3 [lx $top] [dict get $ngate $top] $yt
  vwire m3 [lx $bottom] [dict get $pgate $bottom] $yb
}

# ---------------------------------------------------------------- bias chains
# The rhigh bars of both chains interdigitated, A B A B A B A B with a dummy at each end
# (A = RBIASP, B = RBIASN). gate_p enters bar 1 and gate_n bar 2 at the top; both chains
# end on replica_gate at the tops of bars 7 and 8.

rrow RH 4.0 $YL 2.0 0.5 175.0 10 rhigh

# joins of each chain, side P on level 1 and side N on level 2 where they cross
rlink RH -1 1 {1 3}
rlink RH -1 2 {2 4}
rlink RH -1 1 {5 7}
rlink RH -1 2 {6 8}
rlink RH 1 1 {3 5}
rlink RH 1 2 {4 6}
rlink RH 1 2 {7 8}

# dummies
foreach p {0 9} {
  rdummy RH $p
  vwire m1 [rx RH $p] 0.5 [expr {[redge RH -1] + 0.1}]
}

# replica_gate down the column beside the chains to the mirror's track
set xrg 25.5
set ystrap2 [rlevel_y RH 1 2]
hwire m2 [rx RH 8] $xrg $ystrap2
via 2 $xrg $ystrap2
vwire m3 $xrg $yrgate $ystrap2
via 2 $xrg $yrgate
track $yrgate [concat [dict get $mreach replica_gate] $xrg [lx replica_gate]]

# gate_p from bar 1 over the chains, down beside CCOUPLEP into its plate's left edge
set xgp 27.0
set ygp 182.4
set yplate [expr {$YC + 32.0}]
rextension RH 1 1
via 1 [rx RH 1] [expr {[redge RH 1] + 0.3}]
vwire m2 [rx RH 1] [expr {[redge RH 1] + 0.3}] $ygp
hwire m2 [rx RH 1] $xgp $ygp
via 2 $xgp $ygp
vwire m3 $xgp $yplate $ygp
stack 3 5 $xgp $yplate
rect m5 [expr {$xgp - 0.2}] [expr {$yplate - 0.3}] [expr {$XCP + 0.5}] [expr {$yplate + 0.3}]

# gate_n from bar 2 on Metal4 above both couplings, down between them into CCOUPLEN
set ygn 183.2
set xgn 97.2
set yplaten [expr {$YC + 56.0}]
lassign [rexit RH 2 1] x y
vwire m3 $x $y $ygn
via 3 $x $ygn
hwire m4 $x $xgn $ygn
vwire m4 $xgn $yplaten $ygn
via 4 $xgn $yplaten
rect m5 [expr {$xgn - 0.2}] [expr {$yplaten - 0.3}] [expr {$XCN + 0.5}] [expr {$yplaten + 0.3}]

# ---------------------------------------------------------------- substrate ring

ring psd psc 0.0 0.0 $W $H

# ---------------------------------------------------------------- ports

pin VSS m1 0.0 0.0 1.0 1.0
pin VDD m2 [expr {[rx RL 1] - 0.5}] [expr {$yvdd - 0.15}] [expr {[rx RL 1] + 0.5}] [expr {$yvdd + 0.15}]
pin IB m1 [expr {$XM + 0.36}] $ystrap [expr {$XM + 1.36}] [expr {$ystrap + 0.58}]
foreach net {INP INN} xcap [list $XCP $XCN] {
  set xt [expr {$xcap + ($net eq "INP" ? 60.5 : 1.5)}]
  set yt [dict get $corridor $net]
  pin $net m4 [expr {$xt - 0.2}] [expr {$yt - 0.15}] [expr {$xt + 0.8}] [expr {$yt + 0.15}]
}
foreach net {OUTP OUTN} {
  set yn [dict get $ntrack $net]
  pin $net m3 [expr {[rxc $net] - 0.15}] [expr {$yn + 1.0}] [expr {[rxc $net] + 0.15}] [expr {$yn + 2.0}]
}

end_cell nakiva_buf
