# E-band PA: build, simulate one bench, and check
SHELL := /bin/bash
BENCH ?= system
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/cosim_top.so
RTL := rtl/cosim_top.v rtl/trim_sar.sv

CROSSED := $(shell sed -n 's/^name = "\([a-z]*_[0-9]*c[a-z_]*\)"$$/\1/p' corners/crossed.toml)
CROSSED_BENCHES := combiner startup sparam branch system
CROSSED_JOBS ?= 6

TRIM_CORNERS := tt ss_0c ss_85c ff_0c ff_85c
TRIM_JOBS ?= 3
comma := ,
space := $(empty) $(empty)

.PHONY: all cosim layout layout-png sim test check datasheet pending clean crossed crossed-one power-up slow-ramp trim-mismatch trim-crossed trim-supply ready-mismatch

all: cosim layout

cosim: $(COSIM)

layout: build/gds/pa_core.gds

build/gds/pa_core.gds: layout/pa_core.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_core.py -rd output=$@

# picture of the drawn cell, committed under doc/
layout-png: build/gds/pa_core.gds
	$(PYTHON_EXE) doc/layout_png.py $< doc/pa_core_layout.png

# vlnggen names its output after the first .v file and works in the current folder
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen --x-initial-edge $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# The system bench runs once: no mismatch samples, and at tt only 27 C of the pdc row's temperatures
SIM_ARGS = $(if $(filter system,$(BENCH)),--samples 0 $(if $(filter tt,$(CORNER)),--at temp=27))
SYSTEM_RUN = build/signoff/eband_pa.sim.system/spec/system

sim: all
	signoff sim signoff/eband_pa.toml $(BENCH) --corner $(CORNER) $(SIM_ARGS)
	@if [ $(BENCH) = system ]; then \
	  run=$$(ls -d $(SYSTEM_RUN)/$(CORNER)*/ | head -n 1); \
	  echo "== system at $(CORNER)"; \
	  grep -E '^(code_untrimmed|trim_code|pdc_idle_mw|pdc_search_mw|pdc_mw|gain_db) = ' $$run/run.log; \
	  awk '{ printf "%-9s cell %s  %6.2f mA\n", $$1, $$2, $$3 * 1000 }' $$run/tails.dat; \
	fi

test:
	mkdir -p build
	python3 tests/run.py | tee build/unit_tests.log; exit $${PIPESTATUS[0]}

check: all test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== datasheet"; \
	$(MAKE) --no-print-directory datasheet DATASHEET_OUT=build/datasheet || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "== unit tests"; \
	tail -n 1 build/unit_tests.log; \
	exit $$status

# Datasheet from the last signoff run of both configurations; doc/ holds the one of the sign-off run
DATASHEET_OUT ?= doc
DATASHEET_RUN ?= run of make check at commit $(shell git rev-parse --short HEAD 2>/dev/null)
datasheet:
	python3 doc/datasheet.py --run "$(DATASHEET_RUN)" --out $(DATASHEET_OUT)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Each crossed corner runs in its own copy of the tree, because signoff keeps one folder a bench.
