Duty detector
=============

Each quarter-rate pair (I is P0/P180, Q is P90/P270) leaves its DCC on two complementary phases.
The duty detector turns the pair's duty error into a differential voltage and makes a one-bit
decision on it for the sequencer. It is two leaf cells: ``dutyfilt`` averages each phase with two
RC sections, and ``dutycmp`` compares the two averages on a clock edge, with a ``swap`` input that
exchanges its inputs so that the sequencer can cancel the comparator's offset. The detector is
not yet placed in the lane.

A phase with duty *D* averages to *D* VDD, so the filter outputs differ by (2 *D* - 1) VDD. That
is 14 mV per 1% of duty at 0.7 V (13.3 mV at the slow corner's 0.665 V), and the DCC's LSB of
about 0.25% is 3.5 mV at the comparator.

Filter
------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``ckp``, ``ckn``
     - in
     - DCC outputs of one pair
   * - ``avgp``, ``avgn``
     - out
     - averages, to ``dutycmp`` ``inp`` and ``inn``
   * - ``vss``
     - supply
     - capacitor return

Each phase goes through R1 = 36 kΩ into C1 = 200 fF, then R2 = 480 kΩ into C2 = 10 fF. The
comparator adds about 5 fF to C2 (its 4 fF gate capacitors and wiring), so both sections are close
to 7.2 ns at typical. Above a few hundred megahertz the pair of sections attenuates as
1/(ω² τ1 τ2), about 3 × 10⁴ at 4 GHz, which leaves roughly 27 µV of ripple from the 0.89 V
peak-to-peak fundamental of a 0.7 V clock. A single section would need τ ≥ 64 ns for 1 mV and
would break the training budget.

We keep R2 at 13 times R1 so that the second section barely loads the first (R1 C2 is 7% of τ).
The response is then close to two equal real poles, whose step settles to 1/32 in about 5.3 τ.
This is also why the time constants cannot grow much: ripple at fast and settling at slow pull in
opposite directions, and 7.2 ns leaves margin on both.

The capacitors set the area, so C1 carries the first pole with a large resistor and C2 is kept
small. We did not go below 10 fF for C2 because it must dominate the comparator's input and absorb
its clock kickback (kT/C on 15 fF is 0.5 mV rms on each output, 0.04% of duty).

The DCC outputs also drive the muxes and the retimer, so the filter must not slow them. R1 itself
is the series resistor: the DCC sees the resistor's end (0.15 fF of wiring) and at most 13 µA, not
C1. A buffer in front would have been worse, because its own rise and fall mismatch would be
trained away on the buffer's output instead of on the clock that the muxes use. With the detector
attached, a DCC at code 32 at slow has 0.35 ps slower rises (12.98 ps against 12.63 ps), 0.26 ps
slower falls and a duty 0.014% lower, from ``benches/blocks/duty_dcc_load.sp`` (schematic,
run as ``ngspice -b benches/blocks/duty_dcc_load.sp`` from a run folder holding
``build/kit/spiceinit`` as ``.spiceinit``).

The two outputs ripple in opposite phase, so their difference swings twice as far (0.102 mV peak
to peak at fast). The comparator samples that difference at one phase of the clock, and its error
there is at most half the difference's swing, which is the single output's peak-to-peak figure in
the results.

The filter carries no DC current once settled, so resistor or capacitor mismatch changes only its
dynamics, not its output.

Comparator
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``inp``, ``inn``
     - in
     - from ``avgp`` and ``avgn``
   * - ``swap``
     - in
     - high exchanges the inputs (``det_swap``)
   * - ``clk``
     - in
     - rising edge decides, low precharges (``det_clk``)
   * - ``out``
     - out
     - high when V(inp) - V(inn) is above the offset, held until the next rising edge
   * - ``vdd``, ``vss``
     - supply
     -

The core is a StrongARM latch. Its input pair is 12-fin ``nmos_slvt``, because the inputs sit at
VDD/2 (0.33 V at slow) and a pair of either type gets only about that much gate drive. At slow
and 0.33 V the slvt device carries 8.3 µA a fin against 4.2 µA for lvt (pmos: 6.9 and 3.8 µA),
so the pair stays in moderate inversion. Twelve fins give 2.9 mV of threshold sigma a device and
4.1 mV for the pair. The rest of the latch adds about 3 mV rms after the pair's gain (5.2 mV rms
over 12 seeds at slow), and the worst seed stays below 12 mV, inside the ±20 mV that the two
searches cancel.

