# LEF abstract of a built cell: its pins on their metal, all other metal as obstruction
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/lef.tcl     (reads $env(LEF_GDS), cell $env(LEF_CELL), writes $env(LEF_OUT))

crashbackups stop
drc off
if {[catch {
  gds readonly true
  gds read $env(LEF_GDS)
  if {[cellname list exists $env(LEF_CELL)] eq 0} { error "no cell $env(LEF_CELL) in $env(LEF_GDS)" }
  load $env(LEF_CELL)
  select top cell
  lef write $env(LEF_OUT) -hide
} problem]} { puts "Error: $problem" } else { puts "lef finished" }
quit -noprompt
