PYTHON ?= python3
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells

all: cells

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist.py $(wildcard cells/symbols/*.sym)
	$(PYTHON) tools/netlist.py $<
