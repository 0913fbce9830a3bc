# NAKIVA build and checks

PYTHON ?= python3
# parallel runs for the long targets outside CI (hd3-codes, codestep, incm, model-tables), one ngspice thread each
JOBS ?= 2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = nakiva_stage nakiva_order nakiva_att nakiva_buf nakiva_ls nakiva_bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all build netlists tables layout pictures gains test unit signoff

# the chain at tt, with its gain table
all: gains

build: netlists tables layout

gains: build
	signoff sim signoff/nakiva.toml ac --corner tt

netlists: $(NETLISTS)

tables: build/ctl_table.inc build/rtl/nakiva_dec.vvp

build/rtl/nakiva_dec.vvp: rtl/nakiva_dec.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the drawn cells, one Magic script each in layout/: Magic writes the GDS, the poly resistor
# bodies get the layers that Magic leaves out, and the LEF abstract is written from the result
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN = $(patsubst layout/%.tcl,%,$(wildcard layout/nakiva_*.tcl))
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.lef) build/layout/nakiva_stage_pex.spice

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@rm -rf build/layout/magic/$* && mkdir -p build/layout/magic/$*
	LAYOUT_OUT=build/layout/magic/$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	  < /dev/null > build/layout/magic/$*.log 2>&1
	@! grep -i 'error' build/layout/magic/$*.log || { echo "magic failed, see build/layout/magic/$*.log"; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/magic/$*/$*.gds $@

build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	LEF_GDS=$< LEF_CELL=$* LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
	  < /dev/null > build/layout/magic/$*.lef.log 2>&1
	@grep -q 'lef finished' build/layout/magic/$*.lef.log && ! grep -i 'error' build/layout/magic/$*.lef.log \
	  || { echo "LEF failed, see build/layout/magic/$*.lef.log"; exit 1; }

# the netlist that every chain bench simulates: Magic's extraction of the built GDS, flattened,
# capacitance only, with each set of unit transistors joined into one kit transistor of m units
build/layout/nakiva_stage_pex.spice: build/layout/nakiva_stage.gds layout/extract.tcl layout/pex.py build/xschem/nakiva_stage.spice
	@rm -rf build/layout/pex && mkdir -p build/layout/pex
	cd build/layout/pex && PEX_GDS=../nakiva_stage.gds PEX_OUT=raw.spice magic -dnull -noconsole \
	  -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl < /dev/null > extract.log 2>&1
	@grep -q 'extraction finished' build/layout/pex/extract.log && ! grep -i 'error' build/layout/pex/extract.log \
	  || { echo "extraction failed, see build/layout/pex/extract.log"; exit 1; }
	$(PYTHON) layout/pex.py build/layout/pex/raw.spice build/xschem/nakiva_stage.spice $@

# each drawn cell's picture in its design note, from the built GDS
pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@ 1000 700

# decoder table for the chain benches, taken from the RTL itself
build/ctl_table.inc: rtl/nakiva_dec.sv tb/ctl_table.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/ctl_table.vvp $^
	vvp -n build/rtl/ctl_table.vvp | grep -E '^(\*|\.param)' > $@.tmp
	@test $$(grep -c '^.param ctlmask' $@.tmp) -eq 20 || { echo "decoder table incomplete"; exit 1; }
	@mv $@.tmp $@

# xschem wants a writable HOME with a .xschem folder, and runs that start
# together need the in-memory undo buffer
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the kit's latch-up rule LU.b on every part of N+Activ: the kit's deck, as the sign-off runs
# it, passes a whole active shape once any part of it lies within reach of a tie
.PHONY: latchup
latchup: $(DRAWN:%=build/layout/%.gds) layout/latchup.py
	$(PYTHON) layout/latchup.py $(foreach cell,$(DRAWN),build/layout/$(cell).gds $(cell))

test: build unit latchup signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# every configuration in signoff/, whole: the drawn cells' configurations side by side, then
# the chain's alone. Run side by side with the chain, every run of both took two to four
# times as long and the sum of run times went over its budget. Each run's output follows
# once all have ended, then the open items and each bench run's time.
CHAIN_CONFIG = signoff/nakiva.toml
CELL_CONFIGS = $(filter-out $(CHAIN_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@status=0; runs=""; for config in $(CELL_CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & runs="$$runs $$!"; done; \
	for run in $$runs; do wait $$run || status=1; done; \
	signoff run $(CHAIN_CONFIG) > build/$$(basename $(CHAIN_CONFIG) .toml).signoff.log 2>&1 || status=1; \
	for config in $(CHAIN_CONFIG) $(CELL_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== bench run times"; $(PYTHON) benches/run_times.py build/signoff || status=1; \
	exit $$status

# HD3 at both ends and the middle codes, at every sign-off corner, outside CI: about
# 13 minutes on two cores. The table is written even when a run fails, and then so is the target.
HD3_CODES = 0,6,7,8,9,27

.PHONY: hd3-codes
hd3-codes: build
	@status=0; signoff sim signoff/nakiva.toml hd3 --at code=$(HD3_CODES) -j $(JOBS) --out build/hd3-codes || status=1; \
	{ echo "# HD3 at codes $(HD3_CODES), 0.5 Vpp out, every analog cell extracted"; echo; \
	  echo "From \`signoff sim signoff/nakiva.toml hd3 --at code=$(HD3_CODES)\` at every sign-off corner, runs in build/hd3-codes."; \
	  echo; $(PYTHON) benches/hd3_post.py --table build/hd3-codes || status=1; } > build/hd3_codes.md; \
	cat build/hd3_codes.md; exit $$status

# code steps up and down across the stage boundaries, at every sign-off corner and in three
# mismatch samples at tt, outside CI: 40 runs, about 25 minutes with JOBS=3 on an 8-core
# machine that other runs shared. The configuration lies
# outside signoff/ so that `make signoff` does not run it. As with hd3-codes, the table is
# written even when a run fails, and then so is the target.
CODESTEP_BOUNDARIES = 5,8,17,18,26

.PHONY: codestep
codestep: build
	@status=0; signoff sim benches/codestep.toml codestep --at boundary=$(CODESTEP_BOUNDARIES) -j $(JOBS) --out build/codestep || status=1; \
	{ echo "# Code steps across the stage boundaries, every analog cell extracted"; echo; \
	  echo "From \`signoff sim benches/codestep.toml codestep --at boundary=$(CODESTEP_BOUNDARIES)\` at every sign-off corner and in samples 1 to 3 at tt, runs in build/codestep."; \
	  echo; $(PYTHON) benches/codestep_post.py --table build/codestep || status=1; } > build/codestep.md; \
	cat build/codestep.md; exit $$status

# the chain's rows at both ends of the input common-mode range, at every sign-off corner and
# without mismatch samples, outside CI: ac and cm, and hd3 at its row's codes, about 56 minutes
# on two cores. As with hd3-codes, the table is written even when a run fails, and then so is
# the target.
INCM_LEVELS = 1.5,1.8
COMMA = ,

.PHONY: incm
incm: build
	@status=0; signoff sim signoff/nakiva.toml ac cm --samples 0 --at incm=$(INCM_LEVELS) -j $(JOBS) --out build/incm/chain || status=1; \
	signoff sim signoff/nakiva.toml hd3 --at code=0,27 --at incm=$(INCM_LEVELS) -j $(JOBS) --out build/incm/hd3 || status=1; \
	{ echo "# Input common mode at $(subst $(COMMA), and ,$(INCM_LEVELS)) V, every analog cell extracted"; echo; \
	  echo "From \`signoff sim signoff/nakiva.toml ac cm --samples 0 --at incm=$(INCM_LEVELS)\` and \`signoff sim signoff/nakiva.toml hd3 --at code=0,27 --at incm=$(INCM_LEVELS)\` at every sign-off corner, runs in build/incm."; \
	  echo; $(PYTHON) benches/incm_table.py build/incm $(INCM_LEVELS) || status=1; } > build/incm.md; \
	cat build/incm.md; exit $$status

# each block's supply current at tt, codes 0 and 27, from a copy of the chain with a sensed VDD
# branch for each block (benches/current.toml, outside CI)
.PHONY: current
current: build
	@status=0; signoff sim benches/current.toml current --corner tt -j 1 --out build/current || status=1; \
	{ echo "# Supply current by block at tt, every analog cell extracted"; echo; \
	  echo "From \`signoff sim benches/current.toml current --corner tt\`, run in build/current."; \
	  echo; $(PYTHON) benches/blocks/current_post.py --table build/current || status=1; } > build/current.md; \
	cat build/current.md; exit $$status

# the decoder's testbench around the model and its reset test, in Icarus
.PHONY: logic
logic:
	bash tb/logic.sh build/logic

# the decoder through the kit's stock OpenROAD flow, outside the sign-off: about 2 minutes on two cores
.PHONY: flow
flow:
	bash flow/run.sh build/flow

# the model's corner tables for chip simulations, each from the model bench at its corner,
# and the model's records for the datasheet (gain against level and against frequency)
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
MODEL_SOURCES = rtl/nakiva_dec.sv model/nakiva_model.sv model/nakiva_vga_model.sv model/model_bench.sv

.PHONY: model-tables model-records
model-tables: build
	signoff sim signoff/nakiva.toml model -j $(JOBS) --out build/model-tables
	@for corner in $(CORNERS); do \
	  cp build/model-tables/spec/model/$$corner/$$corner.tab model/tables/$$corner.tab || exit 1; done

model-records: build/model/records.txt

build/model/records.txt: $(MODEL_SOURCES) model/tables/tt.tab
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/records.vvp -Pmodel_bench.TABLE='"model/tables/tt.tab"' \
	  -Pmodel_bench.RECORDS=1 $(MODEL_SOURCES)
	vvp -n build/model/records.vvp > $@.tmp
	@grep -q '^model_family 27 ' $@.tmp || { echo "the model's records are incomplete"; exit 1; }
	@mv $@.tmp $@

# the datasheet's tables and plots from a whole sign-off run (CI's, or `make signoff`), the
# code-step runs and the model's records; RUN names the sign-off run in the text
SIGNOFF_RUN ?= build/signoff/nakiva
RUN ?= the sign-off run in $(SIGNOFF_RUN)
CODESTEP_RUN ?= build/codestep/spec/codestep/tt_boundary_18.0

.PHONY: datasheet
datasheet: build/model/records.txt
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/datasheet.py --signoff $(SIGNOFF_RUN) --run "$(RUN)" --records build/model/records.txt \
	  --codestep build/codestep.md --codestep-run $(CODESTEP_RUN)
