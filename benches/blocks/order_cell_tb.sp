* nakiva_order block testbench for the cell's own sign-off, loaded by the extracted stage
* The shifters, the stage and the attenuator are not cells of this sign-off, so they come in
* here: the drawn stage's extraction, and the shifter and attenuator schematics. The bench
* itself is the chain configuration's order bench.
.include $ROOT/build/layout/nakiva_stage_pex.spice
.include $ROOT/build/xschem/nakiva_ls.spice
.include $ROOT/build/xschem/nakiva_att.spice
.include $ROOT/benches/blocks/order_tb.sp
