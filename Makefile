PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl tables run test pytest signoff preamp-op threshold-cold clean

all: rtl

# LOGIC
rtl: build/rtl/aer_rx.vvp

build/rtl/aer_rx.vvp: rtl/aer_rx.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# SIZING TABLES
tables:
	$(PYTHON) tools/gmid_sweep.py --out tools/tables --jobs $(JOBS)

# MAIN JOB
run: rtl
	$(PYTHON) tools/run_pixel.py --corner tt --plot doc/ramps_tt.png

preamp-op:
	$(PYTHON) tools/preamp_op.py

# LONG RUNS OUTSIDE CI
threshold-cold: rtl
	$(SIGNOFF) sim signoff/davpixel.toml threshold --corner ss_cold --samples 30 -j $(JOBS) --out build/signoff/threshold_cold

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