A clock buffer of two small inverters drives the tail and the precharge devices, so the logic sees
two fins of load. All four internal nodes of the latch (both outputs and both middle nodes) are
precharged to VDD by their own pmos, so no node of the stack floats in precharge. A 1-fin pmos
also ties the two latch outputs together in precharge, and each output has 1 fF. Without them the
high output was kicked 41 mV above VDD at fast when the other output was precharged, and the
decision inverter behind it saw 0.776 V.

The swap works at both ends. Four 2+2-fin transmission gates in front of the pair exchange the
inputs, and four 1+1-fin gates behind the decision inverters exchange the set and reset lines
of the keeper, so ``out`` keeps its meaning in both settings and only the offset changes sign. The
gate lines are ``swapb`` from an inverter and ``swapt`` through an always-on transmission gate
with about the inverter's delay. With ``swap`` driving the gates directly, its edge arrived about
9 ps before ``swapb`` and kicked the keeper's set and reset lines 30 mV below ground.

The pair's gates each carry 4 fF. The clock edge kicks charge from the pair's drains onto its
gates, and without a local capacitor each gate recovers through its own transmission gate. In the
first cut (1+1-fin gates, no capacitor) the mismatch of those gates gave seed 1 at typical
offsets of +0.35 mV straight and +5.35 mV swapped. That error belongs to the input path, so the
swap did not remove it. With the capacitors and 2+2-fin gates the two offsets of each seed add to
at most 0.4 mV.

The decision sets a keeper of two 1+1-fin inverters through a single 2-fin nmos on either side.
Apart from the latch, whose middle nodes are precharged, no devices are stacked, so the keeper has
no middle node to float. ``out`` is a 2+2-fin inverter from the keeper.

Use in the sequencer
--------------------

``det_clk`` rises once for each decision, after the settling wait, and stays high for at least
1 ns (the benches use 1 ns high and 1 ns low). It is low between decisions, so the latch stays in precharge and its gates load the filter
statically. A decision kicks the filter outputs by about 13 mV in common mode and 0.5 mV
differentially, and the filter is back to within 0.1 µV of its level before the next clock edge
(``delay_rising`` run at typical). ``det_swap`` must change only while ``det_clk`` is low, because
with a decision on the lines a change of ``swap`` would turn the keeper over. ``out`` holds its
value through precharge and through a change of ``swap`` in precharge.

``out`` has no defined value until the first rising edge of ``det_clk`` after power-up, so the
sequencer must not read it before its first decision. A comparator that never decides (no clock,
or an output stuck at either level) drives both searches to the same rail and is caught by the
sequencer's rail and spread checks.

Each straight decision reads V(inp) - V(inn) against +Vos and each swapped decision against -Vos.
The two searches therefore end 2 Vos apart (about 2 Vos / 3.5 mV codes), and their rounded mean
is within one LSB of zero duty error (half an LSB when the two results are an odd number of codes
apart, as the Logic document explains). Because ``avgp`` rises with the duty of ``ckp``, ``out`` is
high when ``ckp`` is high for more than half the period, beyond the offset.

Results
-------

