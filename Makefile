# Sante build, simulation and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sine idle ripple loop startup resume iq lvlshift linamp_block
BLOCK_BENCHES := lvlshift linamp_block hyscomp_block drivers trimcomp_block rail_monitor

.PHONY: all build sim test measures signoff crossed clean

all: build

# compile the tester-mode logic
build: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@echo "build: trim_ctrl in Icarus"
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# every bench at the typical corner
sim: build
	signoff sim signoff/sante.toml $(BENCHES) --corner tt

# what CI runs
test: build measures signoff

measures:
	@echo "test: bench measures against known answers"
	python3 -m pytest -v tests

signoff: build
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config || status=$$?; \
	done; exit $$status

# block benches at the crossed corners, outside CI; writes doc/crossed_corners.md
crossed: build
	python3 scripts/crossed.py $(BLOCK_BENCHES)

clean:
	rm -rf build
