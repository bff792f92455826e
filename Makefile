# ------------------------------------------------------------------------------
# Makefile  Set-up, characterisation and tests
# ------------------------------------------------------------------------------

CORNER ?= tt_1p20V_3p30V_25C
CELLS  ?= sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut30mA
BUILD  ?= build
PYTHON ?= python3
WORKERS ?=
CHECKS  ?= sample
STUDY   ?= study/slice_1.toml
SLIPR   = $(PYTHON) -m slipr --build $(BUILD)

# C1 and D1 sets
ifeq ($(CHECKS),full)
CHECK_SET = --full
else ifeq ($(CHECKS),sample)
CHECK_SET =
else
$(error CHECKS=$(CHECKS) is neither sample nor full)
endif

# The checkout's Python environment, made by setup, comes first on PATH
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: setup corner netlist lib study signoff samples test clean

setup:
	bash .ci/setup

# A refused corner stops make lib before it writes anything
corner: setup
	$(SLIPR) corner --corner $(CORNER)

netlist: corner
	$(SLIPR) netlist --cells "$(CELLS)"

lib: netlist
	$(SLIPR) lib --corner $(CORNER) --cells "$(CELLS)" $(if $(WORKERS),--workers $(WORKERS))
	$(SLIPR) k1 --corner $(CORNER) --cells "$(CELLS)"
	$(SLIPR) c1 --corner $(CORNER) --cells "$(CELLS)" $(if $(WORKERS),--workers $(WORKERS)) $(CHECK_SET)
	$(SLIPR) d1 --corner $(CORNER) --cells "$(CELLS)" $(if $(WORKERS),--workers $(WORKERS)) $(CHECK_SET)
	$(SLIPR) views --corner $(CORNER) --cells "$(CELLS)"
	$(SLIPR) y1 --corner $(CORNER) --cells "$(CELLS)"

# Corners of a study file, resumed through build/cache/
study: netlist
	$(SLIPR) study --file $(STUDY) $(if $(WORKERS),--workers $(WORKERS))

signoff:
	signoff run signoff/sg13g2_io.toml

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# Committed samples of the written libraries at the default corner
samples: lib
	mkdir -p doc/samples/$(CORNER)
	cp $(BUILD)/lib/$(CORNER)/*.lib doc/samples/$(CORNER)/
