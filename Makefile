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

# Each command replaces its recipe's shell through exec. make passes SIGTERM
# to its child, and a shell between would end alone and leave the command
# and its ngspice runs behind.

# A refused corner stops make lib before it writes anything
corner: setup
	exec $(SLIPR) corner --corner $(CORNER)

netlist: corner
	exec $(SLIPR) netlist --cells "$(CELLS)"

# A check with nothing to judge at the corner or cells says so and lets make go on
lib: netlist
	exec $(SLIPR) lib --corner $(CORNER) --cells "$(CELLS)" $(if $(WORKERS),--workers $(WORKERS))
	exec $(SLIPR) k1 --corner $(CORNER) --cells "$(CELLS)"
	exec $(SLIPR) c1 --corner $(CORNER) --cells "$(CELLS)" $(if $(WORKERS),--workers $(WORKERS)) $(CHECK_SET)
	exec $(SLIPR) d1 --corner $(CORNER) --cells "$(CELLS)" $(if $(WORKERS),--workers $(WORKERS)) $(CHECK_SET)
	exec $(SLIPR) views --corner $(CORNER) --cells "$(CELLS)"
	exec $(SLIPR) y1 --corner $(CORNER) --cells "$(CELLS)"

# Corners of a study file, resumed through build/cache/
study: netlist
	exec $(SLIPR) study --file $(STUDY) $(if $(WORKERS),--workers $(WORKERS))

signoff:
	exec signoff run signoff/sg13g2_io.toml

test: setup
	exec $(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# Committed samples of the written libraries at the default corner
samples: lib
	mkdir -p doc/samples/$(CORNER)
	cp $(BUILD)/lib/$(CORNER)/*.lib doc/samples/$(CORNER)/
