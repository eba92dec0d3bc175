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
stage, the clock path with its DCCs, the 8:4 retimer, the two 4:1 muxes, the tap selects, the CML
predrivers, the 32 cascoded segments with their DACs, cascode bias and back termination, and the
project's far-end model (pads, 7 mm trace, laser and replica). PRBS7 starts in reset with the
output stage on its idle floor, is released after 2 ns, and is compared bit by bit at the laser
junction from 3.5 ns on. The codes are fixed in the bench: modulation 63 (11.0 mA at typical),
bias 0, post tap 3 (1.8 dB) and both DCC codes 32.

Every figure below is from the schematic (xschem netlists with junction areas and 0.15 fF of wire
on every net), printed by `signoff run signoff/pavdrive.toml` in the clean-clone CI run of this
revision: a fresh clone of commit 146a201 with the shared documents beside it and an empty HOME,
run as `bash .ci/run` with CI=true (1,814 s wall on 8 cores). The eye plots of that run are in doc/plots.

| figure | typical | slow | fast | specification |
|---|---|---|---|---|
| bits compared | 318 | 317 | 318 | at least 254 |
| bit errors | 0 | 0 | 0 | 0 at every corner |
| junction eye height (mA) | 2.181 | 1.808 | 2.292 | at least 2.0 at slow (not met) |
| junction eye width (UI) | 0.864 | 0.724 | 0.904 | at least 0.6 at slow |
| largest FinFET \|Vds\|, \|Vgs\| or \|Vgd\|, whole lane (V) | 0.788 | 0.736 | 0.828 | at most 0.77 (not met) |
| the same, IP cells alone (V, information) | 0.733 | 0.695 | 0.773 | |
| energy, both supplies (pJ/bit) | 2.15 | 2.00 | 2.36 | at most 2.5 at typical (stretch) |
| CPU seconds a bit | 4.0 | 3.7 | 4.1 | |
| output stage, reset to data, worst of both rails and 0 and 85 C (V) | 0.717 | 0.767 | 0.755 | at most 0.77 |
| de-emphasis at post code 0 / 10 (dB), 12 seeds | 0.0003 / 8.36 | 0.0000 / 8.01 | 0.0003 / 8.41 | 0 within 0.05 / at least 6.0 |
| de-emphasis steps / reversals, 12 seeds | 10 / 0 | 10 / 0 | 10 / 0 | at least 8 / 0 |

A run of about 300 bits proves no low error rate. ngspice's devices are noiseless in a transient,
so the count of errors above says only that those bits arrived intact.

Two binding rows stay open, with their attempts in signoff/pending. The slow eye height misses
2.0 mA after three recorded attempts on the output stage (best 1.924 mA). The same stage gives
2.18 mA in its block bench with ideal data, and the second post tap is the planned answer. The
last change to the predriver, 4 fF a slice on its data-tail gate to hold that gate in idle, took
the slow eye from 1.908 mA to 1.808 mA in the sign-off run; the charge that these capacitors draw
from the bias node at the release of idle is the likely cause, which no run has confirmed yet. The lane's stress figure is
set by the kit flops of the 16:8 stage, whose clocked keeper stacks take a middle node below ground
on every clock edge, and no ASAP7 flop tried holds 0.77 V at fast. The IP's own cells reach
0.773 V at fast too, on a mux4 slot-stack node at the first clock edge of the run, and stay within
the limit after the first nanosecond. The circuit fault of the output stage (the modulation DAC
no longer forced to full code in idle) is caught by the outstage bench. The parts of the
specification that are not built yet (the logic, the real-number model and jitter budget, the
duty, model, logic, flow and wire-load benches, three of the four faults and the datasheet) are
listed in signoff/pending too.

The block figures that the lane does not judge are in the design documents:

| document | what it holds |
|---|---|
| doc/outstage.rst | output stage: segments, predriver and idle, DACs, cascode bias, pad capacitance, headroom |
| doc/deemph.rst | the de-emphasis measurement and its figures |
| doc/serializer_timing.rst | retimer and mux timing, the transmission-gate flop, CK2 placement, margins and stress |
| doc/duty_detector.rst | the duty detector's filter and comparator, ripple, settling, offset over seeds |
| doc/crossed_corners.rst | every block's shortest bench at the crossed corners |
| doc/lane_swaps.rst | the lane closed on bench-only behavioural blocks and the swaps to transistors |
| doc/design_review.rst | the reviews of the plan and of the first lane, their fixes and what covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/plots/ | channel loss and the junction eyes of the CI run |

Using it
--------

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Python 3 with the
packages in requirements.txt, and the sign-off tool `signoff`, which the project does not contain
and cannot do without. `signoff` judges every figure against the specification's rows, and only
its last line, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failure is
on the list of open items in signoff/pending, which CI prints; it says nothing about whether a
pending figure moved, so read the figures that the run printed.

| command | what it does |
|---|---|
| `make -j8 all` | netlists the cells (failing on any lost device) and builds the kit flop with junction areas |
| `make test` | the project's own tests (netlister, measurements, far end, stimulus, benches' refusals), which CI runs |
| `make lane` | the whole transistor lane at typical (`CORNER=slow` or `fast` for the others), about 25 CPU minutes |
| `make signoff` | the whole sign-off run, as CI runs it |
| `python3 tools/crossed.py DECK CROSSING` | a block deck at a crossed corner |

Layout of the sources
---------------------

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, and the device symbols |
| lane/ | hand-written SPICE above the leaves: clocking, serializer, outstage and the top, pavdrive_tx |
| benches/ | the lane, outstage and deemph benches, the far-end model, block benches and bench-only stand-ins |
| pavdrive/ | measurement, mismatch and channel code |
| tools/ | the netlister, the kit-cell converter and the crossed-corner runner |
| doc/ | design notes, the design reviews, design failures and plots |
| signoff/ | the locked limits, the configuration and the open items |
