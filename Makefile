PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/chasp.toml
BENCHES = currents charge offset reset settle buffer power function

.PHONY: all benches test unit signoff sizing widths

all: benches

# every bench of the whole circuit at tt, printing its figures
benches:
	@set -e; for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0; \
	done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# full particle-swarm search of the pfd and drivers, then its widths into the netlists
sizing:
	$(PYTHON) -m sizing.pfd_drv --seed 1 --workers 3 --out runs/sizing

widths:
	$(PYTHON) -m sizing.apply_widths runs/sizing/result.json

# the whole sign-off; its last line decides, and the open list follows
signoff:
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status
