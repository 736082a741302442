# Bihold: two commands on a fresh machine, `make sample` and `make test`.

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
WORKERS ?= $(shell nproc)
CELLS := bh_dff_tg_1 sky130_fd_sc_hd__dfxtp_1
CORNER := tt_025C_1v80
LIBS := bihold kitflops
BUILD ?= build

.PHONY: sample test lib lib-commit cisample kitmedian kitpulses prelayout prelayout-flops study bench signoff roundtrip clean

$(BIN)/bihold: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# MAIN JOB: THE CI SAMPLE, CHARACTERISED, GATED AND SIGNED OFF
sample: $(BIN)/bihold
	$(BIN)/bihold --workers $(WORKERS) sample
	signoff run signoff/cisample.toml

test: $(BIN)/bihold
	$(BIN)/bihold prelayout write
	$(BIN)/pytest -q

signoff: $(BIN)/bihold
	$(BIN)/bihold prelayout write
	signoff run signoff/cisample.toml

# THE COMMITTED LIBRARIES OF OUR FLOPS AND THE KIT FLOPS, THEIR VERILOG, REPORTS AND GATE POINTS
lib: $(BIN)/bihold
	$(BIN)/bihold --workers $(WORKERS) --build $(BUILD) lib
	$(MAKE) lib-commit

# After a run of bihold lib (or bihold lib --from-raw): copy what it wrote into the tree and sign it off.
lib-commit: $(BIN)/bihold
	cp $(foreach lib,$(LIBS),$(BUILD)/lib/$(lib)_$(CORNER).lib) liberty/
	$(BIN)/bihold verilog liberty/bihold_$(CORNER).lib --cells bh_sdff_tg_1
	$(foreach lib,$(LIBS),mkdir -p reports/$(lib)_$(CORNER) && cp $(BUILD)/reports/$(lib)_$(CORNER)/*.md reports/$(lib)_$(CORNER)/ &&) true
	$(BIN)/python -m bihold.qa.committed points $(foreach lib,$(LIBS),liberty/$(lib)_$(CORNER).lib) > cells/committed_gate.toml
	$(BIN)/bihold prelayout write
	$(foreach lib,$(LIBS),signoff run signoff/$(lib).toml &&) true

# THE CI SAMPLE LIBRARY AND ITS VERILOG, REBUILT AND COMMITTED
cisample: $(BIN)/bihold
	$(BIN)/bihold --workers $(WORKERS) sample
	cp build/lib/cisample_$(CORNER).lib liberty/cisample_$(CORNER).lib
	$(BIN)/bihold verilog liberty/cisample_$(CORNER).lib --cells bh_dff_tg_1
	cp build/reports/*.md reports/
	signoff run signoff/cisample.toml

# METHOD STUDIES: SIMULATOR STEP AND STARTING INDEX
study: $(BIN)/bihold
	$(BIN)/bihold --workers $(WORKERS) study

# KIT FLOP AGAINST THE KIT: BARE PLAIN, ESTIMATED (THE GATE) AND EXTRACTED, EACH CHARACTERISED HERE
kitmedian: $(BIN)/bihold
	$(BIN)/python -m bihold.qa.kitmedian run --workers $(WORKERS)

# DFXTP_1'S MINIMUM PULSE WIDTH AGAINST THE KIT'S, A DIAGNOSIS SECTION OF reports/kit_median.md
kitpulses: $(BIN)/bihold
	$(BIN)/python -m bihold.qa.kitmedian pulses --workers $(WORKERS)

# PRE-LAYOUT ESTIMATE: FIT ON THE KIT'S EXTRACTED CELLS, CHOOSE A VARIANT, WRITE cells/prelayout.toml
prelayout: $(BIN)/bihold
	$(BIN)/bihold --workers $(WORKERS) prelayout fit

# AFTER THE CHOICE: EVERY VARIANT ON THE GATED KIT FLOPS, A DIAGNOSIS (reports/prelayout_flops.md)
# A gated flop with no cell description fails it; FLOPS names some of them.
prelayout-flops: $(BIN)/bihold
	$(BIN)/bihold --workers $(WORKERS) prelayout flops $(if $(FLOPS),--cells $(FLOPS))

# LIBERTY ROUND TRIP OF EVERY sky130_fd_sc_hd AND sg13g2_stdcell CORNER, AND THE PEER READER
roundtrip: $(BIN)/bihold
	$(BIN)/bihold --workers $(WORKERS) liberty roundtrip --all --peer --report reports/roundtrip.md

# UNIT SCALING OF EVERY LIBERTY FILE OF THE KITS AND FLOW PLATFORMS, TWO WORKERS (NOT RUN IN CI)
.PHONY: scalekits
scalekits: $(BIN)/bihold
	$(BIN)/python -m bihold.liberty.scalekits --report reports/scale_kits.md

# ONE SESSION AGAINST ONE PROCESS A STEP
bench: $(BIN)/bihold
	$(BIN)/python -m bihold.char.bench

clean:
	rm -rf build
