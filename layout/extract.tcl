# NAKIVA stage: Magic's extraction of the built GDS, capacitance only, flat, one device a line
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/extract.tcl     (reads $env(PEX_GDS), writes $env(PEX_OUT); layout/pex.py goes on)

crashbackups stop
drc off
if {[catch {
  gds read $env(PEX_GDS)
  if {[cellname list exists nakiva_stage] eq 0} { error "no cell nakiva_stage in $env(PEX_GDS)" }
  load nakiva_stage
  select top cell
  expand
  extract do local
  extract no resistance
  extract do aliases
  extract all
  # every device on its own line: the units are joined afterwards, with their junction areas summed
  ext2spice lvs
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice cthresh 0
  ext2spice merge none
  ext2spice -o $env(PEX_OUT)
} problem]} { puts "Error: $problem" } else { puts "extraction finished" }
quit -noprompt
