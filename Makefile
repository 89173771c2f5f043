SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
RUN_NAME ?= the sign-off run of make test
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl aer-rx-sim aer-rx-flow tables layout abutment run test pytest signoff preamp-op threshold-cold threshold-sweep crossed schematic intrascene noise-shares model error-budget curves datasheet clean

all: rtl

# LOGIC
rtl: build/rtl/aer_rx.vvp

build/rtl/aer_rx.vvp: rtl/aer_rx.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

aer-rx-sim:
	$(PYTHON) tools/aer_rx_bench.py --out build/aer_rx/sim

aer-rx-flow:
	$(PYTHON) tools/aer_rx_flow.py --out build/aer_rx/flow

# LAYOUT
layout:
	$(PYTHON) layout/core.py --out build/gds --plot doc/core_layout.png

# A 3 x 3 array of cores at the pitch through the kit's DRC deck, so abutted pixels join their
# straps and break no rule.
abutment:
	$(PYTHON) layout/core.py --out build/gds --array 3
	$(PYTHON) tools/abutment_drc.py build/gds/pixel_array.gds --out runs/abutment.md

# SIZING TABLES
tables:
	$(PYTHON) tools/gmid_sweep.py --out tools/tables --jobs $(JOBS)

# MAIN JOB
run: rtl layout
	$(PYTHON) tools/run_pixel.py --corner tt --plot doc/ramps_tt.png

preamp-op:
	$(PYTHON) tools/preamp_op.py

# LONG RUNS OUTSIDE CI
# Each records its table under runs/, failures included, with the command that made it.
record = { printf '%s\n\n%s\n\n' "$(1)" "Made by \`make $@\` on $$(date -u +%Y-%m-%d). signoff sim says: $$(tail -n 1 $(2).log)"; \
	cat $(2)/spec/table.md; printf '\n%s\n\n```\n' "Every value:"; cat $(2)/spec/values.csv; printf '```\n'; } > $(3)

