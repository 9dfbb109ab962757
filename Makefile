SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS    := $(filter-out %.limits.toml signoff/crossings.toml,$(SIGNOFF_CONFIGS))
PYTHON          ?= python3
SKEW            ?= 1.5e-10

RTL := rtl/bigpico_ctrl.sv rtl/bigpico_dec.sv rtl/bigpico_cosim.sv

.PHONY: all rtl demo test unit signoff pending crossings clean

all: rtl

# CO-SIMULATION
rtl: build/rtl/bigpico_cosim.vvp

build/rtl/bigpico_cosim.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# LAYOUT
# The drawn pair, rebuilt on every call since it takes a second; the GDS is
# never committed.
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ddlp.py build/gds/ddlp.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/ddlp.gds doc/ddlp_layout.png

# MAIN JOB
# The whole macro at the typical corner, measuring one skew.
demo: rtl layout
	signoff sim signoff/bigpico.toml macro --corner tt --at skew=$(SKEW)

# TESTS
test: rtl unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(SIGNOFF_RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# CROSSINGS
# The crossings of the specification's ranges, outside CI; results are kept
# in the design notes.
crossings: rtl layout
	signoff run signoff/crossings.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
