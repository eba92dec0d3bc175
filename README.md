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
 bench P0/P90/P180/P270 -> clkbuf -> DCC (I: P0/P180, Q: P90/P270) -> muxes, retimer;  duty detectors -> logic
```

Results
-------

The whole lane runs on transistors at every corner: the kit's flops standing in for the 16:8
stage's output flops, the clock path with its DCCs, the 8:4 retimer, the two 4:1 muxes, the tap
selects, the CML predrivers, the 32 cascoded segments with their DACs, cascode bias and back
termination, and the project's far-end model (pads, 7 mm trace, laser and replica). Before the
lane runs, the same command measures the blocks at that corner in short transistor runs, builds
the real-number model from them, and brings the SystemVerilog logic up around the model in
Icarus. The lane then takes the codes that the logic loaded and the ser_data bytes that the
logic's PRBS7 produced after ready. PRBS7 starts in reset with the output stage on its idle
floor, is released after 2 ns, and is compared bit by bit at the laser junction from 3.5 ns on.

The codes that the logic found on the model were the same at all three corners: modulation 63,
bias 0 (mean-current target 5.5 mA), post tap 3 (1.8 dB) and both DCC codes 32, because the
lane's bench clocks are 50/50 and the DCC at code 32 is within 0.1% of 50% at every corner (49.92%,
49.98% and 49.91% at typical, slow and fast), less than half of its step of about 0.34%.

Every figure below is printed by `signoff run signoff/pavdrive.toml` in the clean-clone CI run of
commit 46fd408: a fresh clone with the shared documents beside it and an empty HOME, run as
`bash .ci/run` with CI=true (1,108 s wall on 8 cores, 113.5 CPU minutes of user time, 776 tests
passed, SIGNOFF OPEN with 29 of the 30 specification items passed, the failed item, stress_lane,
being on the list of open items). The analog figures are those of the earlier clean-clone run of
commit 9a5e4ac to the last digit, since only the logic changed between the two. "Schematic" means xschem netlists
with junction areas and 0.15 fF of wire on every net; "model" means the real-number model built in
the same run. The slow corner puts every resistor and capacitor 15% high, and the eye height is
also judged there with every resistor 15% low (slow, R x0.85). The eye plots in doc/plots are
from the earlier clean-clone run of commit fbf361e, before the back termination went from 150 to
175 Ω, whose eyes are up to 0.08 mA lower and 0.05 UI wider than these.

| figure | view | typical | slow | fast | specification |
|---|---|---|---|---|---|
| bits compared | schematic | 288 | 287 | 288 | at least 254 |
| bit errors | schematic | 0 | 0 | 0 | 0 at every corner |
| junction eye height (mA) | schematic | 2.283 | 2.110 (R x0.85: 2.069) | 2.412 | at least 2.0 at slow, resistors 15% high and low |
| junction eye width (UI) | schematic | 0.880 | 0.808 (R x0.85: 0.868) | 0.904 | at least 0.6 at slow |
| the same with wire loads doubled, height / width (mA / UI) | schematic | | 1.928 / 0.732 | | at least 2.0 / 0.6 at slow (stretch, height not met) |
| largest FinFET \|Vds\|, \|Vgs\| or \|Vgd\|, whole lane (V) | schematic | 0.788 | 0.736 | 0.828 | at most 0.77 (out of reach with kit flops) |
| the same, IP cells alone (V) | schematic | 0.727 | 0.694 | 0.768 | at most 0.77 |
| tightest setup / hold of the 8:4 retimer (ps, information) | schematic | 90.9 / 96.8 | 83.6 / 78.7 | 79.6 / 91.7 | |
| energy, both supplies (pJ/bit) | schematic | 2.25 | 2.07 | 2.49 | at most 2.5 at typical (stretch) |
| CPU seconds a bit | schematic | 1.40 | 1.24 | 1.40 | |
| model eye height / width over the lane's bits (mA / UI) | model | 2.331 / 0.912 | 2.146 / 0.848 | 2.451 / 0.940 | |
| model against lane, eye height / width (%) | model and schematic | 2.13 / 3.64 | 1.71 / 4.95 | 1.60 / 3.98 | at most 20 / 20 |
| duty training, both pairs (word clocks) | model | 589 | 757 | 457 | at most 2,000 |
| total jitter at 1e-12, estimate from the duty bench (UI) | model and schematic | 0.256 | 0.326 | 0.230 | at most 0.35 (stretch) |
| residual duty error, worst of 12 seeds and both pairs (%) | schematic | 0.308 | 0.475 | 0.297 | at most 1.0 |
| output stage, every state and supply order, worst of both rails and 0 and 85 C (V) | schematic | 0.727 | 0.689 | 0.767 | at most 0.77 |
| output stage at VDD 0.665 V, VANODE 3.045 V, R x1.15, worst of 0 and 85 C (V) | schematic | 0.702 | 0.689 | 0.719 | at most 0.77 |
| de-emphasis at post code 0 / 10 (dB), 12 seeds | schematic | 0.0000 / 8.37 | 0.0000 / 8.00 | 0.0000 / 8.40 | 0 within 0.05 / at least 6.0 |
| de-emphasis steps / reversals, 12 seeds | schematic | 10 / 0 | 10 / 0 | 10 / 0 | at least 8 / 0 |
| routed logic, worst setup / hold slack with 5% derate (ps) | routed layout | | 38.5 / 62.8 | 109.8 / 28.7 | at least 0 at slow and fast |
| routed logic, router violations / derate applied (%) | routed layout | 0 / 5.00 | | | 0 / at least 5 |

The logic bench (Icarus, around the model with figures typed in at typical) runs 38 cases
with 0 failures, ends the 35/65 bench-clock case in the time-out flag, and finds no
unknown output after reset. Its cases include 38.8/61.2, 39.2/60.8 and 40/60 bench clocks with
comparator offsets of +20 and -20 mV (each ends in the pair's flag, because one search clips at
a rail), register writes during the training and the tap load (both end ready with the new
codes), the code walk at bring-up, with data on, across the bias carries 31/32 and 7/8 and back
to idle (every move against the rule), the longest legal walk against the reset ramp limit of
1024 word clocks, and a DCC override written with the detector's clock high, which leaves the
training with det_clk and det_swap low and status bit 7 set. The duty bench drives the I pair from a 45/55 and the Q pair from a 55/45 bench
clock, with a threshold offset of 10 mV sigma per fin on every FinFET.

A run of about 290 bits proves no low error rate. ngspice's devices are noiseless in a transient,
so the count of errors above says only that those bits arrived intact. The total-jitter figure is
an estimate that the duty bench makes: it assumes 0.3 ps rms random jitter on the bench clock,
takes the duty residues of both pairs with their signs from the worst of its 12 mismatch seeds
trained on transistors, takes the ISI from the model eye of its own DAC and pulse runs at that
corner, and uses the allocations of the jitter budget for quadrature error, data-dependent jitter
of the mux and predriver, and supply and crosstalk (doc/model.rst, doc/duty_detector.rst).

The output stage holds 0.77 V in every state and sequence of the output-stage bench, which
still steps both codes at the release as the logic once did. The logic now walks its codes one at
a time in idle, in data and back to idle (Logic document, Code walk), and the walk's own bench is
not built yet. The CML predriver's tail holds I·R at 0.67 VDD from
a quarter-slice replica, so its swing does not follow the resistor spread, and idle steers the
same tail into one output through a lower pair whose gates are filtered, so the outputs never sit
at VDD together and the release hands the tail over in some hundreds of picoseconds. A switched
bleed under each segment cascode keeps an off switch's drain from floating above the cascode
gate. The outstage bench runs the logic's sequence at post code 3 (the lane's) and at post code
10, the largest that the clamp allows: the post code loaded in idle 8 word clocks before each
release, the releases at the clamp, at 29/62, at the laser low-level limit and at 17/63, register
writes in data, a post write in data, the returns to idle with enable low and as after a time-out,
and the supply ramps in each permitted order. The power-up rule is VDD, iref and reset before
VANODE, and VANODE down before VDD and iref (doc/outstage.rst). A 12-seed mismatch run of the
stage at fast, VANODE 2.755 V and 0 C was made on an earlier predriver (0.7690 V, commit 0827a69)
and has not been repeated on the present one.

One binding row stays open, recorded as out of reach with three attempt records in
signoff/attempts. The lane's whole stress figure is set by the kit flops of the 16:8 stage, whose
clocked keeper stacks take a middle node below ground on every clock edge. No sequential cell of
the kit's R, L and SL netlists holds 0.77 V at fast (best 0.7858 V). The IP's own cells hold it at
every corner (stress_lane_ip), with the bench's phases started as a divide-by-two leaves reset.

The eye height at slow is met with every resistor 15% high (2.110 mA) and 15% low (2.069 mA,
0.868 UI, 0 errors in 287 bits). The first design gave 1.965 mA with resistors low, because a
back termination 15% low kept more of the segment current on chip and the predriver's smaller
swing no longer steered the segments fully. The back termination is now 175 Ω and the predriver
loads 6.25 kΩ (doc/outstage.rst, section Slow eye across the resistor spread), which cost eye
width (0.808 UI at slow against 0.852 UI) and raise the slow jitter estimate from 0.294 to 0.326
UI. `make lane-crossings` runs the lane at five crossings outside CI, whose lowest eye is 2.069 mA
(doc/crossed_corners.rst).

With every estimated wire load doubled the lane still carries PRBS7 with no error at slow, and
the stretch row on eye height is missed by 0.07 mA (1.928 mA), while the width holds (0.732 UI).
doc/wire_loads.rst, from one run of `make wire-loads` on commit 0964a6d, has every margin as
estimated and doubled.

The logic goes through the kit's stock OpenROAD flow by one script (`flow/run.sh`, doc/flow.rst):
4,855 cells in 592.1 µm², routed with no violation, and each corner timed in its own OpenSTA
session on the routed layout with its extracted parasitics and the 5% derate. The slow setup
slack is 38.5 ps, on `ser_data` against the retimer's falling edge of `clk_ser`, whose duty
tolerance of 45/55 the SDC holds as 25 ps of uncertainty between its edges. The sequencer's limit
compares are registered a clock ahead, and Yosys maps the adders as lookahead logic. Before any
placement the flow times the floorplan with the SDC and stops there when a clock, the derate or a
port delay is missing. The flow took 862 CPU s on two threads in this run.

Four faults are planted by the sign-off run: the bleed under each segment cascode left without
its bias (stress_output_crossed), the sequencer never raising det_swap (logic_failures), both
first resistors of the duty filter ten times too large (train_cycles), and the derate left out of
the flow's SDC (flow_derate, caught on the floorplan in about 40 s). Each is caught (faults 4 of
4, 118 s). The datasheet is not written yet and is listed in signoff/pending.

Run cost
--------

Machines differ about twofold in speed, so CI's cost is given as its CPU minutes per CPU second a
bit of the typical lane, both printed by the same run. The run above took 113.5 CPU minutes of
user time (110 s system) with the typical lane at 1.400 CPU s a bit, a ratio of 81.1 against at
most 90, which keeps a 2-core machine at 2.4 CPU s a bit inside 120 minutes. The specification's
rows took 956 s of wall time and the faults 118 s.

Benches share no results, and nothing writes a cache: each bench runs every simulation that its
own figures use (doc/model.rst). The lane runs six times (typical, fast, slow with resistors
high, twice, because the sign-off runs the eye-height row's resistor points beside the slow
corner's own run, slow with resistors low, and slow with wire loads doubled), each time with its
own block runs, training and pulse run (about 100 CPU s) before the transistor lane (350 to 420
CPU s for 350 UI). The duty bench trains its 12 seeds on transistors and adds its own DAC and
pulse runs for the jitter estimate (about 300 CPU s a corner). The output-stage bench takes about
35 CPU s a point over 18 points and 6 more in the bleed_lost fault, and the model bench about
30 CPU s a corner. After the run, build/ holds only the cell netlists, the kit flop, the routed
logic and the sign-off's own run folders, which .ci/run checks.

The block figures that the lane does not judge are in the design documents:

| document | what it holds |
|---|---|
| doc/outstage.rst | output stage: segments, predriver and idle, DACs, cascode bias, pad capacitance, headroom |
| doc/deemph.rst | the de-emphasis measurement and its figures |
| doc/serializer_timing.rst | retimer and mux timing, the transmission-gate flop, CK2 placement, margins and stress |
| doc/duty_detector.rst | the duty detector's filter and comparator, the two-block duty bench over 12 seeds, and the closed loop in one transient |
| doc/logic.rst | the logic: ports, registers, the code clamp, the bring-up sequencer and its limits, timing constraints, the logic bench's cases |
| doc/flow.rst | the logic through the stock OpenROAD flow: settings, constraints, the flow bench and its figures |
| doc/model.rst | the real-number models, the block run behind each parameter, and the jitter budget |
| doc/wire_loads.rst | every margin with wire loads as estimated and doubled, the shifts and the nets that carry them |
| doc/crossed_corners.rst | every block's shortest bench at the crossed corners |
| doc/lane_swaps.rst | the lane closed on bench-only behavioural blocks and the swaps to transistors |
| doc/design_review.rst | the reviews of the plan, the first lane, the trained lane and the flow-closed lane, their fixes and what covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/plots/ | channel loss, the junction eyes with wire loads as estimated and doubled, and the routed logic |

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
| `make plots` | the far-end model's checks in ngspice and the channel loss plot, doc/plots/channel_loss.png |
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
