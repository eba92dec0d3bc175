Post-cursor de-emphasis
=======================

The output stage has 32 equal segments. The post code k (``tap3`` to ``tap0``, groups of 8, 4, 2
and 1 segments) moves k of them from the main bit to the inverted post bit, which arrives one UI
later. After a transition both taps push the same way, so all 32 segments drive the laser (the
peak). Once the bit repeats, the k post segments pull against the 32 − k main segments, and the
settled swing falls to 32 − 2k segments. The de-emphasis is therefore

.. math::

   D(k) = 20 \log_{10} \frac{32}{32 - 2k}

which gives 0 dB at k = 0 and 8.52 dB at k = 10, in ten rising steps of 0.56 to 1.34 dB. The
specification asks for 0 to 6 dB in at least 8 monotonic steps.

Measurement
-----------

We measure D on the laser junction current, i(v.xfe.xlaser.vjunc), with the output stage
(``outstage``: tap selects, predrivers, segments, DACs and termination) driving the far-end
model. Main and post are held at the four static combinations through 100 Ω sources, and the
level of each combination is the junction current once it has settled:

================== ==== ==== ======================================
level              main post meaning
================== ==== ==== ======================================
``peak_high``      1    0    first bit of a one after a zero
``peak_low``       0    1    first bit of a zero after a one
``settled_high``   1    1    a one after a one
``settled_low``    0    0    a zero after a zero
================== ==== ==== ======================================

.. math::

   D = 20 \log_{10} \frac{I_{peak\_high} - I_{peak\_low}}{I_{settled\_high} - I_{settled\_low}}

The measurement compares settled levels, not the shape of an edge, so the channel's loss does not
enter. At k = 0 no segment follows post, and D differs from 0 dB only by what the idle post path
leaks into the stage.

At each post code the bench loads the codes that the logic would load: modulation at its clamp
for that post code and the bias code for a 5.5 mA mean. The scale of the modulation cancels in
the ratio.

========= ============ ========
post code modulation   bias
========= ============ ========
0         51           22
1         55           15
2         58           9
3 to 10   63           0
========= ============ ========

At a peak every segment steers the same way whatever the post code, so the peak levels depend
only on the DAC codes. They are solved at k = 0, 1, 2 and 3 and used for every code with the same
DAC codes, which leaves 30 levels a seed.

How the bench runs
------------------

Each seed is one ngspice run with one transient. Every code bit and data input is a PWL source
that steps from one level to the next with a 20 ps edge, through 100 Ω (data) or 1 kΩ (codes),
and holds each combination long enough to settle. The levels go code by code, and within a code
in the order that toggles one input pair at a time (``settled_low``, ``peak_high``,
``settled_high``, ``peak_low`` at k = 0). A hold is 80 ns, and 200 ns where the modulation and
bias codes change (k = 1 and 2), because a new DAC code takes about 150 ns to settle to 10 nA at
slow, against about 50 ns for a data or tap change. The time step is at most 10 ns, so the solver
coasts through the flat part of a hold. A run is 2.76 µs long.

The bench samples the junction current three quarters into each hold and at its end, and takes
the end sample only if the two are within 0.1 µA. That is at most 0.0008 dB on the smallest
settled swing (1.17 mA, at k = 10 and fast). In the runs below no level moved by more than 20 nA.

A DC operating point for every level would cost far more. Each one starts cold (``alter`` keeps
the mismatch but not the solution) and ends in about 300 iterations of gmin stepping, because the
FinFETs' thermal nodes are unconnected and the DAC switch gates float at the zero guess. A DC
sweep from one level to the next does not help, because Newton started from the previous level
did not converge on a data step within 300 iterations and fell back to gmin stepping (slow,
seed 1). The transient pays for one cold operating point at its start and then about three
iterations a time step. It takes about 8 CPU seconds a seed, against about 100 for 28 operating
points.