threshold-cold: rtl layout
	$(SIGNOFF) sim signoff/davpixel.toml threshold --corner ss_cold --samples 30 -j $(JOBS) --out build/signoff/threshold_cold | tee build/signoff/threshold_cold.log
	$(call record,# Threshold over 30 mismatch samples at ss_cold,build/signoff/threshold_cold,runs/threshold_cold.md)

# The operating point must converge without a fallback at every setting and sample, and the
# datasheet's threshold against VthetaR comes from this record. The threshold rows' limits hold at
# 0.33 V alone, so signoff's verdict on the other settings is not the sweep's: the record judges
# each run by its fallback note and its printed thresholds, and fails on any miss.
SWEEP := build/signoff/threshold_sweep
SWEEP_CORNERS := tt,ss_hot
SWEEP_VTHR := 0.10,0.20,0.33,0.40,0.50

threshold-sweep: rtl layout
	mkdir -p build/signoff
	$(SIGNOFF) sim signoff/davpixel.toml threshold --corner $(SWEEP_CORNERS) --samples 30 --at vthr=$(SWEEP_VTHR) -j $(JOBS) --out $(SWEEP) > $(SWEEP).log || true
	tail -n 3 $(SWEEP).log
	$(PYTHON) tools/threshold_sweep.py $(SWEEP) --made-by "make threshold-sweep" --out runs/threshold_sweep.md \
	  --corners $(SWEEP_CORNERS) --vthr $(SWEEP_VTHR) --samples 30

CROSSED_BENCHES := photoreceptor_loop preamp_alone differencing_loop comparator_alone handshake_alone adaptation_loop gain latency

crossed: rtl layout
	$(SIGNOFF) sim runs/crossed.toml $(CROSSED_BENCHES) -j $(JOBS) --out build/signoff/crossed_sweep | tee build/signoff/crossed_sweep.log
	$(call record,# Block benches at the crossed corners,build/signoff/crossed_sweep,runs/crossed.md)

ROW_BENCHES := ramps gain threshold agreement latency noise supply photoreceptor_loop differencing_loop \
	adaptation_loop startup vph_sweep reset_kick

# Rows missed on the schematics are part of the record, so signoff's verdict does not stop it.
schematic: rtl
	mkdir -p build/signoff
	$(SIGNOFF) sim signoff/davpixel.toml $(ROW_BENCHES) --schematic -j $(JOBS) --out build/signoff/schematic > build/signoff/schematic.log || true
	$(call record,# Every row of the channel on the schematics,build/signoff/schematic,runs/schematic.md)

intrascene: rtl layout
	$(PYTHON) tools/intrascene.py --corners tt,ss_hot --jobs $(JOBS) --out runs/intrascene.md

noise-shares:
	$(SIGNOFF) sim signoff/davpixel.toml noise_shares --schematic --corner tt,ss_hot,ff_hot --at temp=70 -j $(JOBS) --out build/signoff/noise_shares
	{ printf '%s\n\n%s\n\n```\n' "# Noise of each device at 200 pA and 70 C, schematic" "Made by \`make noise-shares\`, in log-intensity units rms."; \
	  for log in build/signoff/noise_shares/spec/noise_shares/*/run.log; do \
	    echo "$$(basename $$(dirname $$log)):"; grep -E '^(noise_rms|noise_photodiode|share of|noise_other)' $$log || exit 1; \
	  done; printf '```\n'; } > runs/noise_shares.md

# MODEL
# The model's block runs at tt and at tt with 70 C, then the model alone on their parameter files.
# The bench runs two ngspice runs of its own at once, so signoff gets one core for it.
model: rtl layout
	mkdir -p build/signoff
	$(SIGNOFF) sim signoff/davpixel.toml model --corner tt -j 1 --out build/signoff/model_tt | tee build/signoff/model_tt.log
	$(SIGNOFF) sim signoff/davpixel.toml model --corner tt --at temp=70 -j 1 --out build/signoff/model_hot | tee build/signoff/model_hot.log
	$(PYTHON) tools/model_alone.py --made-by "make model" --out runs/model.md \
	  --typical build/signoff/model_tt/spec/model/tt/model_params.txt \
	  --hot build/signoff/model_hot/spec/model/tt_temp_70.0/model_params.txt \
	  --bench-output build/signoff/model_tt/spec/model/tt/command.log \
	  --bench-output build/signoff/model_hot/spec/model/tt_temp_70.0/command.log

# ERROR BUDGET AND DATASHEET
# runs/budget.toml adds the budget's block benches, and the rows that make signoff sample them, to
# the channel's configuration.
BUDGET := build/signoff/error_budget

error-budget: rtl layout
	mkdir -p $(BUDGET)
	$(SIGNOFF) sim runs/budget.toml threshold gain budget_comparators budget_reset --corner tt --samples 30 -j $(JOBS) --out $(BUDGET)/mismatch | tee $(BUDGET)/mismatch.log
	$(SIGNOFF) sim runs/budget.toml noise --corner tt --at temp=70 -j $(JOBS) --out $(BUDGET)/noise | tee $(BUDGET)/noise.log
	$(PYTHON) tools/error_budget.py --mismatch $(BUDGET)/mismatch --noise $(BUDGET)/noise --out runs/error_budget.md

# Reads the threshold samples that make error-budget leaves.
curves: rtl layout
	$(SIGNOFF) sim runs/budget.toml budget_bandwidth budget_latency --corner tt --at iph=20p,200p,2n,20n -j $(JOBS) --out build/signoff/curves_light | tee build/signoff/curves_light.log
	$(SIGNOFF) sim runs/budget.toml budget_noise_spectrum --corner tt --at temp=70 -j $(JOBS) --out build/signoff/curves_noise | tee build/signoff/curves_noise.log
	$(PYTHON) tools/curves.py --light build/signoff/curves_light --noise build/signoff/curves_noise --threshold $(BUDGET)/mismatch --out runs/curves.md

# The tables come from the last sign-off run of the channel (make signoff), the plots from runs/.
datasheet:
	$(PYTHON) tools/datasheet_plots.py --curves runs/curves.md --model runs/model.md --out doc
	$(PYTHON) tools/datasheet_table.py build/signoff/davpixel --name "$(RUN_NAME)" --document doc/datasheet.md

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
