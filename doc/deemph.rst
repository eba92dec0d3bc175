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
model. Main and post are held at the four static combinations through 100 Ω sources, and each
combination is solved as a DC operating point, which is the level that the junction settles to
when the inputs are held:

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

A DC solution is used instead of a long held transient because it is exactly the settled level
and costs far less. It compares levels, not the shape of an edge, so the channel's loss does not
enter. At k = 0 no segment follows post, and D differs from 0 dB only by what the idle post path
leaks into the stage and by the solver's tolerance (the default reltol of 1e-3, about 0.01 dB).

At each post code the bench loads the codes that the logic would load: modulation at its clamp
for that post code (61 at k = 0, 63 above) and the bias code for a 5.5 mA mean. The scale of the
modulation cancels in the ratio. At a peak every segment steers the same way whatever the post
code, so the peak levels depend only on the DAC codes. They are solved at k = 0 and k = 1 and
used for every code with the same DAC codes, which leaves 26 operating points a seed.

Each cold operating point of the stage ends in gmin stepping, because the FinFETs' thermal nodes
are unconnected and the DAC switch gates float at the zero guess. Now and then a point fails, and
the level that ngspice prints after a failed point is garbage. The bench takes a level only from a
point whose part of the log is clean, and solves the others again in a fresh ngspice run with
other solver settings (without ``noopiter``, then without KLU). Seed 5 at typical, post code 3
with both inputs low, is such a point: it fails in the first two runs and converges in the third,
without KLU.

Mismatch
--------

Every FinFET card carries ``delvtrand`` drawn by ngspice from the run's seed, 10 mV per fin
scaled by 1/√(fins × m). Twelve fixed seeds (1 to 12) are run, one ngspice run each. The seed
line is placed ahead of the corner header, because ngspice keeps the first seed that it reads.
The bench fails if all seeds give the same figures.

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

It also prints ``seeds`` and ``sigma_mv_per_fin``. The arithmetic is in
``pavdrive/measure/deemph.py``.

Results
-------

Schematic, output stage and far end, 12 seeds, run by ``python3 benches/deemph.py --corner
CORNER``:

=========== ======================== ========= ========== ======= ===========
corner      command                  low_db    high_db    steps   reversals
=========== ======================== ========= ========== ======= ===========
typical     ``--corner typical``     0.0004    8.4109     10      0
slow        ``--corner slow``        0.0036    8.1563     10      0
fast        ``--corner fast``        0.0001    8.4615     10      0
=========== ======================== ========= ========== ======= ===========

At typical the twelve seeds give 8.41 to 8.53 dB at k = 10 against 8.52 dB from the segment
count, and 5.91 to 6.01 dB at k = 8. At slow they give 8.16 to 8.37 dB at k = 10 and 5.69 to
5.86 dB at k = 8, and at fast 8.46 to 8.57 dB and 5.96 to 6.05 dB. The smallest step of any seed
is 0.54 dB at typical, 0.51 dB at slow and 0.55 dB at fast, so a reversal is far from the mismatch
seen here. The figures fall short of the segment count most at large k, where the settled swing
is small. The bench prints each seed's figures by code.
