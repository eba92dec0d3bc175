pavdrive
========

pavdrive is a 16 Gb/s NRZ VCSEL driver transmitter lane on ASAP7, licensed as IP to the driver chip
of a parallel optical module. It is a dual-rail, optically single-ended current steerer: the
laser's anode sits on the off-chip 2.9 V rail and the 0.7 V core steers current through its
cathode, while the other branch of each steering pair carries a dark replica of the laser, so the
pair stays balanced. Every FinFET stays within 0.77 V between any two terminals although the
cathode moves between about 0.42 V and 1.28 V, because each steering switch sits under a cascode
whose gate tracks the anode rail.

```
 16b @1G   +--------+ 8b @2G +--------+ 4b @4G +------+ main +------+      padA ----- trace A ----- laser (130R + D)
 word ---->| 16:8   |------->| 8:4    |---+--->| mux4 |----->|      |==> A  |  RT/2                        |
 (PRBS7)   | logic  |        |retimer |   |    +------+      |predrv| segs  CT--C_T                      VANODE
           +--------+        +--------+   |    +------+ post | CML  |==> B  |  RT/2                        |
              ^ clk_ser 2G      ^ CK2 pair +--->| mux4 |----->|      |      padB ----- trace B ----- replica (130R + D)
              |                 |               +------+      +------+        ^ Ibias, Imod DACs, cascode bias
 bench P0/P90/P180/P270 -> clkbuf -> DCC (I: P0/P180, Q: P90/P270) -> muxes, retimer
```

Results
-------

The whole lane runs on transistors at every corner: the kit's flops standing in for the 16:8
stage, the clock path with its DCCs, the 8:4 retimer, the two 4:1 muxes, the tap selects, the CML
predrivers, the 32 cascoded segments with their DACs, cascode bias and back termination, and the
project's far-end model (pads, 7 mm trace, laser and replica). PRBS7 starts in reset with the
output stage on its idle floor, is released after 2 ns, and is compared bit by bit at the laser
junction from 3.5 ns on. Every figure below is from the schematic (xschem netlists with junction
areas and 0.15 fF of wire on every net), measured by the lane bench in the sign-off run of this
revision. The codes are fixed in the bench: modulation 63 (11 mA), bias 0, post tap 3 (1.8 dB) and
both DCC codes 32.

| figure | typical | slow | fast | specification |
|---|---|---|---|---|
| bits compared | 318 | 317 | 318 | at least 254 |
| bit errors | 0 | 0 | 0 | 0 at every corner |
| junction eye height (mA) | 2.22 | 1.96 | 2.34 | at least 2.0 at slow (not met) |
| junction eye width (UI) | 0.876 | 0.808 | 0.924 | at least 0.6 at slow |
| largest FinFET |Vds|, |Vgs| or |Vgd| (V) | 0.748 | 0.704 | 0.789 | at most 0.77 (not met at fast) |
| energy, both supplies (pJ/bit) | 2.23 | 1.98 | 2.48 | at most 2.5 at typical (stretch) |
| CPU seconds a bit | 5.5 | 5.1 | 5.6 | |

A run of about 320 bits proves no low error rate. ngspice's devices are noiseless in a transient,
so the count of errors above says only that those 318 bits arrived intact.

The stress figure covers every FinFET of the IP. The eight kit flops of the 16:8 stand-in are
scanned too but reported apart, on a line the sign-off does not judge, because their own clocked
stacks take internal nodes past the rails (0.86 V at typical, 0.90 V at fast) whatever the lane
does. The fast corner's 0.789 V lies on an internal node of a retimer flop in the first clock
edge after the operating point, and the slow eye height misses by 2%. Both stay open in
signoff/pending with the parts of the specification that are not built yet: the duty detector
and comparator, the logic, the real-number model and budget, the outstage, duty, deemph, model,
logic, flow and wire-load benches, the four planted faults and the datasheet.

| document | what it holds |
|---|---|
| doc/lane_swaps.rst | the lane closed on bench-only behavioural blocks and the swaps to transistors |
| doc/serializer_timing.rst | retimer and mux timing, CK2 placement and margins |
| doc/design_review.rst | the review of the plan, its fixes and what covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/plots/ | channel loss and the junction eye |

Using it
--------

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Python 3 with the
packages in requirements.txt, and the sign-off tool `signoff`. The sign-off tool judges every
figure against the specification's rows. Only the last line of `signoff run`, when it reads
SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failure is on the list of open items in
signoff/pending, which is printed by CI.

| command | what it does |
|---|---|
| `make lane` | netlists the cells and runs the whole transistor lane at typical (`CORNER=slow` or `fast` for the others), printing its figures and writing doc/plots/eye_typical.png |
| `make test` | the project's own tests (measurements, far end, stimulus), which CI runs |
| `make signoff` | the whole sign-off run, as CI runs it |

Layout of the sources
---------------------

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, and the device symbols |
| lane/ | hand-written SPICE above the leaves: clocking, serializer, outstage and the top, pavdrive_tx |
| benches/ | the lane bench, the far-end model, block benches and bench-only behavioural stand-ins |
| pavdrive/ | measurement and channel code |
| doc/ | design notes, the design review, design failures and plots |
| signoff/ | the locked limits, the configuration and the open items |