All figures are from the schematic (``make cells`` netlists with wire loads), run by
``python3 benches/blocks/duty_detector.py --corner CORNER``. The filter bench drives a 4 GHz pair
with 15 ps edges through 100 Ω at 45/55, steps it to 55/45 at 90 ns, and loads the filter with
the comparator in precharge. Ripple is the peak-to-peak of one output over 10 ns after a line fit
is taken off (both outputs, both duties, the worst one), and settling is from the step until the
difference stays within 1/32 of the step. The comparator benches feed the inputs through the
filter from VDD/2 ± half the difference behind 100 Ω. Offsets are found by bisection (10 steps
over ±40 mV, each step one decision from the operating point) for seeds 1 to 12, with
``delvtrand`` on all 48 FinFETs at 10 mV per fin scaled by 1/sqrt(fins). Decision time is from
``clk`` at VDD/2 to ``out`` at VDD/2 with a 1 mV input that turns the held decision over, the worse
of both directions, without mismatch. Stress is the largest Vds, Vgs or Vgd of any FinFET of the
comparator in the two decision runs and in six decisions with ``swap`` turning between them.
The comparator runs use Gear integration, because the trapezoidal rule stalls at the swap edge
at FF, 85 C and 0.665 V. Against the first trapezoidal runs only seed 5 at slow moved, by 0.08 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Requirement
   * - filter ripple, mV peak to peak
     - 0.0268
     - 0.0160
     - 0.0508
     - ≤ 0.1
   * - filter settling to 1/32, ns
     - 41.8
     - 54.8
     - 30.6
     - ≤ 60 at slow
   * - filter gain, mV per 1% of duty
     - 14.00
     - 13.30
     - 14.70
     - about 14
   * - offset magnitude, worst of 12 seeds, swap low, mV
     - 11.4
     - 11.6
     - 11.4
     - within ±20
   * - offset magnitude, worst of 12 seeds, swap high, mV
     - 11.5
     - 11.7
     - 11.5
     - within ±20
   * - offset rms over 12 seeds, mV
     - 5.1
     - 5.2
     - 5.1
     -
   * - straight plus swapped offset, worst seed, mV
     - 0.39
     - 0.23
     - 0.39
     - small against 3.5 mV
   * - decision time at 1 mV, ns
     - 0.113
     - 0.157
     - 0.085
     - ≤ 1 at slow
   * - comparator stress, V
     - 0.7172
     - 0.6811
     - 0.7545
     - ≤ 0.77

Each seed's offsets, in mV (swap low, then swap high), as the bench prints them:

.. list-table::
   :header-rows: 1

   * - Seed
     - Typical
     - Slow
     - Fast
   * - 1
     - -2.305 / +1.914
     - -2.461 / +2.227
     - -2.227 / +1.836
   * - 2
     - +0.430 / -0.430
     - +0.039 / -0.039
     - +0.586 / -0.508
   * - 3
     - +1.445 / -1.602
     - +1.680 / -1.758
     - +1.367 / -1.523
   * - 4
     - -3.086 / +3.477
     - -3.086 / +3.320
     - -3.086 / +3.477
   * - 5
     - +8.633 / -8.789
     - +9.102 / -9.180
     - +8.555 / -8.711
   * - 6
     - -0.039 / -0.273
     - -0.039 / -0.195
     - -0.117 / -0.273
   * - 7
     - +8.086 / -8.398
     - +8.086 / -8.320
     - +8.008 / -8.398
   * - 8
     - -0.430 / +0.430
     - -0.508 / +0.586
     - -0.430 / +0.430
   * - 9
     - +3.555 / -3.164
     - +3.398 / -3.164
     - +3.555 / -3.164
   * - 10
     - +11.445 / -11.523
     - +11.602 / -11.680
     - +11.367 / -11.523
   * - 11
     - +2.539 / -2.852
     - +2.617 / -2.852
     - +2.461 / -2.852
   * - 12
     - +2.852 / -2.773
     - +3.086 / -3.008
     - +2.773 / -2.695

The search resolves 0.08 mV, so a sum of zero means within one step.

Two-block bench
---------------

The ``duty`` bench (``benches/duty.py``) checks the specification's duty rows on transistors: a
pair's DCC and its detector, trained by the real sequencer, with mismatch. It then makes the jitter
estimate from the trained seeds (see below). Each pair is built as in the lane. A bench clock
behind 100 Ω with 15 ps edges drives two ``clkbuf``, the ``dcc`` outputs carry the serializer's
clock load (``benches/blocks/clk_load.sp``) and ``dutyfilt``, and ``dutycmp`` drives a 1+1-fin
inverter that stands for the logic's synchroniser. The swap and comparator clock come through 100 Ω
with 15 ps edges. Both pairs are trained, I from a 45/55 clock and Q from a 55/45 clock, as the
sequencer trains them together.

Every FinFET carries ``delvtrand`` at 10 mV per fin scaled by 1/sqrt(fins). Seeds 1 to 12 are
used, and the Q pair draws from the seed plus 100, because it is another instance on the chip. The
bench refuses a run in which every seed gives a pair the same duty at code 32.

