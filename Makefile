# DANAIF build and verification
PYTHON ?= python3
CONFIG := signoff/danaif.toml
CORE_CONFIG := signoff/danaif_core.toml
REQUIREMENTS := build/.requirements

.PHONY: all check test model signoff gmid sizing trimsweep qbudget cmbudget cmmismatch startplot response crossings gateres modechange oppoints modeltrim modelresponse datasheet layout extract layout-plot clean

all: check

# the project's test command
check: test signoff

test: $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

# Python packages, installed again whenever requirements.txt changes
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p $(@D)
	touch $@

# the drawn core first, then every row with the core extracted
signoff: layout model
	@start=$$(date +%s); \
	signoff run $(CORE_CONFIG); core=$$?; \
	signoff run $(CONFIG); status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	[ $$core -eq 0 ] && [ $$status -eq 0 ]

# the behavioural view, compiled from source on every run
model:
	mkdir -p build/model
	openvaf model/danaif_bpf.va -o build/model/danaif_bpf.osdi

gmid: $(REQUIREMENTS)
	$(PYTHON) -m danaif.gmid --corners tt ss_cold ss_hot ff_cold ff_hot

sizing: gmid $(REQUIREMENTS)
	$(PYTHON) -m danaif.sizing

trimsweep: extract
	$(PYTHON) -m records.trimsweep --extracted

qbudget: $(REQUIREMENTS)
	$(PYTHON) -m records.qbudget

# device probes need instance names, so the budget runs on the core's schematic
cmbudget: $(REQUIREMENTS)
	$(PYTHON) -m records.cmbudget

cmmismatch: extract
	$(PYTHON) -m records.cmmismatch

startplot: extract
	$(PYTHON) -m records.startplot --extracted --corner ss_cold --code 31 --plot doc/startup_ss_cold.png

response: extract
	$(PYTHON) -m records.response --extracted --corner tt --plot doc/response_tt.png

crossings: extract
	$(PYTHON) -m records.crossings --extracted

gateres: extract
	$(PYTHON) -m records.gateres

modechange: extract
	$(PYTHON) -m records.modechange

oppoints: extract
	$(PYTHON) -m records.oppoints

# records through the Verilog-A model, too long for CI
modeltrim: extract model
	$(PYTHON) -m records.modelrecord trim --extracted --doc doc/model_trim.md

modelresponse: extract model
	$(PYTHON) -m records.modelrecord response --extracted --doc doc/model_response.md --plot doc/model_response.png

# Its prerequisites redraw and re-extract the core, so it runs without -j and never beside
# another make of this tree, to keep them from racing on build/gds and build/extracted
datasheet: extract startplot layout-plot
	$(PYTHON) -m records.datasheet

layout: $(REQUIREMENTS)
	$(PYTHON) layout/danaif_core.py

# C-only extraction of the drawn core, for the make targets that take --extracted
extract: layout
	signoff extract signoff/danaif_core.toml danaif_core

# the klayout module lives in the EDA tools' own Python
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py

clean:
	rm -rf build
