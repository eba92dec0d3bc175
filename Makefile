PYTHON ?= python3
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CORNER ?= typical
KIT_NETLIST = $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
KIT_CELLS := build/kit/DFFHQNx1_ASAP7_75t_R.sp
KIT_INCLUDES := build/kit/spiceinit $(foreach process,TT SS FF,build/kit/models_$(process).inc)

.PHONY: FORCE all cells kit test model lane lane-crossings eye-budget logic flow duty duty-loop wire-loads signoff plots datasheet clean \
	kit-flop-stress kit-flop-junctions kit-flop-clock-edges

all: cells kit

cells: $(NETLISTS)

# kit cells with the junction areas that the project's own cells carry, and the files that take
# the kit's path into a block deck run by hand
kit: $(KIT_CELLS) $(KIT_INCLUDES)

# The kit comes from $PDK_ROOT alone. This file is rewritten only when PDK_ROOT names another
# folder, so that every file made from the kit's path follows it.
build/kit/pdk_root: FORCE
	@if [ -z "$(PDK_ROOT)" ]; then \
	  echo "PDK_ROOT is not set. Point it at the folder that holds the ASAP7 kit (asap7/)." >&2; exit 1; fi
	@if [ ! -f "$(KIT_NETLIST)" ]; then \
	  echo "PDK_ROOT ($(PDK_ROOT)) holds no asap7/netlist/asap7sc7p5t_28_R.sp" >&2; exit 1; fi
	@mkdir -p $(@D)
	@echo "$(PDK_ROOT)" | cmp -s - $@ || echo "$(PDK_ROOT)" > $@

build/kit/%.sp: tools/kitcell.py build/kit/pdk_root
	$(PYTHON) tools/kitcell.py $* --netlist $(KIT_NETLIST) -o $@

build/kit/models_%.inc: build/kit/pdk_root
	@if [ ! -f "$(PDK_ROOT)/asap7/models/ngspice/7nm_$*.pm" ]; then \
	  echo "PDK_ROOT ($(PDK_ROOT)) holds no asap7/models/ngspice/7nm_$*.pm" >&2; exit 1; fi
	echo ".include $(PDK_ROOT)/asap7/models/ngspice/7nm_$*.pm" > $@

# ngspice cannot expand a variable in .spiceinit, so the path is written in
build/kit/spiceinit: tools/spiceinit build/kit/pdk_root
	@if [ ! -f "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" ]; then \
	  echo "PDK_ROOT ($(PDK_ROOT)) holds no asap7/models/osdi/bsimcmg.osdi" >&2; exit 1; fi
	sed 's|\$$PDK_ROOT|$(PDK_ROOT)|' $< > $@