A whole search on transistors would take 10 to 25 minutes a seed, so the bench measures only what
the search asks for. ``logicsim.train_on_table`` runs ``pavdrive_logic`` in Icarus and asks for
each decision as it reaches it (pair, code and swap). For a new code the bench first makes a duty
run: the DCC at that code for 0.52 ns, with the duty and the phase means read over the whole period
that begins at the first edge after 0.15 ns, which is ``ckp``'s first fall. The period that begins
at the first rise after the operating point can be 0.3% off (seed 4, Q pair, code 20 at typical
read 50.90% there and 50.65% from the next period on). The period from the first fall reads within
0.001% and 3 µV of the one after it. We read both from the raw files of the 0.63 ns duty runs
of commit 0f7a438, all 188 at typical and 108 at slow.

A decision is then made by the pair's own comparator and synchroniser in a small deck. Their
offsets are the ones that the seed drew for them in the whole deck, read from that deck's expanded
listing (``listing e``), because ngspice draws the mismatch by instance order and a deck of its
own would draw others. The filter is fed the two phase means of the duty run behind 100 Ω and
preset at them, and the comparator is clocked once at 50 ps and read 0.25 ns later, when its
output must be at a logic level. A decision costs about 0.3 CPU s this way, against 1.5 to 2.4 s
for a run of the whole deck, which keeps the DCC running into the preset filter.

The whole deck still checks every seed. Both decisions at each pair's loaded code, straight and
swapped, are run again on it. If either differs from the small deck's, the seed is trained again
with every decision on the whole deck, and its line says so. After the search the loaded code
gets one more 0.52 ns run of the whole deck, which gives the residual. At a code that the search
visited, that run must repeat the duty run's figure within 0.01%, which checks that the draws stay
the same from run to run.

Each seed and pair keeps three ngspice processes open in pipe mode (``pavdrive/spice_session.py``).
One holds the deck without the comparator and the synchroniser, which saves a third of a duty run's
time, one the small comparator deck, and one the whole deck for the check and the residual. The
code bits, the swap, the comparator clock and the filter presets are parameters of the deck. A run
sets them with ``alterparam``, parses the deck again with ``reset``, runs its transient and writes
its raw file. ngspice draws the mismatch by instance order from the deck's seed, and it draws it
again the same way at each new parse. The comparator and the synchroniser come last in the deck, so
the two processes see the same chip. Four seeds are trained at once, each with its own processes
and folders, and the bench prints their lines in seed order. Under ``signoff run`` it trains as
many seeds at a time as the cores that signoff gives it in ``OMP_NUM_THREADS``, which is one. At
slow (``python3 benches/duty.py --corner slow`` on commit 195accf, other runs sharing the machine)
four at a time took 338 s of wall time for 1,245 CPU seconds, with the same codes and residuals,
seed by seed, as one seed at a time.

Both decks use KLU. The operating point still takes about 350 Newton iterations in the whole deck
and 250 in the deck without the comparator, because the direct attempt meets a singular matrix at
the FinFETs' internal nodes and ngspice falls back to gmin stepping. The deck without the
comparator therefore skips gmin stepping (``gminsteps=-1``), and source stepping finds the same
operating point, within nanovolts, in about 70 iterations. The whole deck keeps gmin stepping,
which leaves the comparator's keeper at a middle level (``out`` at 0.09 V for seed 1, I, code 32
at slow), and the decision overwrites it well before the read. Source stepping would start the
keeper at a rail instead, and a decision near the threshold then has to flip it. At slow that made
one decision (seed 8, Q, code 17) still be on its way down at the read, at 0.23 V.

The runs take fixed trapezoidal steps, 1.5 ps in the duty and residual runs and 2 ps in the
decision runs, which only need a logic level. The phases are read through a cubic spline through
the samples (``duty.smooth_period``), which places the edges and takes the mean over exactly one
period. Straight lines between the samples read a duty up to about 0.01% off at a
2 ps step, and the mean over the samples inside the period leaves out up to a step at each end,
which moved a phase mean by 0.1 to 0.2 mV at the 1 ps step. The trapezoidal rule itself reads the
duty low at coarser steps. Over the 24 residual runs of the typical run, a 2 ps run reads 0.006%
low on average and up to 0.013% off the spline read of the 1 ps run, so the duty runs take 1.5 ps.
Clock sources keep their PULSE breakpoints. A B source of the same waveform sets none and saves
about 11% of the time points, but at 2 ps it moved the difference of the phase means by 0.07 mV
(seed 1, Q, code 18 at slow), where the PULSE source moved it by 0.03 mV and by 0.014 mV at 1.5 ps.

