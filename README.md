pavdrive
========

pavdrive is a 16 Gb/s NRZ VCSEL driver transmitter lane on ASAP7, licensed as IP to the driver chip
of a parallel optical module. It is a dual-rail, optically single-ended current steerer: the
laser's anode sits on the off-chip 2.9 V rail and the 0.7 V core steers current through its
cathode, while the other branch of each steering pair carries a dark replica of the laser, so the
pair stays balanced. Every FinFET of the IP stays within 0.77 V between any two terminals although
the cathode moves between about 0.42 V and 1.28 V, because each steering switch sits under a
cascode whose gate tracks the anode rail.

The customer's datasheet is [pavdrive datasheet](doc/datasheet.rst), its results generated from a clean-clone sign-off run.

```
 16b @1G   +--------+ 8b @2G +--------+ 4b @4G +------+ main +------+      padA ----- trace A ----- laser (130R + D)
 word ---->| 16:8   |------->| 8:4    |---+--->| mux4 |----->|      |==> A  |  RT/2                        |
 (PRBS7)   | logic  |        |retimer |   |    +------+      |predrv| segs  CT--C_T                      VANODE
           +--------+        +--------+   |    +------+ post | CML  |==> B  |  RT/2                        |
              ^ clk_ser 2G      ^ CK2 pair +--->| mux4 |----->|      |      padB ----- trace B ----- replica (130R + D)
              |                 |               +------+      +------+        ^ Ibias, Imod DACs, cascode bias
 bench P0/P90/P180/P270 -> clkbuf -> DCC (I: P0/P180, Q: P90/P270) -> muxes, retimer;  duty detectors (not yet in pavdrive_tx) -> logic
```

Results
-------

Every figure below is printed by `signoff run signoff/pavdrive.toml` in the clean-clone CI run of
commit ebd0adb: a fresh clone with the shared documents beside it and an empty HOME, run as
`bash .ci/run` with CI=true. It ended SIGNOFF OPEN with 49 of the 52 specification items and 4 of
4 faults passed, every failure on the list of open items, and 903 tests passed. "Schematic" means
xschem netlists with junction areas and 0.15 fF of wire on every net; "model" means the
real-number model built in the same run. The slow corner puts every resistor 15% high, and the
eye height is also judged there with every resistor 15% low. The datasheet gives every row.

| figure | view | typical | slow | fast | specification |
|---|---|---|---|---|---|
| bits compared, PRBS7 at the junction | schematic | 288 | 287 | 288 | at least 254 |
| bit errors | schematic | 0 | 0 | 0 | 0 at every corner |
| junction eye height (mA) | schematic | 2.304 | 2.153 (R x0.85: 2.107) | 2.401 | at least 2.0 at slow |
| junction eye width (UI) | schematic | 0.864 | 0.804 | 0.884 | at least 0.6 at slow |
| the same with wire loads doubled, height / width (mA / UI) | schematic | | 2.042 / 0.760 | | stretch, met |
| largest FinFET pair, whole lane (V) | schematic | 0.788 | 0.736 | 0.828 | at most 0.77 (out of reach with kit flops) |
| the same, IP cells alone (V) | schematic | 0.727 | 0.694 | 0.768 (R x1.15: 0.768) | at most 0.77 |
| output stage, every state and supply order (V) | schematic | 0.7256 | 0.7235 | 0.7627 (R x1.15: 0.7677) | at most 0.77 |
| code walks at post code 3: laser lowest (mA) / pad A lowest (V) / worst pair (V) | schematic | 3.895 / 0.443 / 0.741 | 3.716 / 0.344 / 0.705 | 4.159 / 0.557 / 0.7698 | at least 3.5 / 0.35 / at most 0.77 |
| bias DAC step glitch (µA) | schematic | 29.1 | 15.3 | 43.1 | at most 95 (own row) |
| energy, both supplies (pJ/bit) | schematic | 2.235 | | | at most 2.5 (stretch) |
| model against lane, eye height / width (%) | model and schematic | 2.46 / 5.09 | 0.23 / 6.97 | 2.82 / 5.88 | at most 20 / 20 |
| duty training, both pairs (word clocks), with settle_wait 43 / 57 / 32 (841 at reset) | model | 589 | 757 | 457 | at most 2,000 |
| total jitter at 1e-12, estimate (UI) | model and schematic | 0.260 | 0.310 | 0.234 | at most 0.35 (stretch) |
| residual duty error, worst of 12 seeds (%) | schematic | 0.308 | 0.475 | 0.297 | at most 1.0 |
| de-emphasis at post code 0 / 10 (dB), 12 seeds | schematic | 0.000 / 8.35 | 0.000 / 8.03 | 0.000 / 8.42 | 0 within 0.05 / at least 6.0 |
| routed logic, setup / hold slack with 5% derate (ps) | routed layout | | 30.2 / 47.5 | 107.7 / 19.9 | at least 0 |
| logic bench cases / failures | model | 38 / 0 | | | 0 failures |

