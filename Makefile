CORNER ?= tt_1v20_27
TM ?= 0
OFFSET ?= 25m
CONFIG := signoff/keihold.toml
COSIM := build/cosim/keihold_cosim.so
PYTHON ?= python3
JOBS ?= 8

.PHONY: all rtl sim tester test pytest signoff pending corners mismatch layout model datasheet clean

all: rtl

# SEQUENCER FOR D_COSIM
rtl: $(COSIM)

$(COSIM): rtl/keihold_cosim.sv rtl/keihold_seq.sv
	verilator --lint-only -Wall -sv --top-module keihold_cosim $^
	rm -rf build/cosim && mkdir -p build/cosim
	cat $^ > build/cosim/keihold_cosim.v
	cd build/cosim && ngspice -b vlnggen -- -sv keihold_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $@ || (cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1)

# SIMULATION
sim: $(COSIM)
	@$(PYTHON) scripts/keihold_sim.py channel --corner='$(CORNER)'

tester: $(COSIM)
	@$(PYTHON) scripts/keihold_sim.py tester --corner='$(CORNER)' --tm='$(TM)' --offset='$(OFFSET)'

# SIGN-OFF AND TESTS
test: $(COSIM) pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# SWEEPS
# Longer than CI. Each writes its table into doc/, misses included.
corners: $(COSIM)
	$(PYTHON) scripts/sweeps.py corners -j $(JOBS)

mismatch: $(COSIM)
	$(PYTHON) scripts/sweeps.py mismatch -j $(JOBS)

# PARTS NOT BUILT YET
layout model datasheet:
	@echo "make $@: not built yet. The $@ is on the open-items list in signoff/pending."; exit 1

clean:
	rm -rf build