The preset matters more than one might think. The filter's first resistor takes about 10 µA from
the DCC output, so a filter preset 30 mV off moves the measured duty by about 0.02%. The duty run
therefore presets the filter at an estimate from the codes measured so far.

The bench prints ``residual_worst_pct``, the largest duty error of either phase of either pair
over the seeds (a magnitude), ``seeds`` and ``sigma_mv_per_fin``, one line a seed with both
searches' results, the loaded codes and the residuals, and the CPU time of each kind of run.

Jitter estimate
~~~~~~~~~~~~~~~

After the seeds the bench prints the lane's jitter estimate at 1e-12 as ``rj_ps_rms`` and
``tj_1e12_ui`` (rows ``model_rj`` and ``tj_estimate``, the latter a stretch row at 0.35 UI). The
budget and its terms are described in the Real-number model document (Jitter budget). The duty term
takes both pairs' residues, with their signs, from the seed whose residues spread the slot edges
most. The ISI term is the closure of a model eye that the bench builds from its own DAC and pulse
runs at the same corner, at the modulation, bias and post codes that every seed's sequencer
loaded. A run whose seeds loaded different data codes is refused.

The first run with the estimate (``python3 benches/duty.py --corner typical`` on commit cfd1c95,
schematic and model, 12 seeds) gave these figures:

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Value
   * - model eye at mod 63, bias 0, post 3 and both DCC codes 32
     - 2.2997 mA, 0.9320 UI over 381 bits
   * - duty term
     - 0.0103 UI, from seed 8 (I −0.142%, Q −0.258%)
   * - ISI term
     - 0.0680 UI
   * - ``tj_1e12_ui``
     - 0.2359 UI
   * - ``residual_worst_pct``
     - 0.3082 (seed 9, I, ``ckp``)
   * - ngspice CPU seconds, seeds / DAC run / pulse run
     - 210 / 8 / 64

The estimate adds about a third to the bench's CPU time, nearly all of it in the pulse run. The
same command on commit 50f8988 repeats every figure but the CPU times. The slow and fast figures
are in the Real-number model document (Results, Jitter estimate).

Results
~~~~~~~

The figures are from the schematic (``make cells`` netlists with wire loads). The typical run
was made at commit 9f6a385 with the comparator clocked at 0.2 ns and read at 0.45 ns. The
decision run was then shortened (clock at 50 ps, read at 0.3 ns) to save CPU time, and the slow
run, the fast run and a second typical run were made with that version (commit 9ee2743).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, commit 9f6a385
     - Slow
     - Fast
     - Typical, commit 9ee2743
   * - ``residual_worst_pct``, worst phase of either pair over 12 seeds
     - 0.305 (seed 9, I, ``ckp``)
     - 0.474 (seed 1, Q, ``ckn``)
     - 0.338 (seed 12, Q, ``ckp``)
     - 0.305 (seed 9, I, ``ckp``)
   * - ngspice CPU time, minutes
     - 37.2
     - 29.4
     - 25.6
     - 23.6
   * - decision runs (count, CPU seconds a run)
     - 288, 4.72
     - 288, 3.38
     - 288, 3.10
     - 288, 2.71
   * - duty runs
     - 188, 3.85
     - 182, 3.68
     - 175, 3.08
     - 188, 2.82
   * - residual runs
     - 24, 6.25
     - 24, 4.94
     - 24, 4.22
     - 24, 4.27

CPU times were taken with five to eight other ngspice runs sharing the eight cores, which
inflates them. The final typical run gives every seed the same codes and residuals as the first,
except seed 2 (see the closed loop below).

Those runs started one ngspice process a run. The present bench keeps two processes a seed and
pair and solves with KLU. Both versions were run at slow side by side, with about ten other
simulations on the eight cores (``python3 benches/duty.py --corner slow``, schematic, commit
647fc4d before and commit 1ee73b3 after). Every seed and pair gives the same codes and the same
duty at code 32 as before, and residuals within 0.0001%.

