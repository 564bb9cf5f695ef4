PYTHON ?= python3
IVERILOG ?= iverilog
IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale -I rtl
CONFIG = signoff/mixer.toml
CORNER ?= typical

.PHONY: all rtl logic flow cosim conversion signoff review common-mode crossings layout extract layout-image plots test setup clean

all: rtl cosim extract

# Logic
rtl:
	$(PYTHON) model/sine_table.py rtl/sine_table.svh
	$(IVERILOG) $(IVERILOG_FLAGS) -s nco -o /dev/null rtl/nco.sv

logic: rtl
	$(PYTHON) benches/logic.py

# The nco through the stock flow; it also rewrites benches/nco_tco.inc for the benches' bridges
flow: rtl
	$(PYTHON) benches/flow.py --write-tco

cosim: rtl
	mkdir -p build/cosim
	$(IVERILOG) $(IVERILOG_FLAGS) -s nco_cosim -o build/cosim/nco_cosim.vvp rtl/nco_cosim.sv rtl/nco.sv

# Analog benches
conversion: cosim extract
	signoff sim $(CONFIG) conversion --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# Design-review benches, each at the corner it is recorded at
REVIEW = benches/review/review.toml
review: cosim
	for corner in slow typical fast; do \
		signoff sim $(REVIEW) unit --corner $$corner --out build/review/unit_$$corner || exit 1; \
	done
	signoff sim $(REVIEW) supplystep --corner slow --out build/review/supplystep_slow
	signoff sim $(REVIEW) supplystep --corner fast --out build/review/supplystep_fast
	signoff sim $(REVIEW) cin --corner typical --out build/review/cin_typical
	signoff sim $(REVIEW) tgate --corner slow --out build/review/tgate_slow
	signoff sim $(REVIEW) twotone --corner typical --out build/review/twotone_typical
	signoff sim $(REVIEW) edges --corner slow --samples 10 -j 4 \
		--out build/review/edges_mismatch_slow
	$(PYTHON) benches/review/driver_mismatch.py
	$(PYTHON) benches/review/commutator.py

# Output common mode at code 127 over the 100 mismatch samples at slow, with the weights
common-mode: extract
	COMMON_MODE_SAMPLES=1 signoff sim $(CONFIG) mismatch --corner slow --samples 100 -j 6 \
		--out build/review/common_mode

# Crossings of the corners, each block's shortest bench once, and the conversion at the
# worst crossing (CROSSING)
CROSSINGS = benches/review/crossings.toml
CROSSING_BENCHES = unit pole cmloop mismatch startup edges
CROSSING ?= ff_low
crossings: cosim extract
	status=0; \
	for corner in ff_low ff_wcs ss_bcs; do \
		signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 6 \
			--out build/crossings/$$corner || status=1; \
	done; \
	signoff sim $(CROSSINGS) conversion --corner $(CROSSING) -j 3 \
		--out build/crossings/conversion_$(CROSSING) || status=1; \
	exit $$status

# Layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank.py

# The bank's extraction, as the benches simulate it: signoff's netlist less the dummy ring
extract: layout
	signoff extract signoff/bank.toml bank
	$(PYTHON) layout/bank_active.py

# The layout picture in the docs
layout-image: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank_image.py

# Datasheet plots and results table from the last sign-off run (RUN_NAME names it in the table)
RUN_NAME ?= run of the working tree
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py build/signoff/mixer/spec --name "$(RUN_NAME)"

# Tests
setup:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/cosim build/logic