A run of about 290 bits proves no low error rate: ngspice's devices are noiseless in a transient,
so zero errors says only that those bits arrived intact. The jitter figure is an estimate made by
the duty bench from 0.3 ps rms random jitter on the bench clock, the duty residues of its worst
seed, the ISI of its own model eye and the allocations of the jitter budget.

Open items, each with its figure and reason in signoff/pending:

- stress_lane: the kit flops of the 16:8 stage reach 0.828 V at fast, and no sequential cell of
  the kit holds 0.77 V there (three attempt records in signoff/attempts). The IP's own cells hold it.
- walk_pad_a_min and walk_pad_a_min_crossed_low: the bring-up walk's first bias leg takes pad A to
  0.344 V at slow and 0.340 V at typical with every resistor 15% low and VANODE 2.755 V, under the
  0.35 V window, because pad A already sits near 0.375 V in idle there.
- code_walks: the output-stage bench still steps each code pair in one word clock at its
  releases, which the logic no longer does. The walk bench runs the walks at post code 3, and at
  post code 10 a walk with data on takes the laser under 3.5 mA.
- duty_detectors_lane: pavdrive_tx does not hold the duty detectors yet, so `det_i` and `det_q`
  have no source in the delivered lane and only written DCC codes (DCC override) can be loaded.
  The duty rows are met on the two-block duty bench.
- ci_cost: the run's cost ratio, below.
- datasheet: its release run is not made yet.

A 12-seed mismatch run of the output stage at fast, VANODE 2.755 V, 0 °C on this commit read at
most 0.7660 V over seeds 1 to 9, and stopped at seed 10 on the bench's reset check (Output stage,
Mismatch).

Run cost
--------

The CI run above took 2,344 s of wall time and 192.4 CPU minutes of user time, with the typical
lane at 1.321 CPU s a bit: a ratio of 145.7 against the aim of 90 (open item ci_cost). The
output-stage bench runs one 183 ns transient at a 10 ps largest step at each of its 22 points
(about 2 CPU minutes each) and again at 6 points in the bleed fault, the lane runs at five points
and with doubled wire loads, and the walk and bias-step benches add about 85 and 150 CPU seconds a
point. Benches share no results and nothing writes a cache. After the run, build/ holds only the
cell netlists, the kit flop, the routed logic and the sign-off's own run folders, which .ci/run
checks.

Setting up
----------

The project takes the ASAP7 kit from `$PDK_ROOT` and OpenROAD-flow-scripts from `$FLOW_HOME`, and
has no default for either. A command that needs one stops with an error that names the variable
when it is unset or does not hold what it should. The machine must already hold:

| what | where | used by |
|---|---|---|
| the ASAP7 kit with its BSIM-CMG model cards (models/ngspice), the compiled model (models/osdi/bsimcmg.osdi) and the cell netlists (netlist) | `$PDK_ROOT/asap7` | every simulation and the kit flop |
| ngspice 45 built with OSDI, which loads the BSIM-CMG model | on the path | every simulation |
| xschem | on the path | `make cells` and the netlister's tests |
| OpenROAD-flow-scripts, with OpenROAD | `$FLOW_HOME` (its Makefile and platforms/asap7), `openroad` on the path | `make flow` |
| the sign-off tool | `signoff` on the path | `make signoff` and CI |

`signoff` judges every figure against the specification's rows, and only its last line, when it
reads SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failure is on the list of open
items in signoff/pending, which CI prints. It says nothing about whether a pending figure moved,
so read the figures that the run printed.

Everything else is installed, as root, by one command:

```
bash tools/setup
```

It installs make and rsync, Icarus Verilog, Verilator and Yosys where the machine lacks them, all
from Debian, and the Python packages in requirements.txt. It runs with an empty or unset HOME, and
CI runs it before anything else. After it, the cells and the kit files are built and the tests
run, and the main job is the whole lane:

```
make -j8 all
make test
make lane
```

`make kit` writes build/kit/models_TT.inc (and SS, FF) from `$PDK_ROOT`, and build/kit/spiceinit
with the OSDI model's path written in, because ngspice cannot expand a variable in .spiceinit
(tools/spiceinit is the template). It writes them again whenever `PDK_ROOT` names another folder.
Each block deck in benches/blocks includes the model file of its corner. A block deck is run at
any locked or crossed corner with

