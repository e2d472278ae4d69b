CONFIG ?= signoff/kavra.toml
BENCH ?= regulate
CORNER ?= tt
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tools rtl layout regulate sim probes test crossings mismatch convergence params rail-runs constraints datasheet pending clean

all: regulate

setup:
	@bash tools/setup.sh

tools:
	@test -n "$$PDK_ROOT" -a -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "error: the sky130A kit was not found under PDK_ROOT"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }
	@command -v verilator >/dev/null || { echo "error: verilator is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not installed"; exit 1; }

rtl: tools
	@$(MAKE) --no-print-directory -C rtl

# the drawn pump core and regulator, one gds a cell
layout: tools
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "error: $(PYTHON) has no klayout module"; exit 1; }
	$(PYTHON) layout/pump.py build/gds
	$(PYTHON) layout/regulator.py build/gds

# the whole circuit at the typical corner
regulate: setup rtl layout
	@$(MAKE) --no-print-directory sim BENCH=regulate CORNER=tt

sim: tools rtl layout
	@grep -q '^name = "$(CORNER)"' $$(sed -n 's/^include = "\(.*\)"/\1/p' $(CONFIG)) || { echo "error: corner $(CORNER) is not in $(CONFIG)"; exit 1; }
	@grep -q '^name = "$(BENCH)"' $(CONFIG) || { echo "error: bench $(BENCH) is not in $(CONFIG)"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# overstress probes of the stress and clockgen testbenches, from cells/
probes:
	for bench in stress clockloss levels phase clockgen; do \
	  python3 benches/probes.py write $$bench > benches/$${bench}_probes.inc.new && \
	  mv benches/$${bench}_probes.inc.new benches/$${bench}_probes.inc || exit 1; \
	done

test: setup rtl layout
	@bash tools/test.sh $(CONFIGS)

# runs too long for ci, recorded in doc/
crossings: setup rtl layout
	@bash tools/crossings.sh

mismatch: setup rtl layout
	@bash tools/mismatch.sh

convergence: setup rtl layout
	@bash tools/convergence.sh

# the model bench at each corner, whose parameters the real-number model reads
params: setup rtl layout
	@bash tools/params.sh

# load steps and duty-cycled enables of the real-number model, recorded in doc/rail-runs.rst
rail-runs: setup
	@bash tools/rail_runs.sh

# a reference that starts with the rail, recorded in doc/constraints.rst
constraints: setup rtl layout
	@bash tools/constraints.sh

# tables and curves of doc/datasheet.rst from the runs that make test leaves
datasheet: setup
	build/venv/bin/python tools/datasheet.py $(DATASHEET_RUNS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
