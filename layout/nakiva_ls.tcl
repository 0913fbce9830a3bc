# NAKIVA level shifter layout, drawn with the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/nakiva_ls.tcl               (writes $env(LAYOUT_OUT)/nakiva_ls.gds)

source [file join [file dirname [info script]] draw.tcl]
begin_cell nakiva_ls

# Every device has its drain on the left strip and its source on the right one. An NMOS
# sits with its gate contact up, a PMOS with its gate contact down, so that both gates face
# the channel between the rows. A drain leaves on Metal2 from a cut just past its strip;
# a gate is carried over its own source strip before it drops its cuts, which keeps its
# Metal2 landing clear of the drain's Metal2 line.

proc nmos {name type x y w l} {
  device $type $name $x $y w $w l $l nf 1 botc 0 topc 1 viasrc 0 viadrn 0 viagate 0
  set pitch [expr {$l + 0.38}]
  return [dict create d [expr {$x + 0.15}] s [expr {$x + 0.15 + $pitch}] \
            g [expr {$x + 0.34 + $l / 2.0}] y $y w $w jog [expr {$y + $w + 0.75}]]
}
proc pmos {name x y w l} {
  device sg13_hv_pmos $name $x $y w $w l $l nf 1 botc 1 topc 0 viasrc 0 viadrn 0 viagate 0
  set pitch [expr {$l + 0.38}]
  return [dict create d [expr {$x + 0.77}] s [expr {$x + 0.77 + $pitch}] \
            g [expr {$x + 0.96 + $l / 2.0}] y $y w $w jog [expr {$y + 0.1}]]
}

# NMOS strips, returning the drain cut
proc nmos_strips {dev {cut bottom}} {
  global YRAIL
  set y [dict get $dev y]
  set w [dict get $dev w]
  set d [dict get $dev d]
  set s [dict get $dev s]
  rect m1 [expr {$s - 0.13}] [expr {$YRAIL + 0.3}] [expr {$s + 0.13}] [expr {$y + 0.3}]
  if {$cut eq "top"} {
    set yd [expr {$y + $w - 0.1}]
  } else {
    rect m1 [expr {$d - 0.13}] [expr {$y - 0.15}] [expr {$d + 0.13}] [expr {$y + 0.3}]
    set yd [expr {$y + 0.05}]
  }
  via 1 $d $yd
  return [list $d $yd]
}
# NMOS gate to its track
proc nmos_gate {dev ytrack} {
  set y [dict get $dev y]
  set w [dict get $dev w]
  set xs [expr {[dict get $dev s] + 0.1}]
  rect m1 [expr {[dict get $dev g] - 0.13}] [expr {$y + $w + 0.32}] [expr {$xs + 0.15}] [expr {$y + $w + 0.9}]
  vwire m1 $xs [dict get $dev jog] $ytrack
  stack 1 3 $xs $ytrack
  return $xs
}
# PMOS strips, returning the drain cut
proc pmos_strips {dev} {
  global YVDD
  set y [dict get $dev y]
  set w [dict get $dev w]
  set d [dict get $dev d]
  set s [dict get $dev s]
  rect m1 [expr {$s - 0.13}] [expr {$y + 0.69}] [expr {$s + 0.13}] [expr {$YVDD + 0.3}]
  via 1 $d [expr {$y + $w + 0.7}]
  return [list $d [expr {$y + $w + 0.7}]]
}
# PMOS gate to its track
proc pmos_gate {dev ytrack} {
  set y [dict get $dev y]
  set xs [expr {[dict get $dev s] + 0.1}]
  rect m1 [expr {[dict get $dev g] - 0.13}] [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.48}]
  vwire m1 $xs [dict get $dev jog] $ytrack
  stack 1 3 $xs $ytrack
  return $xs
}

# ---------------------------------------------------------------- floor plan
# Rails run the whole width, so that cells placed side by side share them: VSS at the
# bottom, VDD over the HV n-well, VDDL at the top. The LV n-well stands at the left and the
# HV n-well stops short of the right edge, so that a neighbour's LV well keeps the 1.8 um
# (NW.b1) from it. The NMOS row has the HV pair MN5, MN6 in that gap.

set W 17.9
set YRAIL 0.0
set YN 1.0
set YP 9.0
set YVDD 11.1
set YVDDL 12.0
set XA 1.21
set XC [expr {$XA + 1.5}]
set XD [expr {$XC + 1.68 + 0.6}]
set XB 6.87
set XE [expr {$XB + 2.92}]
set XF [expr {$XE + 2.92}]
set XG [expr {$XF + 2.42}]

# track heights, 1.2 um apart
set track [dict create LATCH 4.75 LATCHB 5.95 IN 7.15 INB 8.35]
proc ty {net} { global track; return [dict get $track $net] }

# The substrate tap stops short of the edges, so that its implant stays inside the cell
# and a neighbour abuts on the metal rails alone.
tap_rail psd psc 0.2 [expr {$W - 0.2}] $YRAIL

# ---------------------------------------------------------------- LV inverter
# MLN and MLP at VDDL make INB. Their drains and gates line up, so INB is one Metal2 line
# and IN one Metal1 line between them. The rest of the cell keeps 1.5 um from them, clear
# of the thick-oxide marker that the HV devices carry.

set mln [nmos MLN sg13_lv_nmos $XA $YN 0.5 0.13]
nmos_strips $mln
rect m1 [expr {$XA + 0.275}] [expr {$YN + 0.5 + 0.32}] [expr {$XA + 0.535}] [expr {$YP + 0.23}]
hwire m1 [expr {$XA + 0.405}] [expr {$XA + 0.95}] [ty IN]
stack 1 3 [expr {$XA + 0.95}] [ty IN]

