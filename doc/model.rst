Real-number model
=================

The sequencer is trained, and long bit streams are run, on real-number SystemVerilog models of
the analog blocks instead of transistors. Each model is a short file under ``model/`` that reads
like its equation and checks its parameters with immediate assertions. Every parameter comes from
a short transistor run of the block at the same corner, made by the bench that uses the model
just before it does, so the model always follows the netlists of that sign-off run.

Models
------

DCC
~~~

``model/dcc.sv`` gives the duty of ``ckp`` at the DAC code as a table lookup,

.. math::

   D = T_{\mathrm{dcc}}[\mathit{code}]

with 64 fractions read from a file. The DCC run measures the duty of the I pair at five
codes (0, 16, 32, 48 and 63), and the table is linear between them. A run at nine codes, every
eighth, put the interpolation error between 16 and 32 at 0.001% of duty at typical. The Q pair is
the same cell behind the same buffers and loads, so it shares the table. In a first run with both
pairs the two tables agreed within 0.001%.

Duty detector
~~~~~~~~~~~~~

``model/duty_detector.sv`` holds the two RC sections as two real poles acting on
u = VDD (2D − 1), the difference of the two filter inputs' means. Between events (a change of
duty or a comparator clock) the state is advanced exactly over the interval h:

.. math::

   a &= x_1 - u, \qquad w = x_2 - u \\
   x_2 &\leftarrow u + w\,e^{-h/\tau_2} + a\,\frac{\tau_1}{\tau_1 - \tau_2}\left(e^{-h/\tau_1} - e^{-h/\tau_2}\right) \\
   x_1 &\leftarrow u + a\,e^{-h/\tau_1}

(with the double-pole limit a (h/τ) e^{−h/τ} when the poles are equal). At a rising edge of
``det_clk`` the comparator compares x₂ plus the ripple, r/2 · cos(2π · 4 GHz · t), against its
offset, +V_os with ``swap`` low and −V_os with ``swap`` high, and its output follows after the
decision time. The model asserts the comparator contract: ``det_clk`` high for at least 1 ns and
``swap`` still while it is high.

Current DACs
~~~~~~~~~~~~

``model/dac.sv`` gives the current of the modulation or the bias DAC as a table,

.. math::

   I = T_{\mathrm{dac}}[\mathit{code}]

with the modulation DAC forced to its full code while ``idle`` is high. The table must rise at
every code. A model made of binary legs was tried first and was dropped. The legs measured up from
code 0 summed to 11.41 mA at code 63 against 11.02 mA measured at typical, because the DAC
compresses at the top. Legs measured down from the loaded code were exact there, but at slow they
made code 32 lighter than code 31.

Output stage and far end
~~~~~~~~~~~~~~~~~~~~~~~~

``model/outstage.sv`` gives the laser junction current (the diode's conduction current, as in the
lane) as a baseline plus the pulse response of every one on the line,

.. math::

   i(t) = i_0 + \sum_k b_k\, p(t - kT)

sampled 50 times a UI, with p taken over 16 UI and i₀ the current with no ones on the line.
The pulse response is that of the whole data path from the retime flops on: the four lane flops
clocked by the quarter-rate phases through the clock path (buffers and both DCCs at their loaded
codes), the main and post 4:1 muxes, and the output stage (tap selects, predrivers, segments with
their post tap, DACs, cascode bias and termination) through the far end, at the codes that the
logic loads. The model refuses to run at any other modulation and bias currents. Those currents
come from the DAC models and must match the currents of the pulse run within 1 µA.

The pulse response and the baseline are fitted to the path's response to ordinary data. The
bench drives 64 PRBS7 bits, after 16 bits of history, through the path and, for each of the 50
phases of the UI, finds by least squares the baseline and the 16 values of p that best explain
the junction current,

.. math::

   i(nT + \phi) \approx i_0(\phi) + \sum_{k=0}^{15} b_{n-k}\, p(kT + \phi)

and i₀ is the mean of the 50 baselines. The 16 PRBS7 bits that follow in the same run check the
result.