```
python3 tools/crossed.py benches/blocks/out_fullscale.sp typical
```

which writes the deck with the corner's models into build/corners and prints its figures. The deck
also runs as it stands in any folder that holds build/kit/spiceinit as .spiceinit, for example:

```
deck=$PWD/benches/blocks/out_fullscale.sp
run=$(mktemp -d) && cp build/kit/spiceinit "$run/.spiceinit"
(cd "$run" && ngspice -b "$deck")
```

Make targets
------------

`CORNER=slow` or `CORNER=fast` moves `model`, `lane`, `duty` and `duty-loop` off typical, and `JOBS`
sets the runs side by side where a target has them.

| target | what it does |
|---|---|
| `make all` | `cells` and `kit` |
| `make cells` | netlists the xschem cells into build/cells, failing on any lost device |
| `make kit` | checks `$PDK_ROOT`, builds the kit flop with junction areas, and writes the model includes and spiceinit of build/kit |
| `make test` | the project's own tests (netlister, measurements, far end, stimulus, logic against the code rules, lint and synthesis of the RTL, models, benches' refusals, kit and flow paths), which CI runs |
| `make model` | the model bench: the block runs behind the training and the logic trained on the model, under a CPU minute |
| `make lane` | the same block runs and training, the data path runs behind the model eye, then the whole transistor lane on the logic's codes and data, about 8 CPU minutes |
| `make lane-crossings` | the whole lane at the five crossings that the sign-off leaves out, about 9 CPU minutes each, side by side under `make -j5` (doc/crossed_corners.rst) |
| `make lane-crossing-ss_cold` | one of those crossings (also ff_hot_low, ss_low_rc, ff_high_rc, ss_cold_low_r) |
| `make eye-budget` | the slow eye with every resistor 15% high and 15% low, split into its shares, 7 pulse runs and about 12 CPU minutes |
| `make logic` | the logic bench and the Icarus reset test, a few seconds |
| `make duty` | the two-block duty bench over 12 mismatch seeds, four at a time, then the jitter estimate from its own data path runs, about 5 CPU minutes |
| `make duty-loop SEEDS="1 2"` | the closed duty loop in one transient, about 70 CPU minutes a seed, the seeds side by side under `make -j2` |
| `make duty-loop-1` | the closed duty loop for one seed, its log in build/duty_loop |
| `make wire-loads` | every margin bench at three corners with wire loads as estimated and doubled (42 runs, about 9 CPU hours on commit 0964a6d), writing the tables of doc/wire_loads.rst |
| `make kit-flop-stress` | the attempt record of every sequential cell of the kit at fast in signoff/attempts, 156 runs and about 45 CPU minutes |
| `make kit-flop-junctions` | the attempt record of the lane's kit flop with its junction estimate x1, x2 and x4 at three corners, about 2 CPU minutes |
| `make kit-flop-clock-edges` | the attempt record of the lane's kit flop at fast with slower clock edges, about 3 CPU minutes |
| `make flow` | the logic through the stock OpenROAD flow on two threads, its constraints checked on the floorplan first, then each corner timed on the routed layout, about 15 to 41 CPU minutes depending on the machine |
| `make signoff` | the whole sign-off run, as CI runs it |
| `make plots COMMIT=... RUN=... FLOW_GDS=...` | the datasheet's plots from a sign-off run folder: channel loss, junction eyes, bathtub, de-emphasis scan, training trace and the routed layout |
| `make datasheet COMMIT=... RUN=...` | the plots, then the datasheet's generated results from the same run |
| `make clean` | removes build/ |

The three attempt records refuse to run from uncommitted sources, because each names the commit
that it was made on.

Layout of the sources
---------------------

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, and the device symbols |
| lane/ | hand-written SPICE above the leaves: clocking, serializer, outstage and the top, pavdrive_tx |
| rtl/ | the synthesisable SystemVerilog logic, one module a file, pavdrive_logic on top |
| model/ | the real-number SystemVerilog models of the DCC, duty detector, DACs and output stage |
| benches/ | the model (with the lane), duty, logic, outstage and deemph benches, the far-end model, block benches and bench-only stand-ins |
| pavdrive/ | measurement, mismatch, channel, logic-simulation and jitter-budget code |
| flow/ | the OpenROAD flow script, its configuration, SDC and hooks |
| tools/ | the set-up script, the netlister, the kit-cell converter, the crossed-corner runner, the layout picture and the .spiceinit template |
| doc/ | design notes, the design reviews, design failures and plots |
| signoff/ | the locked limits, the configuration and the open items |
