# NAKIVA switch order cell layout, drawn with the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/nakiva_order.tcl            (writes $env(LAYOUT_OUT)/nakiva_order.gds)

source [file join [file dirname [info script]] draw.tcl]
begin_cell nakiva_order

# ---------------------------------------------------------------- device access
# A device is given the net of each source and drain strip, left to right. A strip on the
# row's rail runs straight into it; a strip of a signal net gets a cut just outside the
# device (under an NMOS, over a PMOS) and leaves on Metal2. NMOS gates face up and PMOS
# gates down, into the channel, and each gate is carried past the device's last strip
# before it drops its cuts, which keeps its landing clear of the drain lines.

# Magic names a generated cell by a short hash of its parameter values, and two different
# devices of this cell hash alike (w 2.0 nf 1 and w 6.0 nf 2), so the second would be
# placed as the first. The width is therefore written with one more zero until the hash
# is new or names the same parameters.
proc unique_width {type w args} {
  global hashes
  for {set tries 0} {$tries < 6} {incr tries} {
    set params [sg13g2::${type}_defaults]
    foreach {key value} [list w $w {*}$args] { dict set params $key $value }
    set params [sg13g2::${type}_check $params]
    set hash [magic::get_gencell_hash $params]
    if {![dict exists $hashes $hash] || [dict get $hashes $hash] eq $params} {
      dict set hashes $hash $params
      return $w
    }
    if {[string first . $w] < 0} { append w .0 } else { append w 0 }
  }
  error "no unique cell name for $type w $w"
}
set hashes [dict create]

proc mos {kind name x y w l nf strips gate} {
  global YVSS YVDD access
  set type sg13_hv_${kind}mos
  set contacts [expr {$kind eq "n" ? {botc 0 topc 1} : {botc 1 topc 0}}]
  set params [list l $l nf $nf {*}$contacts viasrc 0 viadrn 0 viagate 0]
  device $type $name $x $y w [unique_width $type $w {*}$params] {*}$params
  set first [expr {$x + ($kind eq "n" ? 0.15 : 0.77)}]
  set gate0 [expr {$x + ($kind eq "n" ? 0.34 : 0.96) + $l / 2.0}]
  set pitch [expr {$l + 0.38}]
  set xs {}
  foreach net $strips {
    set xk [expr {$first + [llength $xs] * $pitch}]
    lappend xs $xk
    if {$kind eq "n" && $net eq "VSS"} {
      rect m1 [expr {$xk - 0.13}] [expr {$YVSS + 0.3}] [expr {$xk + 0.13}] [expr {$y + 0.3}]
    } elseif {$kind eq "p" && $net eq "VDD"} {
      rect m1 [expr {$xk - 0.13}] [expr {$y + 0.69}] [expr {$xk + 0.13}] [expr {$YVDD + 0.3}]
    } elseif {$net in {GA NX}} {
      continue
    } elseif {$kind eq "n"} {
      rect m1 [expr {$xk - 0.13}] [expr {$y - 0.15}] [expr {$xk + 0.13}] [expr {$y + 0.3}]
      via 1 $xk [expr {$y + 0.05}]
      dict lappend access $net [list $xk [expr {$y + 0.05}]]
    } else {
      via 1 $xk [expr {$y + $w + 0.7}]
      dict lappend access $net [list $xk [expr {$y + $w + 0.7}]]
    }
  }
  # gate bar over every finger's contact
  set xg [expr {[lindex $xs end] + 0.1}]
  if {$kind eq "n"} {
    rect m1 [expr {$gate0 - 0.13}] [expr {$y + $w + 0.32}] [expr {$xg + 0.15}] [expr {$y + $w + 0.9}]
    set yjog [expr {$y + $w + 0.75}]
  } else {
    rect m1 [expr {$gate0 - 0.13}] [expr {$y - 0.15}] [expr {$xg + 0.15}] [expr {$y + 0.48}]
    set yjog [expr {$y + 0.1}]
  }
  dict lappend access $gate [list $xg $yjog gate]
  return $xs
}

# the series node of two neighbours, strip to strip across the gap at mid height
proc bridge {x1 x2 y} {
  rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.15}] [expr {$x2 + 0.13}] [expr {$y + 0.15}]
}

# ---------------------------------------------------------------- floor plan
# The three lines stand side by side between one VSS rail at the bottom and one VDD rail
# over the n-well at the top. In each line the NMOS row sits under the PMOS row, column by
# column as the gates pair up, and the nets between them run on three Metal3 tracks at
# 1.2 um pitch in the channel. Each track carries nets that never overlap in x.

set YVSS 0.0
set YN 1.0
set YT [expr {$YN + 6.85}]
set YP [expr {$YT + 3.0}]
set YVDD [expr {$YP + 9.25}]
set track {R 0 GBX 0 RD 1 RD1 2 GS 2 SGB 2}
proc ty {net} {
  global YT track
  return [expr {$YT + 1.2 * [dict get $track $net]}]
}

