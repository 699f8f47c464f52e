# Sante build, simulation and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sine idle ripple loop startup resume iq lvlshift linamp_block
BLOCK_BENCHES := lvlshift linamp_block hyscomp_block threshold drivers lockout peak_limit trimcomp_block rail_monitor

.PHONY: all build layout extract layout-png sim test measures signoff crossed flow datasheet clean

all: build

# compile the tester-mode logic
build: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@echo "build: trim_ctrl in Icarus"
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# draw linamp in Magic
layout: build/layout/linamp.gds

build/layout/linamp.gds: layout/linamp.tcl
	@echo "layout: linamp in Magic, log in build/layout/magic.log"
	@mkdir -p build/layout
	@rm -f $@ build/layout/lvlshift.gds
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/linamp.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
# Magic exits 0 after a script error, so look for one in the log.
	@if grep -q '^Error' build/layout/magic.log; then grep '^Error' build/layout/magic.log; exit 1; fi
	@test -s $@ && test -s build/layout/lvlshift.gds

# Extract linamp and merge its parallel fingers, for the whole-circuit benches of signoff/sante.toml. The
# extraction writes each finger of an array as a device of its own (the output stage alone has 200), and ngspice
# evaluates every one at each iteration. With each group of equal fingers as one device with a multiplier the same
# circuit runs faster (design notes, Benches and measures). Every net and capacitor of the extraction is kept.
extract: build/merged/linamp.spice

build/merged/linamp.spice: build/layout/linamp.gds cells/linamp.sp cells/lvlshift.sp signoff/linamp.toml scripts/merge_parallel.py
	@echo "extract: linamp from its layout, parallel fingers merged"
	@mkdir -p build/merged
	signoff extract signoff/linamp.toml linamp
	python3 scripts/merge_parallel.py build/extracted/linamp.spice $@

# draw a picture of the layout for the documents
layout-png: layout
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py build/layout/linamp.gds doc/linamp_layout.png

# every bench at the typical corner
sim: build layout extract
	signoff sim signoff/sante.toml $(BENCHES) --corner tt

# what CI runs
test: build layout extract measures signoff

measures:
	@echo "test: bench measures against known answers"
	python3 -m pytest -v tests

signoff: build layout extract
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config || status=$$?; \
	done; exit $$status

# block benches at the crossed corners, outside CI; writes doc/crossed_corners.md
crossed: build layout extract
	python3 scripts/crossed.py $(BLOCK_BENCHES)

# run trim_ctrl through the stock OpenROAD flow, into build/flow/trim_ctrl/
flow:
	bash benches/trim_flow.sh

# datasheet table and curves from a full run, outside CI, into doc/datasheet/ and doc/datasheet.md
SPEC ?= build/signoff/sante/spec
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run, for example make datasheet RUN='.ci/run on abc1234'"; exit 1; }
	python3 scripts/datasheet.py $(SPEC) --run "$(RUN)"

clean:
	rm -rf build
