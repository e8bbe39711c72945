PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG = signoff/klarit.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

MODEL_SOURCES = $(wildcard model/*.sv model/*.svh rtl/*.sv fw/*.c fw/*.h)

.PHONY: all setup rtl lint layout extract model params lane test pytest pending signoff logic reset flow crossed loop-offset jtol plots standin area clean

all: rtl model layout

# TOOLS
setup:
	@command -v ngspice >/dev/null || (apt-get update -qq && apt-get install -y -qq ngspice)
	@command -v iverilog >/dev/null || (apt-get update -qq && apt-get install -y -qq iverilog)
	@command -v verilator >/dev/null || (apt-get update -qq && apt-get install -y -qq verilator)
	@command -v gcc >/dev/null || (apt-get update -qq && apt-get install -y -qq gcc)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is not installed; it is the project's sign-off command" && false)
	@command -v openroad >/dev/null && command -v yosys >/dev/null && test -f "$(FLOW_HOME)/Makefile" || \
	  (echo "the logic's flow needs openroad, yosys and OpenROAD-flow-scripts in FLOW_HOME" && false)
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib pytest
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(KLAYOUT_PYTHON) -m pip install --quiet klayout
	@command -v klayout >/dev/null || (apt-get update -qq && apt-get install -y -qq klayout)

# RTL
rtl: setup build/pi_decode.vvp build/rx_logic.vvp

build/pi_decode.vvp: rtl/pi_decode.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/rx_logic.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build
	iverilog -g2012 -s rx_logic -o $@ $^

lint: setup
	verilator --lint-only -Wall --top-module rx_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top rx_logic"

# LAYOUT
# The GDS is built here and never committed.
layout: setup build/layout/tia.gds

build/layout/tia.gds: layout/tia.py
	$(KLAYOUT_PYTHON) layout/tia.py $@

# The extracted TIA for the block measurements of make params, outside signoff.
extract: layout
	$(SIGNOFF) extract signoff/tia.toml tia

# MODEL AND TRAINING CODE
model: setup build/model_sim/Vmodel_tb build/model_sim/Veye_tb

build/model_sim/Vmodel_tb: tools/model_build.sh $(MODEL_SOURCES)
	tools/model_build.sh

build/model_sim/Veye_tb: tools/model_build.sh $(MODEL_SOURCES)
	tools/model_build.sh build/model_sim eye_tb

# The logic bench's parameter file at the typical corner, made from the block benches.
params: setup extract
	$(PYTHON) tools/block_params.py --out tests/cases/model_tt.params

# LANE AT TYPICAL
lane: rtl model layout
	$(SIGNOFF) sim $(CONFIG) lane --corner tt -j 2 --out build/lane_tt

standin: rtl
	LANE_PROCESS=tt $(PYTHON) tools/lane.py --standin all --code 11

# LOGIC BENCHES
logic: rtl model
	$(PYTHON) tools/logic_bench.py -j 2

reset: rtl
	$(PYTHON) tools/reset_test.py

# The loop amplifier's offset over 30 mismatch copies at tt, outside CI.
loop-offset: setup
	OMP_NUM_THREADS=1 ngspice -b benches/offset_loop.sp

# The logic through the kit's stock OpenROAD flow, routed and timed at slow and fast (about 13 minutes).
flow: rtl
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow_run

# The logic's power from a gate-level TRACK window of the routed netlist, beside the flow's vectorless figure,
# outside CI (about 2 minutes). Without a routed result in build/flow_run, make flow runs first.
ROUTED_RUN ?= build/flow_run
.PHONY: logic-power
logic-power: rtl
	@find $(ROUTED_RUN) -path '*/orfs/results/sky130hd/klarit/base/6_final.odb' 2>/dev/null | grep -q . || \
	  { test "$(ROUTED_RUN)" != build/flow_run || $(MAKE) --no-print-directory flow; }
	flow/logic_power.sh $(ROUTED_RUN) build/logic_power

# Jitter tolerance of the model at tt against the frequency of sinusoidal jitter, outside CI (about 4 CPU-minutes).
jtol: rtl model
	$(PYTHON) tools/jtol.py -j 2

# Each block's shortest bench at the crossed corners, outside CI.
crossed: rtl
	$(PYTHON) tools/crossed.py -j 2

# AREA BY BLOCK
# The logic's core area is read from a flow run, the sign-off's by default (AREA_FLOW=build/flow_run/spec/flow/tt
# after make flow).
AREA_FLOW ?= build/signoff/klarit/spec/flow/tt
area: layout
	$(KLAYOUT_PYTHON) tools/area.py --flow $(AREA_FLOW)

# TESTS AND SIGN-OFF
pytest: rtl model
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# Every configuration is run whole, and a failure of one does not stop the next.
signoff: rtl model layout
	@unset MAKEFLAGS MFLAGS MAKELEVEL; status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

# pytest runs beside the sign-off rather than ahead of it. The shell's times line holds the CPU time of
# everything that make test ran. times runs in the shell itself, because in a pipe it would count only its own
# subshell.
test:
	@bash -c '$(MAKE) --no-print-directory -j 2 --output-sync=line pending signoff pytest; status=$$?; mkdir -p build; times > build/times.txt; \
	  tail -n 1 build/times.txt | awk '"'"'{ split($$1, u, /[ms]/); split($$2, s, /[ms]/); \
	  printf "make test CPU time: %.1f CPU-minutes (user and system, every process)\n", u[1] + u[2] / 60 + s[1] + s[2] / 60 }'"'"'; \
	  exit $$status'

# PLOTS FROM THE LAST SIGN-OFF RUN
RUNS = build/signoff/klarit/spec
PLOT_RUN ?= the last make test of this tree
plots: rtl layout
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_frontend.py $(wildcard $(RUNS)/frontend/*)
	$(PYTHON) tools/plot_la_eye.py $(RUNS)/la_eye/tt_temp_-40 $(RUNS)/la_eye/tt_temp_85
	$(PYTHON) tools/plot_lane.py $(RUNS)/lane/tt
	$(PYTHON) tools/plot_training.py $(RUNS)/model/tt/trace_plus.txt
	$(PYTHON) tools/plot_scan.py $(RUNS)/model/tt --out doc/img/eye_scan.png
	$(PYTHON) tools/plot_bathtub.py $(RUNS)/model/tt --estimate $(RUNS)/lane/tt/ber_by_code.txt --run "$(PLOT_RUN)"
	klayout -zz -r tools/plot_layout.py -rd gds=build/layout/tia.gds -rd png=doc/img/tia_layout.png \
	  -rd title="TIA, GDS of make layout"

clean:
	rm -rf build