device sg13_lv_pmos MLP [expr {$XA - 0.31}] $YP w 1.0 l 0.13 nf 1 botc 1 topc 0 viasrc 0 viadrn 0 viagate 0
set ymlp_drain [expr {$YP + 0.87}]
via 1 [expr {$XA + 0.15}] $ymlp_drain
vwire m2 [expr {$XA + 0.15}] [expr {$YN + 0.05}] $ymlp_drain
via 2 [expr {$XA + 0.15}] [ty INB]

# MLP source over the VDD rail
set xmlp_source [expr {$XA + 0.66}]
rect m1 [expr {$xmlp_source - 0.13}] [expr {$YP + 1.2}] [expr {$xmlp_source + 0.13}] [expr {$YP + 1.8}]
via 1 $xmlp_source [expr {$YP + 1.6}]
vwire m2 $xmlp_source [expr {$YP + 1.6}] [expr {$YVDDL + 0.3}]
via 1 $xmlp_source [expr {$YVDDL + 0.3}]

# LV n-well and tap
rect nwell [expr {$XA - 0.31}] [expr {$YP + 0.06}] [expr {$XA + 1.12}] [expr {$YVDDL + 0.84}]
rect nsd [expr {$XA - 0.07}] $YVDDL [expr {$XA + 0.88}] [expr {$YVDDL + 0.6}]
rect nsc [expr {$XA + 0.13}] [expr {$YVDDL + 0.15}] [expr {$XA + 0.68}] [expr {$YVDDL + 0.45}]

# ---------------------------------------------------------------- latch keepers
# MN5 and MN6 only set the state while VDDL is down, so they need no PMOS. Each sits as
# high as its gate's track, which keeps the latch nodes' lines short.

set mn5 [nmos MN5 sg13_hv_nmos $XC [expr {[ty LATCH] - 1.05}] 0.3 1.0]
lassign [nmos_strips $mn5] x y
vwire m2 $x $y [ty LATCHB]
via 2 $x [ty LATCHB]
nmos_gate $mn5 [ty LATCH]

set mn6 [nmos MN6 sg13_hv_nmos $XD [expr {[ty LATCHB] - 1.25}] 0.5 0.6]
lassign [nmos_strips $mn6] x y
vwire m2 $x $y [ty LATCH]
via 2 $x [ty LATCH]
nmos_gate $mn6 [ty LATCHB]

# ---------------------------------------------------------------- latch and outputs
# One column a node: each pull-down under the PMOS on the same node, each output NMOS
# under its PMOS, drains joined by one Metal2 line across the channel. The pull-downs take
# their drain cut at the top and MN3 stands on its gate's track, again to keep the latch
# nodes' lines short.

proc column {x y nname nw nl ngate pname pw pl pgate cut track} {
  global YP
  set n [nmos $nname sg13_hv_nmos $x $y $nw $nl]
  set p [pmos $pname [expr {$x - 0.62}] $YP $pw $pl]
  lassign [nmos_strips $n $cut] xd yd
  lassign [pmos_strips $p] xpd ypd
  vwire m2 $xd [expr {$track eq "" ? $yd : min($yd, [ty $track])}] $ypd
  if {$track ne ""} { via 2 $xd [ty $track] }
  nmos_gate $n [ty $ngate]
  pmos_gate $p [ty $pgate]
  return $xd
}
column $XB $YN MN1 4.0 0.45 IN MP1 0.3 1.0 LATCH top LATCHB
column $XE $YN MN2 4.0 0.45 INB MP2 0.3 1.0 LATCHB top LATCH
set XOUT [column $XF [expr {[ty LATCHB] - 3.75}] MN3 3.0 0.6 LATCHB MP3 0.8 0.5 LATCHB bottom ""]
set XOUTB [column $XG $YN MN4 3.0 0.6 LATCH MP4 0.8 0.5 LATCH bottom ""]

# channel tracks
hwire m3 [expr {$XC + 1.63}] [expr {$XG + 1.23}] [ty LATCH]
hwire m3 [expr {$XC + 0.15}] [expr {$XF + 1.23}] [ty LATCHB]
hwire m3 [expr {$XA + 0.95}] [expr {$XB + 1.08}] [ty IN]
hwire m3 [expr {$XA + 0.15}] [expr {$XE + 1.08}] [ty INB]

# HV n-well and tap
set xwell [expr {$XB - 0.62}]
set xwell_end [expr {$XG - 0.62 + 2.42}]
rect nwell $xwell $YP $xwell_end [expr {$YVDD + 1.22}]
rect nsd [expr {$xwell + 0.62}] $YVDD [expr {$xwell_end - 0.62}] [expr {$YVDD + 0.6}]
rect nsc [expr {$xwell + 0.82}] [expr {$YVDD + 0.15}] [expr {$xwell_end - 0.82}] [expr {$YVDD + 0.45}]

# ---------------------------------------------------------------- ports

pin VSS m1 0.0 $YRAIL $W [expr {$YRAIL + 0.6}]
pin VDD m1 0.0 $YVDD $W [expr {$YVDD + 0.6}]
pin VDDL m1 0.0 $YVDDL $W [expr {$YVDDL + 0.6}]
pin IN m3 [expr {$XA + 0.75}] [expr {[ty IN] - 0.15}] [expr {$XA + 1.55}] [expr {[ty IN] + 0.15}]
pin OUT m2 [expr {$XOUT - 0.15}] 3.0 [expr {$XOUT + 0.15}] 4.0
pin OUTB m2 [expr {$XOUTB - 0.15}] 3.0 [expr {$XOUTB + 0.15}] 4.0

end_cell nakiva_ls
