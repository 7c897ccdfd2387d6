# aitlo8

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/aitlo8.toml
CORNER ?= tt
CROSSED_BENCHES ?= divider loop startup noise arm_op filter servo_loop trim100 trim800
JOBS ?= 2

.PHONY: all setup test typical crossed converge band filter-bank twotone dac check-generated layout extract plot flow signoff pending clean model-laws model-sweeps rtl-check cut-record

all: check-generated test

# Python environment for the benches and tests
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Unit tests of the measurement code
test: setup
	$(VENV)/bin/python -m pytest -q tests

# Whole circuit at one corner, no mismatch: trim, transient, figures
typical: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) tx800 --corner $(CORNER) --samples 0
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) tx400 --corner $(CORNER) --samples 0
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) tx200 --corner $(CORNER) --samples 0

# Block benches at the crossed corners, outside CI; results in build/crossed
crossed: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m aitlo8.crossed --bench $(CROSSED_BENCHES) --jobs $(JOBS)

# Fixed-code benches of tx200 at each time step, outside CI; configuration in build/converge
converge: setup layout
	$(VENV)/bin/python -m aitlo8.converge

# Whole circuit at 150, 300 and 600 MHz at tt and ss, 1.08 V, 85 C, outside CI; results in doc/band_results.csv
band: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m aitlo8.band run --jobs $(JOBS)

# Output capacitance of every filter code at each corner, written to aitlo8/filter_bank.csv
filter-bank: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m aitlo8.filters measure

# Duty laws of the model at every corner, written to aitlo8/duty_laws.csv
model-laws: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m aitlo8.sweeps laws --jobs $(JOBS)

# Cut record from the transistors at the locked corners and both bench LOs, then the sequencer's cut table
cut-record: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m aitlo8.cuts record --jobs $(JOBS)
	$(VENV)/bin/python -m tb.cut_points

# Code, band and mismatch sweeps of the model, recorded in doc/model_sweeps.rst
model-sweeps: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m aitlo8.sweeps all --jobs $(JOBS)

# Two tones at 100 MHz through the whole circuit, outside CI; summary in build/twotone
# TWOTONE_VOLTS sets each tone's amplitude, and TWOTONE_OUT the folder, which signoff empties first.
twotone: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python -m aitlo8.twotone run --volts $(or $(TWOTONE_VOLTS),0.125) --out $(or $(TWOTONE_OUT),build/twotone)

# DAC ladder, sized by its script
dac: setup
	$(VENV)/bin/python design/dac_ladder.py

# Generated sources must equal what their generators write now
check-generated: setup
	cp design/dac.sp build/dac.sp.committed
	$(VENV)/bin/python design/dac_ladder.py
	diff -u build/dac.sp.committed design/dac.sp

# Sequencer: lint, synthesis without latches, cell count, cut table as the cut record gives it
rtl-check: setup
	verilator --lint-only -Wall -Irtl rtl/trim_sequencer.sv
	mkdir -p build/rtl-check
	yosys -q -p "read_slang rtl/trim_sequencer.sv; synth -top trim_sequencer; check -assert; select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR_*; tee -q -o build/rtl-check/stat.txt stat"
	grep -E "^ +[0-9]+ +cells$$" build/rtl-check/stat.txt
	$(VENV)/bin/python -m tb.cut_points --check

# Delay array layout, drawn by its Magic script into build/layout
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/delay_array.tcl </dev/null
	$(MAKE) --no-print-directory extract

# Extracted array with merged fingers, which sign-off simulates, into build/pex
extract:
	rm -rf build/pex
	mkdir -p build/pex
	cd build/pex && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null

# Picture of the drawn array for the documents
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/delay_array.gds doc/delay_array_layout.png

# Sequencer through the stock flow at slow and fast, into build/flow
flow:
	$(PYTHON) flow/flow.py

# Full sign-off run
signoff: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
