pavdrive
========

pavdrive is a 16 Gb/s NRZ VCSEL driver transmitter lane on ASAP7, licensed as IP to the driver chip
of a parallel optical module. It is a dual-rail, optically single-ended current steerer: the
laser's anode sits on the off-chip 2.9 V rail and the 0.7 V core steers current through its
cathode, while the other branch of each steering pair carries a dark replica of the laser, so the
pair stays balanced. Every FinFET of the IP stays within 0.77 V between any two terminals although
the cathode moves between about 0.42 V and 1.28 V, because each steering switch sits under a
cascode whose gate tracks the anode rail.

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
commit fbf361e: a fresh clone with the shared documents beside it and an empty HOME, run as
`bash .ci/run` with CI=true (4,774 s wall on 8 cores, 398 tests passed, SIGNOFF OPEN with 21 of
the 28 specification items passed and the other 7 on the list of open items). "Schematic" means xschem netlists with
junction areas and 0.15 fF of wire on every net; "model" means the real-number model built in the
same run. The eye plots of that run are in doc/plots.

| figure | view | typical | slow | fast | specification |
|---|---|---|---|---|---|
| bits compared | schematic | 288 | 287 | 288 | at least 254 |
| bit errors | schematic | 0 | 0 | 0 | 0 at every corner |
| junction eye height (mA) | schematic | 2.243 | 2.133 | 2.338 | at least 2.0 at slow |
| junction eye width (UI) | schematic | 0.900 | 0.848 | 0.912 | at least 0.6 at slow |
| the same with wire loads doubled, height / width (mA / UI) | schematic | | 1.963 / 0.772 | | at least 2.0 / 0.6 at slow (stretch, height not met) |
| largest FinFET \|Vds\|, \|Vgs\| or \|Vgd\|, whole lane (V) | schematic | 0.788 | 0.736 | 0.828 | at most 0.77 (not met) |
| the same, IP cells alone (V, information) | schematic | 0.733 | 0.695 | 0.773 | |
| tightest setup / hold of the 8:4 retimer (ps, information) | schematic | 90.8 / 96.9 | 83.6 / 78.8 | 79.5 / 91.8 | |
| energy, both supplies (pJ/bit) | schematic | 2.18 | 2.02 | 2.40 | at most 2.5 at typical (stretch) |
| CPU seconds a bit | schematic | 4.4 | 4.2 | 4.7 | |
| model eye height / width over the lane's bits (mA / UI) | model | 2.315 / 0.924 | 2.170 / 0.872 | 2.374 / 0.952 | |
| model against lane, eye height / width (%) | model and schematic | 3.21 / 2.67 | 1.75 / 2.83 | 1.53 / 4.39 | at most 20 / 20 |
| duty training, both pairs (word clocks) | model | 589 | 757 | 457 | at most 2,000 |
| total jitter at 1e-12, estimate (UI) | model | 0.237 | 0.286 | 0.209 | at most 0.35 (stretch) |
| residual duty error, worst of 12 seeds and both pairs (%) | schematic | 0.305 | 0.474 | 0.338 | at most 1.0 |
| output stage, reset to data, worst of both rails and 0 and 85 C (V) | schematic | 0.719 | 0.768 | 0.757 | at most 0.77 |
| de-emphasis at post code 0 / 10 (dB), 12 seeds | schematic | 0.0003 / 8.29 | 0.0007 / 7.90 | 0.0001 / 8.36 | 0 within 0.05 / at least 6.0 |
| de-emphasis steps / reversals, 12 seeds | schematic | 10 / 0 | 10 / 0 | 10 / 0 | at least 8 / 0 |

The logic bench (Icarus, around the model with figures typed in at typical) runs 14 cases with 0
failures, ends the 35/65 bench-clock case in the time-out flag, and finds no unknown output after
reset. The duty bench drives the I pair from a 45/55 and the Q pair from a 55/45 bench clock, with
a threshold offset of 10 mV sigma per fin on every FinFET.

A run of about 290 bits proves no low error rate. ngspice's devices are noiseless in a transient,
so the count of errors above says only that those bits arrived intact. The total-jitter figure is
an estimate from the model: it assumes 0.3 ps rms random jitter on the bench clock, takes the
duty residues of both pairs and the model eye's ISI from the same run, and uses the allocations of
the jitter budget for quadrature error, data-dependent jitter of the mux and predriver, and supply
and crosstalk (doc/model.rst). At slow the ISI term is 0.13 UI.

The slow eye height met 2.0 mA once the tap selects got an inverter on every input. They had
passed main and post through transmission gates straight to their output inverters, so at post
code 3 the mux4 driving main carried 29 slices of pass gate, mux node and inverter and the one
driving post only 3, and at slow main reached 0.55 V of 0.665 V on a 010 pattern. The slow eye went
from 1.909 to 2.133 mA and its width from 0.716 to 0.848 UI (doc/failures.rst).

