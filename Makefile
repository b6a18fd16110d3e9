# DANAIF build and verification
PYTHON ?= python3
CONFIG := signoff/danaif.toml

.PHONY: all check test signoff gmid sizing trimsweep qbudget cmbudget startplot response crossings layout layout-plot clean

all: check

# the project's test command
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@start=$$(date +%s); \
	signoff run $(CONFIG); status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	exit $$status

gmid:
	$(PYTHON) -m danaif.gmid --corners tt ss_cold ss_hot ff_cold ff_hot

sizing: gmid
	$(PYTHON) -m danaif.sizing

trimsweep:
	$(PYTHON) -m danaif.trimsweep

qbudget:
	$(PYTHON) -m danaif.qbudget

cmbudget:
	$(PYTHON) -m danaif.cmbudget

startplot:
	$(PYTHON) -m danaif.startplot --corner ss_cold --code 31 --plot doc/startup_ss_cold.png

response:
	$(PYTHON) -m danaif.response --corner tt --plot doc/response_tt.png

crossings:
	$(PYTHON) -m danaif.crossings

layout:
	$(PYTHON) layout/danaif_core.py

# the klayout module lives in the EDA tools' own Python
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py

clean:
	rm -rf build