If a run fails (a ``timestep too small``, a missing level or any error line in the log), the
whole seed is run again in a fresh ngspice: first with a time point forced every 2 ps for 100 ps
from the start of every edge (a PWL source with a corner at each point, on 1 MΩ), then without
``noopiter``, and then without KLU. The kit's FinFETs can need time steps of 1 or 2 ps through a
step, and a run whose step has grown to about 10 ps can end in a time step too small within a
few tens of ps of a tap-code step. The forced points cost about 30 CPU seconds a seed instead of
about 8, so only a rerun takes them; with them as the first setting, all 36 runs of the three
corners' twelve seeds finished and gave the same levels, to 0.001 dB, as the runs that finished
on the first setting. A
level that has not settled is not retried, and the bench fails. Every level line must carry two
finite numbers, and a missing or garbled line also fails the bench.

Mismatch
--------

Every FinFET card carries ``delvtrand`` drawn by ngspice from the run's seed, 10 mV per fin
scaled by 1/√(fins × m). Twelve fixed seeds (1 to 12) are run, one ngspice run each, and every
level of a seed sees the same draws. The seed line is placed ahead of the corner header, because
ngspice keeps the first seed that it reads. The bench fails if all seeds give the same figures.

Figures
-------

The bench ``python3 benches/deemph.py`` prints, worst over the seeds:

================= =========================================================== ===========
figure            definition                                                  limit
================= =========================================================== ===========
``low_db``        magnitude of D at k = 0                                     ≤ 0.05 dB
``high_db``       D at k = 10                                                 ≥ 6.0 dB
``steps``         rising code steps from k = 0 up to the first that does not  ≥ 8
``reversals``     code steps whose D does not rise                            0
================= =========================================================== ===========

It also prints ``seeds`` and ``sigma_mv_per_fin``, each seed's D by code with its CPU time, and the
largest move of a level over the last quarter of its hold. The arithmetic is in
``pavdrive/measure/deemph.py``.

Results
-------

Schematic, output stage and far end, 12 seeds, run by ``python3 benches/deemph.py --corner
CORNER`` at commit 1fca25d:

=========== ========= ========== ======= =========== =============
corner      low_db    high_db    steps   reversals   CPU seconds
=========== ========= ========== ======= =========== =============
typical     0.0000    8.2937     10      0           158
slow        0.0000    7.8963     10      0           161
fast        0.0000    8.3587     10      0           167
=========== ========= ========== ======= =========== =============

At typical the twelve seeds give 8.29 to 8.52 dB at k = 10 against 8.52 dB from the segment
count, and 5.85 to 6.00 dB at k = 8. At slow they give 7.90 to 8.36 dB at k = 10 and 5.51 to
5.85 dB at k = 8, and at fast 8.36 to 8.59 dB and 5.91 to 6.06 dB. The smallest step of any seed
is 0.54 dB at typical, 0.49 dB at slow and 0.55 dB at fast, so a reversal is far from the mismatch
seen here. The figures fall short of the segment count most at large k, where the settled swing
is small. At k = 0 the peak and settled levels agree to the printed 10 nA at typical and fast,
and to 0.00002 dB at slow.

With RT 175 Ω, the 6.25 kΩ predriver loads and the code clamp at the 0.405 split (commit 079e0e2)
the same command at slow gives 0.0000 / 8.0040 dB, 10 steps and 0 reversals.

The bench of commit 647fc4d, which solved an operating point for every level, gave 0.0007 /
7.8963 dB, 10 steps and 0 reversals at slow in 1,177 CPU seconds (same command). Of its 132 values
of D (12 seeds, 11 codes), 122 agree with the transient to 0.0005 dB and the rest to 0.0063 dB.
The larger differences, and its 0.0007 dB at k = 0, come from the operating point's own
tolerance. With the default reltol of 1e-3 it stopped up to 2.5 µA from the solution (seed 8,
k = 2, ``settled_high``). Solved again with reltol 1e-6, 26 of that seed's 28 operating points
converged, and all 26 agree with the transient's levels to 10 nA, the resolution of the printed
level.
