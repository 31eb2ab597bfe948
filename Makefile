PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# One BLAS thread a process: the benches run side by side, and threads that wait on each other made
# the edge-by-edge model a hundred times slower on a busy machine
export OPENBLAS_NUM_THREADS := 1

.PHONY: all signoff test unit tables sizing plots crossings clean

all: signoff

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

signoff: $(VENV)/done tables
	signoff run signoff/escort.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done
	$(VENV)/bin/python -m pytest -q tests

# The sizing tables are built again from source, and signoff's rebuilt check compares them
tables: $(VENV)/done
	$(VENV)/bin/python sizing/sweep.py build/sizing

# Every configuration, whole; OPEN (exit 0) lists what is pending, FAIL and ERROR stop the build
test: unit tables
	status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

sizing: $(VENV)/done
	$(VENV)/bin/python sizing/sweep.py

plots: $(VENV)/done
	$(VENV)/bin/python doc/plots.py

# Crossing corners outside CI; the datasheet records what they give, misses too
crossings: $(VENV)/done
	crossings/run.sh

clean:
	rm -rf build