Two earlier forms were tried. The first took p from a lone one in zeros and from a lone zero in
ones, through the output stage alone. The stage is not linear, because its rising and falling
edges differ and the laser diode curves, so the two responses differed by up to 0.45 mA at
typical. Worse, after a long run of zeros the low level keeps sinking for tens of UI (from
4.10 mA to 4.03 mA between 8 and 48 UI after the idle release at typical, and from 4.09 mA to
3.93 mA at slow), so the lone one's response carried a drifting baseline. At slow it summed to
1.66 mA against a 2.98 mA step between the settled levels, and the average of the two lone
responses gave a 1.77 mA eye on PRBS7 where the transistors gave 2.17 mA.

The second form fitted p over a whole PRBS7 period as above, but through the output stage alone,
driven by ideal 15 ps data edges. It reproduced that stage well (0.047 mA rms at slow), but the
stage alone has a much wider eye than the lane. At slow the lane's eye was 1.831 mA and 0.712 UI,
and the model's 2.142 mA and 0.908 UI, 17.0% and 27.5% apart. The lane's threshold crossings at
slow spread over 17.9 ps while their mean per slot differs by at most 2.4 ps, so the extra closure
is data-dependent and comes from the flops, muxes and clock path. Fitted through them, the model
comes within 1.6% in height and 1.7% in width of the same lane run (see the results), which is why
the data path is in the pulse run. The run cost about 2 CPU seconds a UI with gear at 1 ps and
costs about 1.2 to 1.3 with the lane's run settings (Lane swaps, Run settings), so it is kept to
140 UI.

Parameters and their runs
-------------------------

Every run is a transient or operating point of the schematic netlists at the corner, with the
sign-off header and netlist (``--corner`` builds its own), one ngspice at a time.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Block run
     - Measurement
   * - DCC table
     - P0 and P180, 50% with 15 ps edges behind 100 Ω, through two ``clkbuf`` into one ``dcc``,
       each output loaded with the serializer clock load; 1.1 ns at each of five codes
     - high time of ``ckp`` from its third rise to its third fall at VDD/2, over 250 ps
   * - τ₁, τ₂
     - ``dutyfilt`` with ``dutycmp`` in precharge as its load, fed from a 4 GHz pair behind
       100 Ω; starts settled at 45/55 (initial condition), steps to 55/45 at 3 ns, runs to 33 ns
     - least-squares fit of the normalised two-pole step response to the filter's difference, with
       the levels either side known from the duty (±0.1 VDD); must fit within 2% rms
   * - settling
     - from τ₁ and τ₂
     - time for the fitted response to stay within 1/32 of the step
   * - ripple
     - the same run, 2 to 3 ns
     - peak to peak of the filter's difference after a line fit is taken off
   * - V_os
     - ``dutycmp`` behind the filter, inputs at VDD/2 ± half the difference, one decision from the
       operating point, ``swap`` low, no mismatch (seed 1)
     - bisection over ±40 mV in 8 steps (0.31 mV, 0.02% of duty)
   * - decision time
     - the same, with 1 mV that turns the held decision over, both directions
     - ``clk`` at VDD/2 to ``out`` at VDD/2, the slower
   * - DAC tables
     - ``outstage`` with both pads held at 1.0 V and every segment on pad A; operating points at
       codes 0, 8, 16, 24, 32, 40, 48, 56, 63 and the loaded code, the other DAC at zero
     - modulation: current from both pads; bias: current from pad B
   * - i₀, p
     - four ``dff`` lane flops fed from 100 Ω sources with 15 ps edges, clocked by the four
       phases through ``clocking`` (buffers and DCCs), both ``mux4``, ``outstage`` and the far end
       at the loaded codes; idle until 2 ns, then 8 zeros and 96 PRBS7 bits (108 UI of data)
     - least-squares fit over the 64 bits that follow the first 16, phase by phase; the last
       16 bits check the superposition

Benches and their runs
----------------------

Three benches use the models. Each makes every run behind its own figures at the corner that it is
given, takes no result from another bench and keeps nothing for a later run. The lane bench
therefore repeats the model bench's block runs and training, and the duty bench makes its own DAC
and pulse runs.

