PYTHON ?= python3
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CORNER ?= typical

.PHONY: all cells test lane signoff plots clean

all: cells

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist.py $(wildcard cells/symbols/*.sym) $(wildcard cells/*.sym)
	$(PYTHON) tools/netlist.py $<

test: cells
	$(PYTHON) -m pytest -q

# whole transistor lane at one corner, about 30 CPU minutes
lane: cells
	$(PYTHON) benches/lane.py --corner $(CORNER) --png doc/plots/eye_$(CORNER).png

signoff: cells
	signoff run signoff/pavdrive.toml

plots:
	$(PYTHON) -m pavdrive.channel --plot

clean:
	rm -rf build
