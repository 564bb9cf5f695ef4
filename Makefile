PYTHON ?= python3
IVERILOG ?= iverilog
IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale -I rtl
CONFIG = signoff/mixer.toml
CORNER ?= typical

.PHONY: all rtl logic cosim conversion signoff review test setup clean

all: rtl cosim

# Logic
rtl:
	$(PYTHON) model/sine_table.py rtl/sine_table.svh
	$(IVERILOG) $(IVERILOG_FLAGS) -s nco -o /dev/null rtl/nco.sv

logic: rtl
	$(PYTHON) benches/logic.py

cosim: rtl
	mkdir -p build/cosim
	$(IVERILOG) $(IVERILOG_FLAGS) -s nco_cosim -o build/cosim/nco_cosim.vvp rtl/nco_cosim.sv rtl/nco.sv

# Analog benches
conversion: cosim
	signoff sim $(CONFIG) conversion --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# Design-review benches, each at the corner it is recorded at
review: cosim
	signoff sim benches/review/review.toml unit --corner slow
	signoff sim benches/review/review.toml unit --corner typical
	signoff sim benches/review/review.toml unit --corner fast
	signoff sim benches/review/review.toml cin --corner typical
	signoff sim benches/review/review.toml edges --corner typical
	signoff sim benches/review/review.toml tgate --corner slow
	$(PYTHON) benches/review/commutator.py

# Tests
setup:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/cosim build/logic