.. list-table::
   :header-rows: 1
   :widths: 16 26 30 28

   * - Bench
     - Command
     - Runs
     - Figures
   * - ``model``
     - ``python3 benches/model.py --corner CORNER``
     - DCC at five codes, filter step, comparator offset and decision time, then the logic trained
       on the models in Icarus
     - ``dcc_span_pct``, ``duty_train_cycles`` (row ``train_cycles``)
   * - ``lane``, ``lane_wire2x``
     - ``python3 benches/model.py --corner CORNER --lane``, with ``--wire-scale 2`` for
       ``lane_wire2x``
     - the model bench's runs and training, then the DAC tables, the pulse run, the model eye over
       the logic's line bits and the whole transistor lane on the same codes and bits
     - the lane's own figures (bit errors, eye, stress, energy), ``eye_height_err_pct`` and
       ``eye_width_err_pct``
   * - ``duty``
     - ``python3 benches/duty.py --corner CORNER``
     - both pairs trained on transistors over 12 mismatch seeds, then the DAC tables, the pulse run
       and the model eye at the seeds' data codes
     - ``residual_worst_pct``, ``seeds``, ``sigma_mv_per_fin``, ``rj_ps_rms`` and
       ``tj_1e12_ui`` (rows ``model_rj`` and ``tj_estimate``)

The ``lane_wire2x`` bench doubles the wire loads of the lane run only. Its block runs keep the
estimated loads, so its codes come from the model of the schematic as estimated.

The block runs are cheap. ``python3 benches/model.py --corner slow`` on commit 50f8988 took
24.9 ngspice CPU seconds (DCC 8.9, filter 7.6, comparator 8.4). The pulse run alone takes 60 to
65 CPU seconds in the duty bench (see the results).

Under ``signoff run`` each command bench is given one core, which signoff passes on in
``OMP_NUM_THREADS``. The duty bench trains that many seeds at a time there, and four elsewhere.

Training and the settling wait
------------------------------

The bench programs the sequencer's settling wait (register 7, word clocks of 1 ns) as the
settling to 1/32 rounded up, and lifts the training time-out to 65,535 word clocks, so that a
slow filter shows as word clocks instead of ending at the limit. The register holds at most 255.
A filter that needs more is programmed at 255 and the bench says so. The logic then runs reset,
the bias ramp, the duty training of both pairs, the tap load and ready around the models
(``pavdrive/logicsim.py``). The model and lane benches print the training's word clocks as
``duty_train_cycles``, and the lane bench also records the line bits that follow ready with PRBS7
on.

The circuit fault ``tests/faults/filter_resistor_tenfold.patch`` enters both first resistors of
the filter as 360 kΩ. At typical the fit then finds poles of 80.5 ns and 6.0 ns and a settling of
285 ns, the wait is programmed at 255 and the training takes 3,133 word clocks, against 589
without the fault (``python3 benches/model.py --corner typical`` on a patched copy). The bench
then runs on to the end and exits normally, so the row fails on its figure.

Eye of the model
----------------

The lane bench and the duty bench run ``model/dac.sv`` and ``model/outstage.sv`` in Icarus over
line bits that the sequencer sent after ready, and measure the junction eye with the lane's own
eye measurement (height in mA, width at the mid-level threshold). The first 16 bits are left out,
because the model starts with zeros in its history.

The lane bench takes the line bits of its logic trained on the models, runs the whole transistor
lane on the same codes and bits, and compares the two eyes over the bits that the lane compared.
The error is 100 × abs(model − lane) / lane for height and width. The duty bench's eye sets the
ISI term of the jitter budget.

Jitter budget
-------------