.. list-table::
   :header-rows: 1

   * - Figure at slow
     - One process a run (647fc4d)
     - Two processes a seed and pair (1ee73b3)
   * - ``residual_worst_pct``
     - 0.4745 (seed 1, Q, ``ckn``)
     - 0.4745 (seed 1, Q, ``ckn``)
   * - decision runs (count, CPU seconds a run)
     - 288, 3.27
     - 288, 2.42
   * - duty runs
     - 182, 3.53
     - 182, 2.99
   * - residual runs
     - 24, 4.69
     - 24, 4.41
   * - ngspice CPU time, minutes
     - 28.3
     - 22.5

The saving is small because nearly all of the time is in the transients themselves. Starting
ngspice with the kit's models costs about 0.04 s. A duty run had 668 time points at the 1 ps step
and a decision run 328, with about three Newton iterations a point, and evaluating the FinFET
models takes about 90% of each. The steps, run lengths and operating points above were later cut
(see the results below). Time steps left to the trapezoidal rule's own error control do not help:
with 4 or 5 ps as the largest step the duty moved by 0.02 to 0.12%.

The runs were then made cheaper without changing the method: fixed steps of 1.5 ps in the duty
and residual runs and 2 ps in the decision runs, the phases read through a spline, duty and
residual runs of 0.52 ns, and source stepping in the deck without the comparator (see above).
Both versions were run at every corner with ``python3 benches/duty.py --corner CORNER``, three
seeds at a time, the earlier one on commit 0f7a438 and the present one on commit 482e176. The
figures are from the schematic, and the CPU times were taken with five to eight other simulations
on the eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, 0f7a438
     - Typical, 482e176
     - Slow, 0f7a438
     - Slow, 482e176
     - Fast, 0f7a438
     - Fast, 482e176
   * - ``residual_worst_pct``
     - 0.3052
     - 0.3082
     - 0.4745
     - 0.4749
     - 0.3377
     - 0.2973
   * - decision runs (count, CPU seconds a run)
     - 288, 2.41
     - 288, 1.71
     - 288, 2.24
     - 288, 1.44
     - 288, 2.42
     - 288, 1.67
   * - duty runs
     - 188, 2.80
     - 188, 1.62
     - 182, 2.82
     - 182, 1.55
     - 175, 2.82
     - 175, 1.56
   * - residual runs
     - 24, 3.71
     - 24, 2.79
     - 24, 4.09
     - 24, 2.51
     - 24, 4.29
     - 24, 2.64
   * - ngspice CPU seconds
     - 1,311
     - 866
     - 1,261
     - 760
     - 1,296
     - 821

At typical and slow every seed and pair gives the same loaded code and the same straight and
swapped search results as before, and residuals within 0.006% (typical) and 0.004% (slow). At fast
22 of the 24 pairs do the same, with residuals within 0.006%, and two searches of the Q pair end
elsewhere:

* Seed 1, swapped search: 18 instead of 19, with the loaded code still 18 and its residuals
  within 0.003%. The swapped decision at code 19 had the filters preset 4.3126 mV apart, where the
  earlier bench had 4.2648 mV. A spline read of the earlier bench's own 1 ps duty run gives
  4.2954 mV, and the decision run turns between 4.2954 and 4.3126 mV. The decision lay within
  0.02 mV of the threshold, and the 1.5 ps step moved it over.
* Seed 12, straight search: 18 instead of 19, so the loaded code is 18 instead of 17, with
  residuals of +0.023% / −0.047% instead of −0.338% / +0.310%. The straight decision at code 19
  had the filters preset 5.5188 mV apart, where the earlier bench had 5.6469 mV. A spline read of
  the earlier bench's own 1 ps duty run gives 5.5119 mV, and at that preset the decision run
  decides as the present bench does. Here the earlier bench's mean over the samples inside the
  period was 0.135 mV off, and that decision was the one that changed. The fast figure therefore
  drops from 0.338% to 0.297% (seed 5, I, ``ckp``).

