CORNER ?= tt_1v20_27
TM ?= 0
OFFSET ?= 25m
CONFIG := signoff/keihold.toml
COSIM := build/cosim/keihold_cosim.so
PYTHON ?= python3
# the KLayout Python of the design environment, with klayout.db
PYTHON_EXE ?= python3
GDS := build/gds/tia_opamp.gds
OSDI := build/model/keihold.osdi
JOBS ?= 8

.PHONY: all rtl gds osdi sim tester flow test pytest signoff pending corners mismatch layout model datasheet clean

all: rtl gds osdi

# SEQUENCER FOR D_COSIM
rtl: $(COSIM)

$(COSIM): rtl/keihold_cosim.sv rtl/keihold_seq.sv
	verilator --lint-only -Wall -sv --top-module keihold_cosim $^
	rm -rf build/cosim && mkdir -p build/cosim
	cat $^ > build/cosim/keihold_cosim.v
	cd build/cosim && ngspice -b vlnggen -- -sv keihold_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $@ || (cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1)

# TIA OP-AMP LAYOUT
# Every rule that simulates needs the GDS, because the sign-off configuration simulates the extracted op-amp.
gds: $(GDS)

$(GDS): layout/tia_opamp.py cells/tia_opamp.sp
	mkdir -p build/gds
	$(PYTHON_EXE) layout/tia_opamp.py $@

layout: $(GDS)
	signoff run signoff/tia_opamp.toml
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/tia_opamp_layout.png

# VERILOG-A MODEL
# Every signoff run loads the model, so every rule that runs signoff depends on it.
osdi: $(OSDI)

$(OSDI): model/keihold.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

model: $(GDS) $(OSDI)
	signoff sim $(CONFIG) model --corner '$(CORNER)' --samples 0 --out 'build/model_run/$(CORNER)'

# SIMULATION
sim: $(COSIM) $(GDS) $(OSDI)
	@$(PYTHON) scripts/keihold_sim.py channel --corner='$(CORNER)'

tester: $(COSIM) $(GDS) $(OSDI)
	@$(PYTHON) scripts/keihold_sim.py tester --corner='$(CORNER)' --tm='$(TM)' --offset='$(OFFSET)'

# SEQUENCER THROUGH THE OPENROAD FLOW
flow:
	signoff sim $(CONFIG) flow --samples 0 --out build/flow_run

# SIGN-OFF AND TESTS
test: $(COSIM) $(GDS) $(OSDI) pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) $(GDS) $(OSDI)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# SWEEPS
# Longer than CI. Each writes its table into doc/, misses included.
corners: $(COSIM) $(GDS) $(OSDI)
	$(PYTHON) scripts/sweeps.py corners -j $(JOBS)

mismatch: $(COSIM) $(GDS) $(OSDI)
	$(PYTHON) scripts/sweeps.py mismatch -j $(JOBS)

# DATASHEET
# from the last whole signoff run of signoff/keihold.toml in build/signoff/keihold, and its GDS
datasheet: $(GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/tia_opamp_layout.png
	$(PYTHON) scripts/datasheet.py


clean:
	rm -rf build