``pavdrive/budget.py`` divides the UI at a bit error ratio of 1e-12. The deterministic terms add
peak to peak and the random term is 14.07 times its rms. The printed total is an estimate. It is
not a measured error rate, because ngspice's devices are noiseless and the model is
deterministic. The duty bench prints it, because that bench trains the seeds that the duty term
needs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Allocation
     - Figure in the estimate
   * - duty residue, I and Q with their signs
     - 0.04 UI
     - both pairs trained on transistors with mismatch, seeds 1 to 12, the seed with the widest
       spread
   * - junction ISI after de-emphasis
     - 0.12 UI
     - 1 minus the width of the duty bench's model eye
   * - quadrature error after buffers
     - 0.03 UI
     - allocation, not measured
   * - mux and predriver data-dependent jitter
     - 0.04 UI
     - allocation, not measured
   * - supply and crosstalk
     - 0.02 UI
     - allocation, not measured
   * - random, bench clock
     - 0.08 UI
     - 0.3 ps rms assumed, × 14.07 = 0.0675 UI
   * - total
     - 0.33 UI
     -

The ISI term is the closure of the model's eye, whose pulse response includes the muxes and the
predrivers, so the data-dependent jitter of those blocks is counted twice, once measured and once
as its allocation. We keep the allocation whole, so the estimate errs on the high side.

A pair's duty error d moves the rising edge of its second phase by d times the 250 ps period,
while the first phase sets the reference. The four slot edges therefore sit at 0, 0, d_I and d_Q
of the period, and the duty term is their spread, 4 UI × (max(0, d_I, d_Q) − min(0, d_I, d_Q)).
Residues of opposite signs add (0.5% and −0.5% give 0.04 UI), and residues of one sign give the
larger.

The residues are measured, not modelled. The duty bench trains both pairs of each seed with the
sequencer on transistor decisions with mismatch (Duty detector, Two-block bench), and reads each
pair's residual run at the code that the training loaded. A pair's residue is half the
difference of its two phases' duty errors, d = (e_ckp − e_ckn) / 2. That is the error that the
detector nulls, and it equals e_ckp when the phases are complementary, as in the model. Each seed
is one chip, so its d_I and d_Q give one spread, and the estimate takes the seed with the widest
(``budget.worst_duty``).

The ISI term comes from the duty bench's own DAC and pulse runs at that corner. They take the
modulation, bias and post codes that every seed's sequencer loaded, and the bench refuses a run in
which the seeds loaded different ones. Both DCC codes are set to 32 there. The pulse run is driven
by 50/50 bench clocks, which the DCC passes within 0.1% at code 32, and the seeds' duty errors
already enter the estimate through their residues. The eye is taken over the 400 line bits that
seed 1's sequencer sent after ready, less the first 16.

No lane row takes the estimate, so the lane bench prints none.

Results
-------

All figures are from the schematic netlists (``make cells``) and the model.

Block runs and training
~~~~~~~~~~~~~~~~~~~~~~~

The model bench printed these with ``python3 benches/model.py --corner CORNER`` on commit 4f49854.
On commit 50f8988 the same command at slow repeats the slow column to the printed digit and prints
``dcc_span_pct = 10.969``. The loaded codes and the residue are those of the logic trained on the
models, which have no mismatch, so both pairs share one residue.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - DCC duty at codes 0 / 32 / 63, %
     - 39.146 / 49.907 / 60.330
     - 38.642 / 49.977 / 60.946
     - 38.757 / 49.919 / 60.731
   * - filter poles τ₁ / τ₂, ns
     - 10.603 / 4.505
     - 14.032 / 5.929
     - 7.760 / 3.206
   * - fit misfit, % of the step (rms)
     - 0.50
     - 0.38
     - 0.63
   * - settling to 1/32 from the poles, ns
     - 42.59
     - 56.31
     - 31.02
   * - differential ripple, mV peak to peak
     - 0.062
     - 0.036
     - 0.120
   * - comparator offset (no mismatch), mV
     - −0.156
     - −0.156
     - +0.156
   * - decision time at 1 mV, ns
     - 0.113
     - 0.157
     - 0.085
   * - settling wait, word clocks
     - 43
     - 57
     - 32
   * - loaded codes dcci / dccq / mod / bias / tap
     - 32 / 32 / 63 / 0 / 3
     - 32 / 32 / 63 / 0 / 3
     - 32 / 32 / 63 / 0 / 3
   * - duty residue on the model, I and Q, %
     - −0.093
     - −0.023
     - −0.081
   * - ``duty_train_cycles``, word clocks
     - 589
     - 757
     - 457