One binding row stays open, with its attempts in signoff/pending. The lane's stress figure is set
by the kit flops of the 16:8 stage, whose clocked keeper stacks take a middle node below ground on
every clock edge, and no ASAP7 flop tried holds 0.77 V at fast. The IP's own cells reach 0.773 V
at fast too, on a mux4 slot-stack node at the first clock edge of the run, and stay within the
limit after the first nanosecond.

With every estimated wire load doubled the lane still carries PRBS7 with no error at every corner,
and every binding row that holds with the loads as estimated still holds (doc/wire_loads.rst, from
one run of `make wire-loads`). The sign-off's lane_wire2x bench (287 bits compared, no error) gives
1.963 mA and 0.772 UI at slow, so the stretch row on eye height is missed by 0.04 mA. The
output data path loses the most: main, post and the tap-select outputs slow by about half, which
costs the slow eye 0.19 mA and the jitter estimate 0.09 UI. The retimer's select chain loses over a
third of its setup margin at slow, as the flops' clock-to-q and the clock path's delay grow.

Three faults are planted by the sign-off run, and each is caught: the modulation DAC no longer
forced to full code in idle (stress_output), the sequencer never raising det_swap
(logic_failures), and both first resistors of the duty filter ten times too large, which the
model bench sees as a settling of 205 to 381 ns and a training of 2,533 to 3,133 word clocks
(train_cycles). The OpenROAD flow of the logic, the layout fault and the datasheet are not built
yet, and are listed in signoff/pending.

The CI run took 4,774 s, more than the 45 minutes aimed at. The specification's rows took
3,702 s. The sign-off starts its jobs in the order of the locked rows, so the lane_wire2x bench,
whose rows come last, starts only when the first lane finishes (about 35 minutes in) and runs
another 30 minutes. The faults took 1,025 s, because each of the three faults gets two of the
eight cores, so the output-stage fault's 12 runs go two at a time. The lane_wire2x bench repeats
the slow lane's model part, which is one place to save, and the duty bench's decision runs are
another: the two pairs could share one deck, and the straight and swapped decisions at the first
code one run.

The block figures that the lane does not judge are in the design documents:

| document | what it holds |
|---|---|
| doc/outstage.rst | output stage: segments, predriver and idle, DACs, cascode bias, pad capacitance, headroom |
| doc/deemph.rst | the de-emphasis measurement and its figures |
| doc/serializer_timing.rst | retimer and mux timing, the transmission-gate flop, CK2 placement, margins and stress |
| doc/duty_detector.rst | the duty detector's filter and comparator, the two-block duty bench over 12 seeds, and the closed loop in one transient |
| doc/logic.rst | the logic: ports, registers, the code clamp, the bring-up sequencer and its limits, the logic bench's cases |
| doc/model.rst | the real-number models, the block run behind each parameter, and the jitter budget |
| doc/wire_loads.rst | every margin with wire loads as estimated and doubled, the shifts and the nets that carry them |
| doc/crossed_corners.rst | every block's shortest bench at the crossed corners |
| doc/lane_swaps.rst | the lane closed on bench-only behavioural blocks and the swaps to transistors |
| doc/design_review.rst | the reviews of the plan and of the first lane, their fixes and what covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/plots/ | channel loss and the junction eyes of the CI run, with wire loads as estimated and doubled |

Using it
--------

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog,
Verilator and Yosys with read_slang (the logic's tests and benches), Python 3 with the packages in
requirements.txt, and the sign-off tool `signoff`, which the project does not contain
and cannot do without. `signoff` judges every figure against the specification's rows, and only
its last line, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failure is
on the list of open items in signoff/pending, which CI prints; it says nothing about whether a
pending figure moved, so read the figures that the run printed.

| command | what it does |
|---|---|
| `make -j8 all` | netlists the cells (failing on any lost device) and builds the kit flop with junction areas |
| `make test` | the project's own tests (netlister, measurements, far end, stimulus, logic against the code rules, lint and synthesis of the RTL, models, benches' refusals), which CI runs |
| `make model` | the model bench at typical (`CORNER=slow` or `fast` for the others), about 7 CPU minutes |
| `make lane` | the model bench, then the whole transistor lane on the logic's codes and data, about 35 CPU minutes |
| `make logic` | the logic bench and the Icarus reset test, a few seconds |
| `make duty` | the two-block duty bench over 12 mismatch seeds, about 25 CPU minutes |
| `make duty-loop SEEDS="1 2"` | the closed duty loop in one transient, about 70 CPU minutes a seed |
| `make wire-loads` | every margin bench at three corners with wire loads as estimated and doubled (42 runs, about 9 CPU hours, `JOBS=8` side by side), writing the tables of doc/wire_loads.rst |
| `make signoff` | the whole sign-off run, as CI runs it |
| `python3 tools/crossed.py DECK CORNER` | a block deck at a locked or a crossed corner |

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
| tools/ | the netlister, the kit-cell converter and the crossed-corner runner |
| doc/ | design notes, the design reviews, design failures and plots |
| signoff/ | the locked limits, the configuration and the open items |
