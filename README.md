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

RESULTS_HERE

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
