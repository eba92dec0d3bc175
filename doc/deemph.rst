Post-cursor de-emphasis
=======================

The output stage has 32 equal segments. The post code k (``tap3`` to ``tap0``, groups of 8, 4, 2
and 1 segments) moves k of them from the main bit to the inverted post bit, one UI later. After a
transition all 32 segments drive the laser the same way. Once the bit repeats, the k post
segments pull against the 32 − k main ones, so the settled swing falls to 32 − 2k segments. The
de-emphasis :math:`D(k) = 20 \log_{10} (32 / (32 - 2k))` is 0 dB at k = 0 and 8.52 dB at k = 10,
in ten rising steps of 0.56 to 1.34 dB. The specification asks for 0 to 6 dB in at least 8
monotonic steps.

Measurement
-----------

We measure D on the laser junction current, i(v.xfe.xlaser.vjunc), with ``outstage`` driving the
far-end model and main and post held through 100 Ω at the four combinations: ``peak_high``
(main 1, post 0), ``peak_low`` (0, 1), ``settled_high`` (1, 1) and ``settled_low`` (0, 0), and

.. math::

   D = 20 \log_{10} \frac{I_{peak\_high} - I_{peak\_low}}{I_{settled\_high} - I_{settled\_low}}

Only settled levels enter, so the channel's loss does not, and at k = 0 D differs from 0 dB only by
what the idle post path leaks. Each post code gets the modulation and bias codes that the logic
loads for a 5.5 mA mean (51 and 22 at post 0, 55 and 15 at post 1, 58 and 9 at post 2, 63 and 0
from post 3). The peak levels depend only on these DAC codes, so they are solved at k = 0 to 3
alone, which leaves 30 levels a seed.

Each seed is one transient of 2.76 µs. Every code bit and data input is a PWL source with 20 ps
edges behind 100 Ω (data) or 1 kΩ (codes), and the levels go code by code in the order that toggles
one input pair at a time. A level is held 80 ns, or 200 ns where the DAC codes change, because a
new DAC code takes about 150 ns to settle to 10 nA at slow, and the largest step is 10 ns. The end
of a hold counts only if it lies within 0.1 µA of the sample three quarters in, and a level that
has not settled or a garbled level line fails the bench. A run that stops is run again in a fresh
ngspice with a time point forced every 2 ps for 100 ps from each edge, because the kit's FinFETs
can need 1 or 2 ps steps through a tap-code step. Should that fail too, the bench tries the
forced points without KLU, a reltol of 1e-4, and then drops ``noopiter`` and KLU. It is the laser
diode's own convergence test that fails, at a code edge or at the first time point, and which
seed trips it moves with the solver and the cells. Every FinFET carries ``delvtrand`` from the run's seed, 10 mV per fin
scaled by 1/√(fins × m), for seeds 1 to 12. The seed line goes ahead of the corner header, because
ngspice keeps the first seed that it reads, and the bench fails if every seed gives the same
figures.

Results
-------

Figures are from the clean-clone sign-off run of commit ebd0adb, schematic, output stage and far
end, 12 seeds (``python3 benches/deemph.py``). The four judged figures are the worst over the
seeds, against the specification's rows: ``low_db`` (magnitude of D at k = 0, at most 0.05 dB),
``high_db`` (D at k = 10, at least 6.0 dB), ``steps`` (rising steps from k = 0, at least 8) and
``reversals`` (steps that do not rise, none).

======= ====== ======= ===== ========= ============== ============== ========= =====
Corner  low_db high_db steps reversals D at k = 10    D at k = 8     smallest  CPU s
                                       over seeds     over seeds     step
======= ====== ======= ===== ========= ============== ============== ========= =====
typical 0.0000 8.3541  10    0         8.354 to 8.484 5.855 to 5.963 0.538     217
slow    0.0001 8.0349  10    0         8.035 to 8.224 5.589 to 5.788 0.512     91
fast    0.0000 8.4156  10    0         8.416 to 8.567 5.912 to 6.029 0.542     103
======= ====== ======= ===== ========= ============== ============== ========= =====

Figures are in dB. No level moved by more than 10 nA over the last quarter of its hold. At typical
seeds 2, 4 and 5 stopped under the first setting and finished with the forced time points, at
44 to 47 CPU s a seed against about 9.