# One column a pair of gates: NMOS name, w, l, fingers, strips; the same for the PMOS;
# the gate net. MBP and MAP share the series node GA, MNA and MNB the node NX. The PMOS
# box width of a column sets its pitch. In the SG column the NMOS is set so that its
# middle strip, SG, lies under the PMOS's first drain strip.
set columns {
  {MDN 0.5 2.0 1 {RD1 VSS}     MDP 0.5 2.0 1 {RD1 VDD}             R}
  {MIN 1.0 0.6 1 {RD VSS}      MIP 2.0 0.5 1 {RD VDD}              RD1}
  {MBN 2.0 0.6 1 {GS VSS}      MBP 8.0 0.5 1 {GS GA}               RD}
  {MAN 2.0 0.6 1 {GS VSS}      MAP 8.0 0.5 1 {GA VDD}              R}
  {MNA 6.0 0.6 1 {SGB NX}      MPA 4.0 0.5 1 {SGB VDD}             R}
  {MNB 6.0 0.6 1 {NX VSS}      MPB 4.0 0.5 1 {SGB VDD}             RD}
  {MSN 6.0 0.6 2 {VSS SG VSS}  MSP 7.5 0.5 4 {VDD SG VDD SG VDD}   SGB}
  {MKN 1.0 0.6 1 {GBX VSS}     MKP 2.0 0.5 1 {GBX VDD}             SGB}
  {MLN 2.0 0.6 1 {GB VSS}      MLP 4.0 0.5 1 {GB VDD}              GBX}
}
proc pwidth {l nf} { return [expr {$l * $nf + 0.38 * ($nf - 1) + 1.92}] }
set LINE 0.0
foreach column $columns { set LINE [expr {$LINE + [pwidth [lindex $column 7] [lindex $column 8]]}] }
set X0 0.3
set PITCH [expr {$LINE + 0.6}]
set W [expr {2 * $X0 + 3 * $PITCH - 0.6}]

# The substrate tap stops short of the edges, so that its implant stays inside the cell
# and a neighbour abuts on the metal rails alone.
tap_rail psd psc 0.2 [expr {$W - 0.2}] $YVSS

# ---------------------------------------------------------------- lines
# one line of the cell, R$k in and GS$k, GB$k, SG$k out, drawn from x0

proc line {k x0} {
  global columns YN YP access
  set access [dict create]
  set xp $x0
  foreach column $columns {
    lassign $column nname nw nl nnf nstrips pname pw pl pnf pstrips gate
    set offset [expr {$nname eq "MSN" ? 0.52 : 0.62}]
    set n [mos n $nname$k [expr {$xp + $offset}] $YN $nw $nl $nnf $nstrips $gate]
    set p [mos p $pname$k $xp $YP $pw $pl $pnf $pstrips $gate]
    dict set strips $nname $n
    dict set strips $pname $p
    set xp [expr {$xp + [pwidth $pl $pnf]}]
  }

  # series nodes GA and NX
  bridge [lindex [dict get $strips MBP] 1] [lindex [dict get $strips MAP] 0] [expr {$YP + 4.5}]
  bridge [lindex [dict get $strips MNA] 1] [lindex [dict get $strips MNB] 0] [expr {$YN + 3.25}]

  # SG: MSP's two drains joined over the row, down to MSN's drain
  lassign [lindex [dict get $access SG] 1] x1 y1
  lassign [lindex [dict get $access SG] 2] x2 y2
  hwire m2 $x1 $x2 $y1

  # every net: drains on Metal2 to the track, gates on Metal1 to it; the output nets GB and
  # SG have no track, since their NMOS and PMOS drains lie on one vertical
  dict for {net points} $access {
    if {$net in {GB SG}} {
      lassign [lindex $points 0] x ya
      lassign [lindex $points 1] x yb
      vwire m2 $x $ya $yb
      dict set ends $net $x
      continue
    }
    set y [ty $net]
    set xs {}
    foreach point $points {
      lassign $point x yd kind
      lappend xs $x
      if {$kind eq "gate"} {
        vwire m1 $x $yd $y
        stack 1 3 $x $y
      } else {
        vwire m2 $x $yd $y
        via 2 $x $y
      }
    }
    hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    dict set ends $net [tcl::mathfunc::min {*}$xs]
  }
  return $ends
}

for {set k 1} {$k <= 3} {incr k} {
  set x0 [expr {$X0 + ($k - 1) * $PITCH}]
  set ends [line $k $x0]

  # pins of line k
  set x [dict get $ends R]
  pin R$k m3 [expr {$x - 0.2}] [expr {[ty R] - 0.15}] [expr {$x + 0.6}] [expr {[ty R] + 0.15}]
  set x [dict get $ends GS]
  pin GS$k m2 [expr {$x - 0.15}] [expr {$YN + 1.0}] [expr {$x + 0.15}] [expr {$YN + 2.0}]
  foreach net {GB SG} {
    set x [dict get $ends $net]
    pin $net$k m2 [expr {$x - 0.15}] [expr {$YN + 1.0}] [expr {$x + 0.15}] [expr {$YN + 2.0}]
  }
}

# ---------------------------------------------------------------- n-well and rails
# one n-well under every PMOS row, tapped along the VDD rail; it runs to both edges, so
# that the wells of cells placed side by side merge

set xwell_end [expr {$X0 + 2 * $PITCH + $LINE}]
rect nwell 0.0 $YP $W [expr {$YVDD + 1.22}]
rect nsd [expr {$X0 + 0.62}] $YVDD [expr {$xwell_end - 0.62}] [expr {$YVDD + 0.6}]
rect nsc [expr {$X0 + 0.82}] [expr {$YVDD + 0.15}] [expr {$xwell_end - 0.82}] [expr {$YVDD + 0.45}]

pin VSS m1 0.0 $YVSS $W [expr {$YVSS + 0.6}]
pin VDD m1 0.0 $YVDD $W [expr {$YVDD + 0.6}]

end_cell nakiva_order
