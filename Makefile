# NAKIVA build and checks

PYTHON ?= python3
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

# the drawn stage: Magic writes the GDS, and the rppd bodies get the EXTBlock that Magic leaves out
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/nakiva_stage.gds

build/layout/nakiva_stage.gds: layout/nakiva_stage.tcl layout/extblock.py
	@mkdir -p build/layout/magic
	LAYOUT_OUT=build/layout/magic magic -dnull -noconsole -rcfile $(MAGICRC) layout/nakiva_stage.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	@! grep -i 'error' build/layout/magic.log || { echo "magic failed, see build/layout/magic.log"; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/magic/nakiva_stage.gds $@

# the stage's picture in its design note, from the built GDS
pictures: doc/nakiva_stage_layout.png

doc/nakiva_stage_layout.png: build/layout/nakiva_stage.gds layout/picture.py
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

test: build unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# every configuration in signoff/, whole; then the open items and each bench run's time
signoff: build
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== bench run times"; $(PYTHON) benches/run_times.py build/signoff || status=1; \
	exit $$status

# HD3 at both ends and the middle codes, at every sign-off corner, outside CI: about
# 13 minutes on two cores. The table is written even when a run fails, and then so is the target.
HD3_CODES = 0,6,7,8,9,27

.PHONY: hd3-codes
hd3-codes: build
	@status=0; signoff sim signoff/nakiva.toml hd3 --at code=$(HD3_CODES) -j 2 --out build/hd3-codes || status=1; \
	{ echo "# HD3 at codes $(HD3_CODES), 0.5 Vpp out, extracted stage, other cells schematic"; echo; \
	  echo "From \`signoff sim signoff/nakiva.toml hd3 --at code=$(HD3_CODES)\` at every sign-off corner, runs in build/hd3-codes."; \
	  echo; $(PYTHON) benches/hd3_post.py --table build/hd3-codes || status=1; } > build/hd3_codes.md; \
	cat build/hd3_codes.md; exit $$status
