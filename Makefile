PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# One BLAS thread a process: the benches run side by side, and threads that wait on each other made
# the edge-by-edge model a hundred times slower on a busy machine
export OPENBLAS_NUM_THREADS := 1

.PHONY: all signoff test unit tables gds extracted wiring mim-alone ilfd-single jitter-random ilfd-rc ilfd-cap ilfd-schematic sizing plots crossings ilfd-stop flow clean

all: signoff

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

signoff: $(VENV)/done tables gds extracted
	signoff run signoff/escort.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done gds
	$(VENV)/bin/python -m pytest -q tests

# The sizing tables are built again from source, and signoff's rebuilt check compares them
tables: $(VENV)/done
	$(VENV)/bin/python sizing/sweep.py build/sizing

# The drawn ILFD core, from the kit's Magic device generators and layout/ilfd.py
gds: $(VENV)/done
	$(VENV)/bin/python layout/ilfd.py

# Magic's extraction of the drawn core, and the same with each transistor's parallel fingers joined
# into one instance, which both configurations in signoff/ simulate
extracted: gds
	signoff extract layout/ilfd.toml ilfd
	$(VENV)/bin/python layout/merge.py build/extracted/ilfd.spice build/extracted/ilfd_merged.spice

# The core's tank wiring resistance and current densities, from the drawn geometry
wiring: $(VENV)/done
	$(VENV)/bin/python layout/ilfd.py wiring

# Each injection device of the drawn core alone, at every corner, outside CI
ilfd-single: $(VENV)/done extracted
	signoff sim runs/escort_ilfd.toml ilfd_single --samples 0 --out build/signoff/ilfd_single

# Two ilfd runs at ss on the core extracted with resistance, its coil without the computed wiring,
# and the same two on the capacitance-only core, outside CI
ilfd-rc: $(VENV)/done extracted
	sed -e 's/^\(RW[AB] [^ ]* [^ ]*\) [^ ]*/\1 1e-6/' cells/ilfd_coil.spice > build/ilfd_coil_rc.spice
	grep -q '^RWA .* 1e-6 ' build/ilfd_coil_rc.spice
	signoff sim runs/ilfd_rc.toml ilfd_point_centre ilfd_point_low --corner ss --samples 0
	signoff sim runs/escort.toml ilfd_point_centre ilfd_point_low --corner ss --samples 0 --out build/signoff/escort_c

# The fixed ILFD tank MIM 2 % smaller and larger, at tt and ss, outside CI
ilfd-cap: $(VENV)/done extracted
	for corner in tt ss; do \
	  signoff sim runs/escort.toml ilfd_cap_low ilfd_cap_high --corner $$corner --samples 0 \
	    --out build/signoff/ilfd_cap_$$corner || exit 1; \
	done

# The ilfd and vco benches with the ILFD core's schematic at every corner, gathered into one
# folder for the datasheet's schematic-against-extracted table, outside CI
ilfd-schematic: $(VENV)/done extracted
	# a missed row ends signoff sim with a failure, and the schematic misses the ff run rows as the
	# extracted core does, so only a corner without its figures stops the target
	for corner in tt ss ff; do \
	  signoff sim signoff/escort.toml ilfd vco --corner $$corner --schematic --samples 0 \
	    --out build/signoff/escort_schematic_$$corner || echo "ilfd-schematic: a row missed at $$corner"; \
	  for bench in ilfd vco; do \
	    grep -q " = " build/signoff/escort_schematic_$$corner/spec/$$bench/$$corner/command.log || exit 1; \
	  done; \
	done
	rm -rf build/signoff/escort_schematic; mkdir -p build/signoff/escort_schematic/spec
	for corner in tt ss ff; do \
	  cp -r build/signoff/escort_schematic_$$corner/spec/. build/signoff/escort_schematic/spec/; \
	done

# Lone MIMs of the ILFD tank against the kit's model, and the tank without Magic's plate overlap,
# outside CI
mim-alone: $(VENV)/done extracted
	$(VENV)/bin/python runs/mim_alone.py
	signoff extract runs/mim_alone.toml
	signoff extract --out build/signoff/mim_alone_ilfd layout/ilfd.toml ilfd
	$(VENV)/bin/python runs/mim_alone.py compare
	$(VENV)/bin/python runs/mim_alone.py tank

# Every configuration, whole and side by side, each into its own log that is printed after;
# OPEN (exit 0) lists what is pending, FAIL and ERROR stop the build
test: unit tables gds extracted
	mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

sizing: $(VENV)/done
	$(VENV)/bin/python sizing/sweep.py

plots: $(VENV)/done
	$(VENV)/bin/python doc/plots.py

# Crossing corners outside CI; the datasheet records what they give, misses too
crossings: $(VENV)/done extracted
	crossings/run.sh

# The jitter bench with its seeded random-current cross-check, at tt, outside CI
jitter-random: $(VENV)/done extracted
	signoff sim runs/escort.toml jitter_random --corner tt --samples 0 --out build/signoff/jitter_random

# The locked loop with the ILFD code stepped one past its slip-free run, at tt, outside CI
ilfd-stop: $(VENV)/done extracted
	signoff sim runs/escort.toml ilfd_stop --corner tt --samples 0

# The controller through the stock OpenROAD flow into FLOW_WORK, then timing one corner a session
# and power at typical
FLOW_WORK ?= build/flow
FLOW_ARGS = -C $(FLOW_HOME) WORK_HOME=$(abspath $(FLOW_WORK)) DESIGN_CONFIG=$(CURDIR)/flow/config.mk
FLOW_REPORTS = $(abspath $(FLOW_WORK))/reports/sky130hd/escort_ctrl/base
flow:
	$(MAKE) $(FLOW_ARGS)
	for corner in slow fast; do \
	  FLOW_CORNER=$$corner $(MAKE) $(FLOW_ARGS) run RUN_SCRIPT=$(CURDIR)/flow/timing.tcl RUN_LOG_NAME_STEM=timing_$$corner; \
	  test -s $(FLOW_REPORTS)/timing_$$corner.rpt || exit 1; \
	done
	$(MAKE) $(FLOW_ARGS) run RUN_SCRIPT=$(CURDIR)/flow/power.tcl RUN_LOG_NAME_STEM=power
	test -s $(FLOW_REPORTS)/power_typical.rpt

clean:
	rm -rf build

.PHONY: power capture

# The signoff run whose netlists, loop preset and fits the two targets below read
RUN_FOLDER ?= build/signoff/escort
RUN_NAME ?= the signoff run in $(RUN_FOLDER)

# The whole transistor loop at tt again with every block on its own supply, from the loop bench's
# header, netlists and preset in RUN_FOLDER, into doc/power.json, outside CI
power: $(VENV)/done
	$(VENV)/bin/python doc/power.py $(RUN_FOLDER)/spec/loop/tt build/power --preset $(RUN_FOLDER)/spec/loop/tt/command.log --name "$(RUN_NAME)"

# Capture range and hold range of the controller around each corner's coldstart fit in RUN_FOLDER,
# and the hold range at tt with the bands moved by the vco bench's runs at -40 and 125 C, into
# doc/capture.json, outside CI
capture: $(VENV)/done
	signoff sim signoff/escort.toml vco --corner tt --at temp=-40,125 --samples 0 --out build/signoff/vco_temperature
	$(VENV)/bin/python doc/capture.py $(RUN_FOLDER) build/capture --temperature build/signoff/vco_temperature --name "$(RUN_NAME)"