The decision runs then cost more than half of the bench, and about 40% of each was its operating
point, which keeps gmin stepping for the comparator's sake. The decisions were therefore moved to
the small comparator deck, with the whole deck's check at the loaded codes (commit 26ae1c3). At
slow and fast (``python3 benches/duty.py --corner CORNER``, schematic) every seed and pair gives
the same straight and swapped search results, loaded codes and residuals, to the printed digit, as
commit 482e176, and no seed was trained again. The bench took 528 and 554 ngspice CPU seconds
(546 and 572 s of user time), with 297 to 298 comparator-deck decisions at 0.30 to 0.35 s and 48
whole-deck checks at 1.5 to 1.7 s.

Each seed in the first typical run, as the bench prints it: the loaded code with the straight and swapped
search results, the ``ckp`` duty at code 32, and the residual duty error of ``ckp`` and ``ckn``
in percent.

.. list-table::
   :header-rows: 1

   * - Seed
     - I code
     - I duty at 32, %
     - I residual, %
     - Q code
     - Q duty at 32, %
     - Q residual, %
   * - 1
     - 47 (47 / 46)
     - 44.975
     - +0.023 / +0.130
     - 18 (17 / 18)
     - 54.871
     - +0.174 / +0.033
   * - 2
     - 47 (47 / 46)
     - 45.007
     - +0.064 / -0.089
     - 18 (17 / 19)
     - 54.547
     - -0.163 / +0.100
   * - 3
     - 48 (48 / 47)
     - 44.601
     - -0.006 / +0.055
     - 17 (15 / 19)
     - 54.907
     - -0.167 / +0.231
   * - 4
     - 47 (47 / 46)
     - 44.875
     - -0.049 / +0.084
     - 18 (18 / 18)
     - 54.664
     - -0.026 / +0.090
   * - 5
     - 44 (44 / 44)
     - 45.668
     - -0.251 / +0.188
     - 17 (16 / 18)
     - 55.133
     - +0.060 / +0.272
   * - 6
     - 46 (46 / 45)
     - 45.179
     - -0.112 / +0.113
     - 16 (15 / 17)
     - 55.254
     - -0.145 / +0.248
   * - 7
     - 48 (49 / 46)
     - 44.724
     - +0.101 / -0.106
     - 18 (18 / 17)
     - 54.729
     - -0.006 / -0.173
   * - 8
     - 48 (47 / 49)
     - 44.446
     - -0.137 / +0.144
     - 15 (16 / 14)
     - 55.508
     - -0.255 / +0.261
   * - 9
     - 46 (46 / 46)
     - 45.004
     - -0.305 / +0.184
     - 17 (17 / 16)
     - 55.082
     - +0.031 / +0.051
   * - 10
     - 47 (47 / 46)
     - 44.986
     - +0.058 / -0.105
     - 16 (15 / 17)
     - 55.236
     - -0.160 / +0.140
   * - 11
     - 48 (49 / 46)
     - 44.621
     - +0.035 / -0.134
     - 19 (18 / 20)
     - 54.398
     - +0.011 / +0.053
   * - 12
     - 47 (45 / 48)
     - 44.954
     - +0.061 / +0.224
     - 17 (18 / 16)
     - 54.879
     - -0.171 / +0.156

The same figures at slow:

