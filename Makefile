PYTHON ?= python3
CORNER ?= tt
N ?= 1
COUNTER := build/counter/hp_counter_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT := build/layout/dl_core.gds
EXTRACTED := build/extracted/dl_core.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup counter flow layout layout-plot test unit signoff tx trim calibrate record model datasheet core-signoff clean

all: counter

# PYTHON PACKAGES
build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

setup: build/setup.stamp

# COUNTER
# Verilator through ngspice's vlnggen gives the d_cosim model of the counter.
$(COUNTER): rtl/hp_counter.sv rtl/hp_counter_cosim.v
	rm -rf build/counter && mkdir -p build/counter
	cd build/counter && ngspice vlnggen $(CURDIR)/rtl/hp_counter_cosim.v $(CURDIR)/rtl/hp_counter.sv > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f $(COUNTER) || { echo "vlnggen built no $(COUNTER)"; tail -20 build/counter/vlnggen.log; exit 1; }

counter: $(COUNTER)

# COUNTER THROUGH THE OPENROAD FLOW
flow:
	bash flow/run.sh

# CORE LAYOUT
# Magic exits 0 even when the script stops on an error, so the GDS is removed
# first and looked for afterwards.
$(LAYOUT): layout/dl_core.tcl
	mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dl_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	test -f $(LAYOUT) || { echo "magic wrote no $(LAYOUT)"; grep -v '^Diagnostic' build/layout/magic.log | tail -20; exit 1; }

layout: $(LAYOUT)

$(EXTRACTED): $(LAYOUT) cells/dl_core.spice cells/delay_cell.spice
	signoff extract signoff/hutch_pulse_core.toml dl_core

# doc/dl_core_layout.png, drawn by KLayout's Python module ($$PYTHON_EXE)
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/dl_core_layout.png

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup counter layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

# BENCHES OUTSIDE SIGNOFF
# tx and trim run on the extracted core, as the transmitter configuration does
tx: setup counter $(EXTRACTED)
	$(PYTHON) -m hutch_pulse.tx --corner $(CORNER) --n $(N) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) --core $(EXTRACTED)

trim: setup counter $(EXTRACTED)
	$(PYTHON) -m hutch_pulse.trim --corner $(CORNER) --core $(EXTRACTED)

# K over the code at one process corner (CORNER=ss, tt or ff); CORE=build/extracted/dl_core.spice
# calibrates on the extracted core
calibrate: setup counter
	$(PYTHON) -m hutch_pulse.calibrate --corner $(CORNER) $(if $(CORE),--core $(CORE))

# RECORDED RUNS
# RECORD is codes, windows, drift, over-n, passives, stages, crossings or mismatch; CODES="a b ..." narrows the
# code sweep, CORE=build/extracted/dl_core.spice runs windows, drift and mismatch on the extracted
# core, and mismatch takes CODE= and SEED=
record: setup counter
ifeq ($(RECORD),crossings)
	$(PYTHON) -m hutch_pulse.crossings
else ifeq ($(RECORD),mismatch)
	$(PYTHON) -m hutch_pulse.mismatch --code $(CODE) $(if $(SEED),--seed $(SEED)) $(if $(CORE),--core $(CORE))
else
	$(PYTHON) -m hutch_pulse.records $(RECORD) --corner $(CORNER) $(if $(CODES),--codes $(CODES)) $(if $(CORE),--core $(CORE))
endif

core-signoff: setup layout
	signoff run signoff/hutch_pulse_core.toml

# MODEL
# the model at one corner on the extracted core, with its long PAM records; writes
# build/model/CORNER_TEMPC_VDDV/ (model.json, model.npz, model_psd.png)
model: setup $(EXTRACTED)
	$(PYTHON) -m hutch_pulse.model --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) \
	  $(if $(CODE),--code $(CODE)) --core $(EXTRACTED)

# DATASHEET
# doc/datasheet.md and doc/datasheet_*.png are generated here and committed. They take the
# last signoff run of the transmitter (SIGNOFF=DIR for another build/signoff folder; without
# one, a missing run is made first), make model at tt, ss and ff, and two transmissions at tt.
MODEL_RUNS := build/model/tt_27C_1.8V/model.json build/model/ss_-40C_1.62V/model.json build/model/ff_85C_1.98V/model.json
SIGNOFF_REPORT := build/signoff/hutch_pulse/report.json

build/model/%/model.json: $(EXTRACTED) hutch_pulse/model.py | setup
	$(PYTHON) -m hutch_pulse.model --corner $(firstword $(subst _, ,$*)) --core $(EXTRACTED)

$(SIGNOFF_REPORT): | setup counter layout
	signoff run signoff/hutch_pulse.toml

datasheet: setup $(EXTRACTED) $(MODEL_RUNS) $(if $(SIGNOFF),,$(SIGNOFF_REPORT))
	$(PYTHON) -m hutch_pulse.datasheet $(if $(SIGNOFF),--signoff $(SIGNOFF))

clean:
	rm -rf build
