# NAKIVA stage: Magic's extraction of the built GDS, flattened, capacitance only, one device a line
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
  # flat before extraction: through the generators' subcells Magic sums the junction areas
  # of a net wrongly (the stage's note, Design failures)
  flatten nakiva_stage_flat
  load nakiva_stage_flat
  cellname delete nakiva_stage
  cellname rename nakiva_stage_flat nakiva_stage
  select top cell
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
