Real-number model
=================

The sequencer is trained, and long bit streams are run, on real-number SystemVerilog models of
the analog blocks. Each model is a short file under ``model/`` that reads like its equation and
checks its parameters with immediate assertions. Every parameter comes from a short transistor
run of the block at the same corner (schematic netlists, one ngspice at a time, 100 Ω sources
with 15 ps edges), made by the bench that uses the model just before it does.

Models and their runs
---------------------

``model/dcc.sv`` gives the duty of ``ckp`` as a table of 64 fractions. The DCC run drives P0 and
P180 at 50% through two ``clkbuf`` into one ``dcc`` with the serializer's clock load, measures the
high time of ``ckp`` at codes 0, 16, 32, 48 and 63, and the table is linear between them. The Q
pair is the same cell behind the same buffers and loads, so it shares the table.

``model/duty_detector.sv`` holds the two RC sections as two real poles acting on
u = VDD (2D − 1), the difference of the filter inputs' means, and advances them exactly over the
interval h between events:

.. math::

   a &= x_1 - u, \qquad w = x_2 - u \\
   x_2 &\leftarrow u + w\,e^{-h/\tau_2} + a\,\frac{\tau_1}{\tau_1 - \tau_2}\left(e^{-h/\tau_1} - e^{-h/\tau_2}\right) \\
   x_1 &\leftarrow u + a\,e^{-h/\tau_1}

with the limit a (h/τ) e^{−h/τ} for equal poles. At a rising edge of ``det_clk`` the comparator
compares x₂ plus the ripple, r/2 · cos(2π · 4 GHz · t), with +V_os (``swap`` low) or −V_os
(``swap`` high), and answers after the decision time. The model asserts that ``det_clk`` stays
high for at least 1 ns and that ``swap`` does not move while it is high. The poles come from a
least-squares fit (within 2% rms) of the filter's step from 45/55 to 55/45, with ``dutycmp`` in
precharge as its load, and the settling is the time for that response to stay within 1/32 of the
step. The ripple is the peak to peak of the same run from 2 to 3 ns after a line fit. V_os is
found by bisection over ±40 mV in 8 steps, one decision a run, on seed 1 with no mismatch, and
the decision time is ``clk`` to ``out`` with 1 mV, the slower direction.

``model/dac.sv`` gives the modulation or bias current as a table of 64 currents, which must rise
at every code, and forces the modulation DAC to full code while ``idle`` is high. The DAC run
holds both pads at 1.0 V with every segment on pad A and solves operating points at codes 0, 8,
..., 56, 63 and the loaded code, linear between. Modulation is the current of both pads, bias
that of pad B.

``model/outstage.sv`` gives the laser junction current (the diode's conduction current, as in the
lane) as a baseline plus the pulse response of every one on the line,

.. math::

   i(t) = i_0 + \sum_k b_k\, p(t - kT)

sampled 50 times a UI, with p taken over 16 UI. The pulse run covers the whole data path at the
loaded codes: four ``dff`` lane flops clocked through ``clocking`` (buffers and both DCCs), both
``mux4``, ``outstage`` and the far end. It holds idle for 32 UI, then sends 8 zeros, 96 PRBS7 bits
and 4 zeros. The stage is not linear (its edges differ, the diode curves and the low level sinks
for tens of UI after a run of zeros), so p is fitted to ordinary data. For each of the 50 phases
a least-squares fit over the 64 bits after the first 16 gives

.. math::

   i(nT + \phi) \approx i_0(\phi) + \sum_{k=0}^{15} b_{n-k}\, p(kT + \phi)

and i₀ is the mean of the 50 baselines. The last 16 PRBS7 bits check the fit. The model refuses
to run unless the currents of the DAC models match those of the pulse run within 1 µA.

Benches
-------

Three benches use the models. Each makes every run behind its own figures at the corner that it
is given, and takes nothing from another bench or an earlier run. The model bench
(``python3 benches/model.py --corner CORNER``) makes the DCC, filter and comparator runs and
trains the logic on the models in Icarus (``dcc_span_pct``, and ``duty_train_cycles`` for row
``train_cycles``). The lane bench adds ``--lane``, and ``--wire-scale 2`` for ``lane_wire2x``. It
goes on to the DAC and pulse runs, the model eye and the whole transistor lane on the same codes
and line bits (``eye_height_err_pct`` and ``eye_width_err_pct``). ``lane_wire2x`` doubles the wire
loads of the lane run alone, so its codes come from the model as estimated. The duty bench
(``python3 benches/duty.py --corner CORNER``) trains both pairs on transistors over 12 mismatch
seeds and makes its own DAC and pulse runs for the jitter estimate (row ``tj_estimate``).

The model and lane benches program the sequencer's settling wait (register 7, in word clocks of 1
ns) as the settling rounded up, at most 255 with a line that says so, and lift the training
time-out to 65,535 word clocks, so that a slow filter shows as word clocks. The logic then runs
reset, the bias ramp, the training of both pairs, the tap load and ready around the models. The
fault ``tests/faults/filter_resistor_tenfold.patch`` enters both first filter resistors as 360 kΩ
instead of 36 kΩ, and the bench runs on to print its figure.

The model eye is measured with the lane's own eye measurement (height in mA, width at the
mid-level threshold) over the line bits that the sequencer sent after ready, less the first 16,
because the model starts with zeros in its history. The lane bench compares it with the
transistor lane over the lane's compared bits as 100 × abs(model − lane) / lane.

Jitter budget
-------------

``pavdrive/budget.py`` divides the UI at a bit error ratio of 1e-12. The deterministic terms add
peak to peak and the random term is 14.07 times its rms. The total is an estimate, not a measured
error rate, because ngspice's devices are noiseless and the model is deterministic.

