# E-band PA: build, simulate one bench, and check
SHELL := /bin/bash
BENCH ?= system
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/cosim_top.so
RTL := rtl/cosim_top.v rtl/trim_sar.sv

.PHONY: all cosim sim test check pending clean

all: cosim

cosim: $(COSIM)

# vlnggen names its output after the first .v file and works in the current folder
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

sim: all
	signoff sim signoff/eband_pa.toml $(BENCH) --corner $(CORNER)

test:
	mkdir -p build
	python3 tests/run.py | tee build/unit_tests.log; exit $${PIPESTATUS[0]}

check: all test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "== unit tests"; \
	tail -n 1 build/unit_tests.log; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