build/cells/%.spice: cells/%.sch tools/netlist.py $(wildcard cells/symbols/*.sym) $(wildcard cells/*.sym)
	$(PYTHON) tools/netlist.py $<

test: cells kit
	$(PYTHON) -m pytest -q

# the model bench at one corner: the block runs behind the training and the logic trained on the model, under a CPU minute
model: cells kit
	$(PYTHON) benches/model.py --corner $(CORNER)

# the block runs and training, the data path runs behind the model eye, then the whole transistor lane on the logic's codes and data, about 8 CPU minutes at typical
lane: cells kit
	$(PYTHON) benches/model.py --corner $(CORNER) --lane

# the whole transistor lane at the crossings that the sign-off leaves out, five lanes of about
# 9 CPU minutes each, side by side under make -j5; figures in doc/crossed_corners.rst
LANE_CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc ss_cold_low_r
LANE_CELLS := clkbuf,dcc,dutyfilt,dutycmp,dff,mux2,mux4,tapsel,predrv,txseg,idac_mod,idac_bias,vcasc,term,DFFHQNx1_ASAP7_75t_R
lane-crossings: $(foreach crossing,$(LANE_CROSSINGS),lane-crossing-$(crossing))

lane-crossing-%: cells kit
	$(PYTHON) tools/crossed.py "$(PYTHON) benches/model.py --lane" $* --command --cells $(LANE_CELLS) --out build/lane_crossings

# the slow eye with every resistor 15% high and 15% low split into the far end's share, the stage's
# capacitance, the predriver and the post code: 7 pulse runs, about 12 CPU minutes
eye-budget: cells
	$(PYTHON) benches/blocks/eye_budget.py --jobs $(or $(JOBS),8)

# the logic bench and the reset test
logic:
	$(PYTHON) benches/logic.py

# the two-block duty bench over 12 mismatch seeds, four at a time, then the jitter estimate from its own data path runs, about 5 CPU minutes
duty: cells
	$(PYTHON) benches/duty.py --corner $(CORNER)

# closed duty loop in one transient per seed, about 70 CPU minutes a seed at typical; make -j2 runs
# the seeds side by side
SEEDS ?= 1 2
duty-loop: $(foreach seed,$(SEEDS),duty-loop-$(seed))

duty-loop-%: cells
	mkdir -p build/duty_loop
	$(PYTHON) benches/duty_loop.py --corner $(CORNER) --seed $* > build/duty_loop/$(CORNER)_seed$*.log 2>&1; \
	status=$$?; cat build/duty_loop/$(CORNER)_seed$*.log; exit $$status

# every margin with wire loads as estimated and doubled: 42 runs (about 9 CPU hours on commit 0964a6d), JOBS side by
# side; writes doc/wire_loads_table.rst
wire-loads: cells kit
	$(PYTHON) benches/wire_loads.py --jobs $(or $(JOBS),8)

# attempt records of stress_lane under signoff/attempts, from the kit cell stress bench, JOBS
# (default 2) side by side; each refuses uncommitted sources. Every sequential cell of the kit's
# R, L and SL netlists at fast: 156 runs, about 45 CPU minutes
kit-flop-stress:
	$(PYTHON) benches/blocks/kit_flop_records.py cells --jobs $(or $(JOBS),2)

# the lane's kit flop with its junction estimate x1, x2 and x4 at three corners, about 2 CPU minutes
kit-flop-junctions:
	$(PYTHON) benches/blocks/kit_flop_records.py junctions --jobs $(or $(JOBS),2)

# the lane's kit flop at fast with slower clock edges, about 3 CPU minutes
kit-flop-clock-edges:
	$(PYTHON) benches/blocks/kit_flop_records.py clock-edges --jobs $(or $(JOBS),2)

# the logic through the stock OpenROAD flow on two threads, its constraints checked on the floorplan
# first, then each corner timed on the routed layout, about 17 to 41 CPU minutes
flow:
	$(PYTHON) benches/flow.py

signoff: cells kit
	signoff run signoff/pavdrive.toml

# The datasheet's plots and results from one sign-off run: RUN is its spec folder or a copy, COMMIT
# the commit it checked out, FLOW_GDS its routed logic, and DATE, WALL_S, CPU_S and CLEAN_CLONE=1
# go into the results when known. DATASHEET_FLAGS=--without-edges takes a run whose lane bench
# printed no edge times.
RUN ?= build/signoff/pavdrive/spec
FLOW_GDS ?= build/flow/results/asap7/pavdrive_logic/base/6_final.gds

plots:
	@test -n "$(COMMIT)" || { echo "COMMIT= must name the commit of the run in $(RUN)"; exit 1; }
	$(PYTHON) -m pavdrive.channel --plot
	$(PYTHON) tools/plots.py $(RUN) --commit $(COMMIT)
	$(PYTHON) tools/flow_layout.py --gds $(FLOW_GDS)

datasheet: plots
	$(PYTHON) tools/datasheet.py $(RUN) --commit $(COMMIT) $(if $(DATE),--date $(DATE)) \
		$(if $(WALL_S),--wall-s $(WALL_S)) $(if $(CPU_S),--cpu-s $(CPU_S)) $(if $(CLEAN_CLONE),--clean-clone) \
		$(DATASHEET_FLAGS)

clean:
	rm -rf build

FORCE:
