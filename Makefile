PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# One BLAS thread a process: the benches run side by side, and threads that wait on each other made
# the edge-by-edge model a hundred times slower on a busy machine
export OPENBLAS_NUM_THREADS := 1

.PHONY: all signoff test unit tables gds sizing plots crossings ilfd-stop flow clean

all: signoff

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

signoff: $(VENV)/done tables gds
	signoff run signoff/escort.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done
	$(VENV)/bin/python -m pytest -q tests

# The sizing tables are built again from source, and signoff's rebuilt check compares them
tables: $(VENV)/done
	$(VENV)/bin/python sizing/sweep.py build/sizing

# The drawn ILFD core, from the kit's Magic device generators and layout/ilfd.py
gds: $(VENV)/done
	$(VENV)/bin/python layout/ilfd.py

# Every configuration, whole and side by side, each into its own log that is printed after;
# OPEN (exit 0) lists what is pending, FAIL and ERROR stop the build
test: unit tables gds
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
crossings: $(VENV)/done
	crossings/run.sh

# The locked loop with the ILFD code stepped one past its slip-free run, at tt, outside CI
ilfd-stop: $(VENV)/done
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