# Mismatch samples stay at the typical corner.
crossed: all
	rm -rf build/crossed && mkdir -p build/crossed
	printf '%s\n' $(CROSSED) | xargs -P $(CROSSED_JOBS) -I@ $(MAKE) --no-print-directory crossed-one CROSS=@
	set -o pipefail; grep -h -E '^(row |[a-z]+ [a-z0-9_]+( [a-z]+=[0-9.]+)*:|[a-z]+ exit )' \
	  $(foreach corner,$(CROSSED),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)/$(bench).log)) \
	  | tee build/crossed/summary.txt
	@! grep -l -E 'gave no value|not measured' build/crossed/*/*.log || { echo "make crossed: the logs above hold runs without a value"; exit 1; }

# The corner's own temperature keeps sim from adding the 0 and 85 C runs of the typical-only pdc row
crossed-one: CROSS_TEMP = $(if $(findstring _85c,$(CROSS)),85,0)
crossed-one:
	mkdir -p build/crossed/$(CROSS)/tree/build
	rsync -a --exclude /build --exclude /.git ./ build/crossed/$(CROSS)/tree/
	cp -r build/cosim build/crossed/$(CROSS)/tree/build/
	cd build/crossed/$(CROSS)/tree && for bench in $(CROSSED_BENCHES); do \
	  at=; [ $$bench = system ] && at="--at temp=$(CROSS_TEMP)"; \
	  signoff sim corners/crossed.toml $$bench --corner $(CROSS) --samples 0 $$at > ../$$bench.log 2>&1; \
	  echo "$$bench exit $$? at $(CROSS)" >> ../$$bench.log; \
	done

# Recorded system runs outside CI (corners/recorded.toml); each takes tens of minutes
power-up: all
	set -o pipefail; signoff sim corners/recorded.toml power_up --corner tt | tee build/power_up.log

SLOW_RAMP_CORNERS ?= tt,ss_0c,ss_85c,ff_85c
slow-ramp: all
	set -o pipefail; signoff sim corners/recorded.toml slow_ramp --corner $(SLOW_RAMP_CORNERS) -j 4 \
	  --out build/slow_ramp | tee build/slow_ramp.log

# DC trim search with 20 mismatch samples at each corner, and one run without mismatch for the
# low range's systematic offset (low-range mean error less high-range mean error); the error
# terms of the loop over the samples go to build/trim_mismatch/terms.md
trim-mismatch:
	rm -rf build/trim_mismatch && mkdir -p build/trim_mismatch
	@status=0; for corner in $(TRIM_CORNERS); do \
	  signoff sim corners/trim_mismatch.toml trimdc --corner $$corner -j $(TRIM_JOBS) \
	    --out build/trim_mismatch/$$corner > build/trim_mismatch/$$corner.log 2>&1 || status=1; \
	  signoff sim corners/trim_mismatch.toml trimdc --corner $$corner --samples 0 \
	    --out build/trim_mismatch/$${corner}_nominal > build/trim_mismatch/$${corner}_nominal.log 2>&1 || status=1; \
	done; \
	for corner in $(TRIM_CORNERS); do \
	  grep -h '^row trim_dc_mismatch' build/trim_mismatch/$$corner.log || { echo "$$corner: no row value"; status=1; }; \
	  sed -n 's/^trimdc [a-z0-9_]*: .*trim_code=\([0-9]*\).*high_mean_error_pct=\([-0-9.e]*\), low_mean_error_pct=\([-0-9.e]*\).*/\1 \2 \3/p' \
	    build/trim_mismatch/$${corner}_nominal.log | awk -v corner=$$corner \
	    '{ printf "%s without mismatch: code %d, high %+.2f%%, low %+.2f%%, low-range offset %+.2f%%\n", corner, $$1, $$2, $$3, $$3 - $$2; found = 1 } \
	     END { if (!found) { print corner ": no run without mismatch"; exit 1 } }' || status=1; \
	done > build/trim_mismatch/summary.txt; \
	for corner in $(TRIM_CORNERS); do \
	  echo "$$corner"; \
	  python3 meas/trim_terms.py build/trim_mismatch/$${corner}_nominal/spec/trimdc/$$corner/run.log \
	    build/trim_mismatch/$$corner/spec/trimdc/$${corner}_sample_*/run.log || status=1; \
	done > build/trim_mismatch/terms.md; \
	cat build/trim_mismatch/summary.txt build/trim_mismatch/terms.md; \
	! grep -q -E 'no row value|no run without|missed' build/trim_mismatch/summary.txt && exit $$status

# DC trim search without mismatch across vcc at the five corners; for each corner the lowest
# vcc from which the code holds up to 2.375 V goes to build/trim_supply/summary.txt
TRIM_SUPPLY ?= 2.0,2.025,2.05,2.075,2.1,2.125,2.15,2.175,2.2,2.225,2.25,2.275,2.3,2.325,2.35,2.375,2.5,2.625
trim-supply: all
	rm -rf build/trim_supply && mkdir -p build/trim_supply
	signoff sim corners/trim_mismatch.toml trimdc --corner $(subst $(space),$(comma),$(TRIM_CORNERS)) --samples 0 \
	  --at vdd=$(TRIM_SUPPLY) -j $(TRIM_JOBS) --out build/trim_supply/runs > build/trim_supply/runs.log 2>&1 || true
	set -o pipefail; python3 meas/trim_supply.py build/trim_supply/runs/spec/trimdc --corners $(subst $(space),$(comma),$(TRIM_CORNERS)) \
	  --supplies $(TRIM_SUPPLY) --move | tee build/trim_supply/summary.txt

# Rising and falling ready trips over 20 mismatch samples at tt (corners/ready_mismatch.toml)
ready-mismatch: all
	set -o pipefail; signoff sim corners/ready_mismatch.toml startup --corner tt -j $(TRIM_JOBS) \
	  --out build/ready_mismatch | tee build/ready_mismatch.log

clean:
	rm -rf build

# Final trim code and tail errors of the DC trim deck at every crossed corner, without mismatch
trim-crossed: all
	rm -rf build/trim_crossed && mkdir -p build/trim_crossed
	printf '%s\n' $(CROSSED) | xargs -P $(TRIM_JOBS) -I@ sh -c \
	  'signoff sim corners/trim_crossed.toml trimdc --corner @ --samples 0 --out build/trim_crossed/@ > build/trim_crossed/@.log 2>&1; echo "exit $$? at @" >> build/trim_crossed/@.log'
	set -o pipefail; grep -h -E '^trimdc [a-z0-9_]+:' $(foreach corner,$(CROSSED),build/trim_crossed/$(corner).log) \
	  | sed -E 's/^trimdc ([a-z0-9_]+):.*trim_code=([0-9]+).*tail_error_pct=([0-9.]+)\.\.([0-9.]+).*/\1 code \2, tail error \3 to \4 %/' \
	  | tee build/trim_crossed/summary.txt
	@test $$(grep -c -E '^[a-z0-9_]+ code [0-9]+,' build/trim_crossed/summary.txt) -eq $(words $(CROSSED)) || { echo "make trim-crossed: a corner gave no value"; exit 1; }

# Logic bench outside signoff: the Verilator bench and the Icarus reset test, in build/logic
.PHONY: logic
logic:
	bash benches/logic.sh

# Trim controller through Yosys and the OpenROAD flow, with its timing and violations (build/flow)
.PHONY: flow
flow:
	bash flow/run.sh
