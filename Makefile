PYTHON ?= python3
KLAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG = signoff/chasp.toml
CORE = signoff/chasp_core.toml
BENCHES = currents charge offset reset settle settle_states buffer power startup function acquire

.PHONY: all benches deps test unit layout margins signoff sizing widths crossings flow ctrl-netlist ctrl-build plots lock

all: benches

# every bench of the whole circuit at tt, printing its figures
benches:
	@set -e; for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0; \
	done

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps unit layout margins ctrl-build signoff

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

# chasp_ctrl through the kit's stock OpenROAD flow into build/flow, with its routed slack and violations
flow:
	bash flow/run.sh

# the flow's synthesised chasp_ctrl as the subcircuit that chasp instantiates
CTRL_SYNTH = build/flow/results/ihp-sg13g2/chasp_ctrl/base/1_2_yosys.v
CTRL_PORTS = REF=ref_clk,EN=en,RANGE=range_sel,PFD_EN=pfd_en,BIAS_EN=bias_en,RANGE_OUT=range_out

ctrl-netlist: flow
	$(PYTHON) rtl/spice_netlist.py $(CTRL_SYNTH) netlist/chasp_ctrl.sp --top chasp_ctrl --ports $(CTRL_PORTS)

# the subcircuit built from the RTL today, which the sign-off compares with the committed one
ctrl-build: flow
	mkdir -p build/ctrl
	$(PYTHON) rtl/spice_netlist.py $(CTRL_SYNTH) build/ctrl/chasp_ctrl.sp --top chasp_ctrl --ports $(CTRL_PORTS)

# the model in its loop, with parameters from the model bench at LOCK_CORNER: lock transients and a reference-spur estimate, into runs/model
LOCK_CORNER ?= tt
lock:
	$(PYTHON) bench/lock.py --corner $(LOCK_CORNER) --out runs/model

# each block's shortest bench once at the crossings of the operating ranges, outside CI
crossings: layout
	$(PYTHON) bench/crossings.py

# pictures of the datasheet from the circuit's sign-off run folders at tt
plots:
	$(PYTHON) doc/plots.py --out doc \
		--charge build/signoff/chasp/spec/charge/tt/run.log \
		--currents build/signoff/chasp/spec/currents/tt/run.log \
		--model-charge build/signoff/chasp/spec/model/tt/model_charge.log

# the whole sign-off of the drawn core and of the circuit; each last line decides, and the open list follows
signoff:
	@status=0; \
	$(SIGNOFF) run $(CORE) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status
