PYTHON ?= python3
KLAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG = signoff/chasp.toml
CORE = signoff/chasp_core.toml
BENCHES = currents charge offset reset settle buffer power startup function

.PHONY: all benches deps test unit layout margins signoff sizing widths crossings

all: benches

# every bench of the whole circuit at tt, printing its figures
benches:
	@set -e; for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0; \
	done

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps unit layout margins signoff

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core, into build/layout
layout:
	$(KLAYOUT_PY) layout/draw.py build/layout

# the project's own margins of LU.b and the wide-metal spacing on the drawn core
margins: layout
	$(KLAYOUT_PY) layout/margins.py build/layout/chasp_pump.gds build/layout/chasp_mirror.gds build/layout/chasp_buf.gds

# full particle-swarm search of the pfd and drivers, then its widths into the netlists
sizing:
	$(PYTHON) -m sizing.pfd_drv --seed 1 --workers 4 --out runs/sizing

widths:
	$(PYTHON) -m sizing.apply_widths runs/sizing/result.json

# each block's shortest bench once at the crossings of the operating ranges, outside CI
crossings: layout
	$(PYTHON) bench/crossings.py

# the whole sign-off of the drawn core and of the circuit; each last line decides, and the open list follows
signoff:
	@status=0; \
	$(SIGNOFF) run $(CORE) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status
