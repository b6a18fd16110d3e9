# DANAIF build and verification
PYTHON ?= python3
CONFIG := signoff/danaif.toml

.PHONY: all check test signoff gmid sizing trimsweep qbudget response crossings clean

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

response:
	$(PYTHON) -m danaif.response --corner tt --plot doc/response_tt.png

crossings:
	$(PYTHON) -m danaif.crossings

clean:
	rm -rf build