Data path and model eye
~~~~~~~~~~~~~~~~~~~~~~~

On commit 4f49854 the model bench also made the DAC and pulse runs and the model eye over its
logic's line bits (381 at typical, 380 at slow and 382 at fast, after the first 16), and printed
the figures below from the same runs as the table above. Those runs now belong to the lane and
duty benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - modulation at code 63, mA
     - 11.021
     - 10.986
     - 11.456
   * - pulse fit / check, mA rms
     - 0.044 / 0.098
     - 0.089 / 0.136
     - 0.043 / 0.095
   * - model eye, mA / UI
     - 2.211 / 0.884
     - 1.860 / 0.700
     - 2.338 / 0.944
   * - ngspice CPU seconds of the whole bench
     - 412
     - 409
     - 364

The pulse run took about four fifths of that CPU time, which was taken with five to eight other
simulations on the machine.

The tap selects have since gained an inverter on each input, which keeps the output stage's load
on main equal to that on post (see the output stage document). In the clean-clone sign-off run of
commit fbf361e the model bench gave model eyes of 2.315 / 0.924, 2.170 / 0.872 and
2.374 / 0.952 mA / UI at typical, slow and fast. The duty bench's present eyes are in the jitter
estimate below.

Model against the lane
~~~~~~~~~~~~~~~~~~~~~~

The whole transistor lane ran at typical and slow on the same codes and on the logic's line bits
(``python3 benches/model.py --corner CORNER --lane``, schematic, 300 bits asked for). Those two
lane runs were made on earlier revisions of the bench. The lane does not depend on the model, so
the model eye of commit 4f49854 was taken afterwards over the same line bits with the bench's own
function and compared with the lane figures that those runs printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - lane bits compared / errors
     - 318 / 0
     - 317 / 0
   * - lane eye, mA / UI
     - 2.205 / 0.864
     - 1.831 / 0.712
   * - model eye over the lane's bits, mA / UI
     - 2.211 / 0.884
     - 1.860 / 0.700
   * - eye height error, %
     - 0.26
     - 1.57
   * - eye width error, %
     - 2.31
     - 1.69

The earlier models printed, in those same runs, 2.876% and 8.796% at typical (lone-bit pulse of
the output stage alone) and 16.967% and 27.528% at slow (pulse fitted over PRBS7 through the
output stage alone). No lane ran at fast.

Jitter estimate
~~~~~~~~~~~~~~~

The duty bench printed these with ``python3 benches/duty.py --corner CORNER`` on commit 50f8988
(12 seeds, two at a time, with other simulations on the machine). At typical every figure but the
CPU times is that of the first run of the bench with the estimate, on commit cfd1c95 (Duty
detector, Jitter estimate). Every seed loaded modulation 63, bias 0 and post 3 at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - seed with the widest slot-edge spread
     - 8
     - 1
     - 5
   * - its residues d_I / d_Q, %
     - −0.142 / −0.258
     - +0.163 / −0.240
     - −0.267 / +0.055
   * - duty term, UI
     - 0.0103
     - 0.0161
     - 0.0129
   * - model eye, mA / UI (bits)
     - 2.2997 / 0.9320 (381)
     - 2.1435 / 0.8800 (380)
     - 2.3508 / 0.9600 (382)
   * - ISI term, UI
     - 0.0680
     - 0.1200
     - 0.0400
   * - ``tj_1e12_ui`` (estimate)
     - 0.2359
     - 0.2937
     - 0.2104
   * - ngspice CPU seconds, seeds / DAC run / pulse run
     - 205 / 8 / 65
     - 194 / 9 / 59
     - 200 / 10 / 65

The estimate meets the 0.35 UI stretch figure at every corner. At slow the ISI term takes exactly
its 0.12 UI allocation. At typical the worst seed's residues have one sign, so the larger one sets
the spread.

Until commit cfd1c95 the model bench made the estimate itself, training the same 12 seeds but
reading each residual from the duty run at the loaded code. On commit 482e176 it gave 0.2359,
0.2937 and 0.2064 UI, with the same worst seeds and residues within 0.001%. The difference at
fast is in the ISI term, 0.004 UI smaller in that run.