=========================================== ========== ================================================
Term                                        Allocation Figure in the estimate
=========================================== ========== ================================================
duty residue, I and Q with their signs      0.04 UI    worst of 12 mismatch seeds, trained on
                                                       transistors
junction ISI after de-emphasis              0.12 UI    1 minus the width of the duty bench's model eye
quadrature error after buffers              0.03 UI    allocation, not measured
mux and predriver data-dependent jitter     0.04 UI    allocation, not measured
supply and crosstalk                        0.02 UI    allocation, not measured
random, bench clock                         0.08 UI    0.3 ps rms assumed, × 14.07 = 0.0675 UI
total                                       0.33 UI
=========================================== ========== ================================================

The model eye already contains the muxes and predrivers, so their jitter is counted twice and the
estimate errs high. A pair's residue d = (e_ckp − e_ckn) / 2 is read from the residual run at the
code that the training loaded (Duty detector, Two-block bench). It moves the second phase's rising
edge by d times the 250 ps period, so the four slot edges sit at 0, 0, d_I and d_Q and the duty
term is 4 UI × (max(0, d_I, d_Q) − min(0, d_I, d_Q)). For example, 0.5% and −0.5% give 0.04 UI.
Each seed is one chip, and the estimate takes the seed with the widest spread. The ISI term comes
from DAC and pulse runs at the codes that every seed loaded (a run whose seeds differ is refused),
with both DCC codes at 32, over the 400 line bits that seed 1 sent after ready.

Results
-------

Figures are from the clean-clone sign-off run of commit ebd0adb, schematic, with the model built
in the same run. The logic loaded DCC codes 32 and 32, modulation 63, bias 0 and post 3 at every
corner, and every duty seed loaded the same data codes.

Block runs and training
~~~~~~~~~~~~~~~~~~~~~~~

========================================= ======================== ======================== ========================
Model bench                               Typical                  Slow                     Fast
========================================= ======================== ======================== ========================
DCC duty at codes 0 / 32 / 63 (%)         39.146 / 49.907 / 60.330 38.642 / 49.977 / 60.946 38.757 / 49.919 / 60.731
``dcc_span_pct`` (%)                      10.424                   10.969                   10.812
filter poles τ₁ / τ₂ (ns), misfit (%)     10.603 / 4.505, 0.496    14.032 / 5.929, 0.381    7.760 / 3.206, 0.634
settling to 1/32 (ns), wait (clocks)      42.59, 43                56.31, 57                31.02, 32
ripple, differential (mV peak to peak)    0.0622                   0.0359                   0.1201
comparator offset (mV), decision (ns)     −0.156, 0.1131           −0.156, 0.1567           +0.156, 0.0845
duty residue on the model (%)             −0.093                   −0.023                   −0.081
``duty_train_cycles`` (word clocks)       589                      757                      457
========================================= ======================== ======================== ========================

The model has no mismatch, so both pairs share one residue. The planted filter fault gave 3,133
word clocks at typical and 2,533 to 3,133 over the corners, against the specification's 2,000.
These two figures are from the clean-clone sign-off run of commit fda7814, because the ebd0adb run
printed no fault results. The block runs cost 27 to 29 ngspice CPU seconds a corner.

Model against the lane
~~~~~~~~~~~~~~~~~~~~~~

========================================= ======================== ======================== ========================
Lane bench                                Typical                  Slow                     Fast
========================================= ======================== ======================== ========================
modulation / bias at code 63 (mA)         11.268 / 2.993           11.225 / 2.866           11.727 / 3.150
pulse fit / check, rms (mA)               0.073 / 0.163            0.060 / 0.120            0.082 / 0.176
lane bits compared / errors               288 / 0                  287 / 0                  288 / 0
lane eye (mA / UI)                        2.304 / 0.864            2.153 / 0.804            2.401 / 0.884
model eye, same bits (mA / UI)            2.361 / 0.908            2.158 / 0.860            2.469 / 0.936
height / width error (%)                  2.456 / 5.093            0.233 / 6.965            2.819 / 5.882
========================================= ======================== ======================== ========================

The specification allows 20% on height and on width. The sign-off's other lanes give
2.177 / 3.241% at slow with every resistor 15% low and 3.613 / 7.653% at fast with every resistor
15% high and VANODE 2.755 V. With wire loads doubled in the lane alone, the slow lane is
5.670 / 13.158% from the model of the estimated loads, which no row judges. The modulation full
scale reads 2% to 7% above the logic's design value of 11.0 mA. The DAC and pulse runs cost 117 to
132 ngspice CPU seconds a corner and the transistor lane 423 to 462 for 21.88 ns. A lane of about
290 bits proves no low error rate.

Jitter estimate
~~~~~~~~~~~~~~~

========================================= ======================== ======================== ========================
Duty bench                                Typical                  Slow                     Fast
========================================= ======================== ======================== ========================
worst seed, residues d_I / d_Q (%)        8, −0.142 / −0.258       1, +0.163 / −0.240       5, −0.267 / +0.055
duty term / ISI term (UI)                 0.0103 / 0.0920          0.0161 / 0.1360          0.0129 / 0.0640
``tj_1e12_ui``, estimate (UI)             0.2599                   0.3097                   0.2344
========================================= ======================== ======================== ========================

The estimate assumes 0.3 ps rms random jitter on the bench clock and meets the specification's
stretch limit of 0.35 UI at every corner. At slow the ISI term is 0.016 UI over its allocation,
and the total stays under 0.33 UI because the duty term takes 0.016 of its 0.04 UI.
