PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/klarit.toml
JOBS ?= $(shell nproc)

.PHONY: all setup rtl lane test pytest pending signoff plots standin clean

all: rtl

# TOOLS
setup:
	@command -v ngspice >/dev/null || (apt-get update -qq && apt-get install -y -qq ngspice)
	@command -v iverilog >/dev/null || (apt-get update -qq && apt-get install -y -qq iverilog)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is not installed; it is the project's sign-off command" && false)
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib pytest

# RTL
rtl: setup build/pi_decode.vvp

build/pi_decode.vvp: rtl/pi_decode.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# LANE AT TYPICAL
lane: rtl
	$(SIGNOFF) sim $(CONFIG) lane --corner tt -j 2 --out build/lane_tt

standin: rtl
	LANE_PROCESS=tt $(PYTHON) tools/lane.py --standin all

# TESTS AND SIGN-OFF
pytest: rtl
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

signoff: rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: pytest pending signoff

# PLOTS FROM THE LAST SIGN-OFF RUN
RUNS = build/signoff/klarit/spec
plots: rtl
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_frontend.py $(wildcard $(RUNS)/frontend/*)
	$(PYTHON) tools/plot_la_eye.py $(RUNS)/la_eye/tt_temp_-40 $(RUNS)/la_eye/tt_temp_85
	$(PYTHON) tools/plot_lane.py $(RUNS)/lane/tt

clean:
	rm -rf build