.. list-table::
   :header-rows: 1

   * - Seed
     - I code
     - I duty at 32, %
     - I residual, %
     - Q code
     - Q duty at 32, %
     - Q residual, %
   * - 1
     - 47 (47 / 46)
     - 45.039
     - +0.354 / +0.025
     - 18 (17 / 19)
     - 54.935
     - -0.009 / +0.474
   * - 2
     - 46 (46 / 45)
     - 45.076
     - +0.066 / +0.071
     - 19 (18 / 20)
     - 54.482
     - -0.133 / +0.221
   * - 3
     - 48 (48 / 47)
     - 44.501
     - +0.175 / +0.056
     - 18 (16 / 20)
     - 55.002
     - +0.008 / +0.254
   * - 4
     - 46 (46 / 46)
     - 44.942
     - -0.039 / +0.263
     - 19 (19 / 19)
     - 54.649
     - +0.053 / +0.202
   * - 5
     - 43 (43 / 43)
     - 46.064
     - +0.022 / +0.054
     - 18 (17 / 18)
     - 55.317
     - +0.300 / +0.330
   * - 6
     - 45 (46 / 44)
     - 45.308
     - -0.071 / +0.250
     - 17 (16 / 17)
     - 55.456
     - +0.116 / +0.211
   * - 7
     - 47 (48 / 45)
     - 44.684
     - -0.008 / +0.161
     - 18 (18 / 18)
     - 54.790
     - -0.206 / +0.135
   * - 8
     - 48 (47 / 48)
     - 44.366
     - +0.086 / +0.094
     - 15 (16 / 14)
     - 55.838
     - -0.250 / +0.425
   * - 9
     - 46 (45 / 46)
     - 45.115
     - +0.051 / -0.057
     - 18 (18 / 17)
     - 55.239
     - +0.263 / +0.006
   * - 10
     - 46 (46 / 45)
     - 45.081
     - +0.078 / +0.028
     - 17 (16 / 17)
     - 55.418
     - +0.089 / +0.056
   * - 11
     - 47 (48 / 45)
     - 44.554
     - -0.064 / +0.097
     - 20 (19 / 21)
     - 54.336
     - +0.055 / +0.209
   * - 12
     - 47 (45 / 48)
     - 44.974
     - +0.380 / +0.187
     - 18 (19 / 17)
     - 54.933
     - -0.042 / +0.194

The two searches end at most 4 codes apart (seed 3, Q), an offset of about 2 codes or 7 mV, inside
the spread that the comparator bench found (worst 11.5 mV over its 12 seeds). The same seed number
draws a different chip here, because the decks differ. The residual of a phase is not simply half
an LSB. The detector nulls the difference between the two phase means, so when the DCC's two
outputs do not add to exactly 100% the trained point lies between them (seed 9, I: ``ckp`` at
-0.305% and ``ckn`` at +0.184%).

Closed loop in one transient
----------------------------

``make duty-loop CORNER=typical SEEDS="1 2"`` (``benches/duty_loop.py``) runs the whole training
as one ngspice transient. The I pair's chain is the same as in the two-block bench, in the same
instance order, so a seed draws the same chip as the bench's I pair of that seed. The logic is
``pavdrive_logic`` in Icarus through ``d_cosim`` (``simulation="ivlng"``), wrapped by
``benches/duty_loop/duty_loop.sv``, which makes ``clk_ser``, the reset and the register writes
itself. An ``adc_bridge`` at VDD/2 takes the comparator's output to ``det_i``. ``det_clk``,
``det_swap`` and the six code bits leave through ``dac_bridge`` outputs with 15 ps edges and
100 Ω. The filters start at the phase means of code 32, where they settle during reset and the
bias ramp, and ngspice stops 2 ns after the sequencer's result.

The settling wait is 44 word clocks at typical and fast and 56 at slow, which covers the filter's
settling to 1/32 (41.8, 30.6 and 54.8 ns). The Q pair is left out to halve the CPU time. Its
decision input is held low, so the Q search runs to code 63 and sets its time-out and
``fault_timeout``, as the rail check intends. The I code is loaded all the same.

Both seeds were run at typical side by side (``make -j2 duty-loop CORNER=typical``, schematic,
commit 9f6a385). Each took about 70 CPU minutes for 615 ns, against the 10 to 25 minutes a seed
that the plan expected.

.. list-table::
   :header-rows: 1

   * - Seed
     - I straight / swapped / loaded
     - Residual ``ckp`` / ``ckn``, %
     - Two-block bench, same seed
     - CPU, minutes
   * - 1
     - 47 / 46 / 47
     - +0.023 / +0.130
     - 47 / 46 / 47, +0.023 / +0.130
     - 69.8
   * - 2
     - 46 / 46 / 46
     - -0.268 / +0.242
     - first version 47 / 46 / 47, +0.064 / -0.089, final version 46 / 46 / 46, -0.269 / +0.243
     - 70.3

Seed 1 repeats the bench to the last digit. At seed 2 the first bench version (comparator clocked
at 0.2 ns) took the straight decision at code 47 the other way. The filter difference there was
+0.97 mV, within about 0.1 mV of the threshold, and by 0.2 ns the preset had drifted enough to turn
it. With the comparator clocked at 50 ps the bench gives seed 2 the loop's decisions and residuals
(46 / 46 / 46, -0.269% and +0.243%). Both results are well inside 1%.
