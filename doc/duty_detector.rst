Duty detector
=============

Each quarter-rate clock pair has its own duty-cycle corrector (``dcc``) and duty detector. The I
pair is P0 and P180 and the Q pair is P90 and P270, and ``ckp`` is the first phase of each. The
detector is two leaf cells. ``dutyfilt`` turns the pair's duty error into a differential voltage
through two RC sections, and ``dutycmp`` decides on it when the sequencer clocks it. The sequencer
runs two binary searches over the 6-bit DCC code, one with the comparator's inputs straight and
one with them swapped, and loads their rounded mean, which cancels the comparator's offset (Logic,
Bring-up sequencer).

Note that the lane top (``pavdrive_tx``) does not instance the detectors yet. The lane runs on the
codes that the logic found on the model, and the detectors run on transistors only in the duty
bench and their own block bench.

DCC
---

========================  =========  =================================================================
Port                      Direction  Use
========================  =========  =================================================================
``ckp_in``, ``ckn_in``    in         the pair from two ``clkbuf``
``ckp_out``, ``ckn_out``  out        corrected pair, to the muxes, the retimer and ``dutyfilt``
``c5`` to ``c0``          in         code, ``c5`` the MSB (``dcc_i`` or ``dcc_q``), static during data
``vdd``, ``vss``          supply
========================  =========  =================================================================

Each half of the pair has an up ramp and a down ramp. When the input rises, a 6-fin nmos pulls
the up ramp down through 1.5 kΩ, and the ramp turns on the half's 4-fin pull-up as it falls. When
the input falls, a 6-fin pmos pulls the down ramp up through 1.5 kΩ, and the ramp turns on the
4-fin pull-down. The 8-fin reset devices return each ramp to its rail within the other half
period. Two inverters (6+8 and 16+22 fins) are sized for about 10 ps edges into 10 fF (13 ps at
slow). A pair keeper of two cross-coupled 3+3-fin inverters between the two halves holds them
complementary, with their crossing near VDD/2.

The code sets the delay of each ramp through a bank of MOS varactors, binary weighted from one
4-fin unit to 32. Each varactor's plate is driven to a rail by its own 2+2-fin inverter, from the
code on one bank and from its complement on the other. A higher code makes the up ramp of ``ckp``
lighter and its down ramp heavier, so ``ckp`` rises earlier and falls later, and ``ckn`` moves
the other way. One always-on unit centres the range on code 32. The 1.5 kΩ resistors, rather
than the devices, set the ramp slopes, so the range stays nearly flat over corners.

Filter
------

==================  =========  ============================================
Port                Direction  Use
==================  =========  ============================================
``ckp``, ``ckn``    in         DCC outputs of one pair
``avgp``, ``avgn``  out        averages, to ``dutycmp`` ``inp`` and ``inn``
``vss``             supply     capacitor return
==================  =========  ============================================

A phase with duty *D* averages to *D* VDD, so the two outputs differ by (2 *D* − 1) VDD. That is
14 mV per 1% of duty at 0.7 V and 13.3 mV at the slow corner's 0.665 V. One DCC code (0.336% at
typical) is therefore 4.7 mV at the comparator.

Each phase goes through R1 = 36 kΩ into C1 = 200 fF, then R2 = 480 kΩ into C2 = 10 fF. The
comparator's gates and wiring add about 5 fF to C2, so both sections are close to 7.2 ns at
typical. R2 is 13 times R1, so the second section barely loads the first. Two sections attenuate
the 4 GHz fundamental by about 3 × 10⁴, where a single section would need 64 ns for 1 mV of ripple
and could not settle within the specification's training limit. The time constants cannot grow
much either, because ripple at fast and settling at slow pull in opposite directions.

The DCC output sees only R1's end and at most 13 µA, not C1, so the filter hardly slows the clock
that the muxes use. The comparator's error from ripple is at most half the peak to peak of the two
outputs' difference. The filter carries no DC current once settled, so R and C mismatch changes
only its dynamics.

Comparator
----------

================  =========  ===================================================================
Port              Direction  Use
================  =========  ===================================================================
``inp``, ``inn``  in         from ``avgp`` and ``avgn``
``swap``          in         high exchanges the inputs (``det_swap``)
``clk``           in         rising edge decides, low precharges (``det_clk``)
``out``           out        high when V(inp) − V(inn) exceeds the offset, held to the next rise
``vdd``, ``vss``  supply
================  =========  ===================================================================

The core is a StrongARM latch. The inputs sit at VDD/2 (0.33 V at slow), so the input pair is
12-fin ``nmos_slvt``, which keeps it in moderate inversion where lvt devices would carry about half
the current. Twelve fins give 4.1 mV of threshold sigma for the pair, and the rest of the latch
adds about 3 mV rms. A clock buffer of two small inverters drives the tail and the precharge
devices, so the logic sees two fins. Every internal node of the latch is precharged to VDD by its
own pmos, so no node of the stack floats. A 1-fin pmos ties the two latch outputs together in
precharge, and each output carries 1 fF against the clock kick.

The swap works at both ends. Four 2+2-fin transmission gates in front of the pair exchange the
inputs, and four 1+1-fin gates behind the decision inverters exchange the set and reset lines of
the keeper, so ``out`` keeps its meaning and only the offset changes sign. The gate lines are
``swapb`` from an inverter and ``swapt`` through an always-on transmission gate of about the
inverter's delay, so their kicks cancel. Each gate of the pair carries 4 fF, which takes the
clock kickback, so the mismatch of the input gates does not leave an offset that survives the swap.
The decision sets a keeper of two 1+1-fin inverters through a 2-fin nmos on either side, and
``out`` is a 2+2-fin inverter from the keeper.

Use in the sequencer
--------------------

The sequencer must keep to these rules, and the detector model asserts the first two:

* ``det_clk`` rises once for each decision, after the settling wait, and stays high for at least
  1 ns. It is low between decisions, so the latch stays in precharge.
* ``det_swap`` changes only while ``det_clk`` is low, because a change with a decision on the lines
  would turn the keeper over.
* ``out`` has no defined value before the first rising edge of ``det_clk`` after power-up, and the
  sequencer must not read it before then. It holds through precharge and through a change of
  ``swap``.

Each straight decision reads V(inp) − V(inn) against +Vos and each swapped one against −Vos, so
the two searches end about 2 Vos / 4.7 mV codes apart at typical. ``out`` is high when ``ckp`` is
high for more than half the period, beyond the offset. A comparator that never decides, or whose
output is stuck, drives both searches to a rail, which the sequencer flags.

The detector nulls the difference between the two phase means. When the DCC's two outputs do not
add to exactly 100%, the trained point lies between them, so the residual of one phase is not
simply half an LSB. For example, seed 9's I pair at typical ends at −0.308% on ``ckp`` and
+0.185% on ``ckn``.

Results
-------

Figures are from the clean-clone sign-off run of commit ebd0adb, schematic. Training runs on the
real-number model with parameters from transistor runs of the same corner. The DCC, filter and
comparator lines are those of the model bench (``python3 benches/model.py``), whose comparator has
no mismatch. The DCC code 32 duty comes from 50/50 bench clocks.

============================================  ============  ============  ============
Figure                                        Typical       Slow          Fast
============================================  ============  ============  ============
DCC ``ckp`` duty at code 0 / 32 / 63 (%)      39.146 /      38.642 /      38.757 /
                                              49.907 /      49.977 /      49.919 /
                                              60.330        60.946        60.731
DCC step, average over 63 codes (%)           0.336         0.354         0.349
DCC range from code 32, smaller side (%)      10.424        10.969        10.812
filter poles (ns)                             10.60, 4.51   14.03, 5.93   7.76, 3.21
filter settling to 1/32 (ns)                  42.59         56.31         31.02
filter ripple, difference, peak to peak (mV)  0.0622        0.0359        0.1201
comparator decision time at 1 mV (ns)         0.1131        0.1567        0.0845
settling wait programmed (word clocks)        43            57            32
duty training of both pairs (word clocks)     589           757           457
============================================  ============  ============  ============

The specification sets the DCC's span at ±8% and the training at 2,000 word clocks or less (row
``train_cycles``, on the model). At slow with every resistor 15% low the DCC reads 39.535%,
50.026% and 60.185% and the logic loads code 31, and at fast with every resistor 15% high and
VANODE 2.755 V it reads 36.876%, 49.860% and 62.440%. Both are lane runs of the same sign-off.

Two-block bench
---------------

``make duty`` (``python3 benches/duty.py``) checks the specification's duty row on transistors.
For each seed, both pairs are built as in the lane: a bench clock behind 100 Ω with 15 ps edges
drives two ``clkbuf``, the ``dcc`` outputs carry the serializer's clock load and ``dutyfilt``, and
``dutycmp`` drives a 1+1-fin inverter that stands for the logic's synchroniser. The I pair runs
from a 45/55 clock and the Q pair from a 55/45 clock, and the real sequencer
(``pavdrive_logic`` in Icarus) trains both together. Every FinFET carries ``delvtrand`` at 10 mV
per fin scaled by 1/sqrt(fins). Seeds 1 to 12 are used, and the Q pair draws from the seed plus
100, because it is another instance on the chip. The bench refuses a run in which every seed gives
a pair the same duty at code 32.

A whole search on transistors would take 10 to 25 minutes a seed, so the bench runs only what the
sequencer asks for, in three ngspice processes a seed and pair kept open in pipe mode:

* A duty run is the DCC at one code for 0.52 ns in the deck without the comparator, with the
  filter preset at the phase means expected from the codes already measured. It reads the period
  that begins at ``ckp``'s first fall after 0.15 ns, through a cubic spline of the samples.
* A decision is made by the pair's own comparator and synchroniser in a small deck, with the
  offsets that the seed drew for them in the whole deck (read from its ``listing e``, because
  ngspice draws mismatch by instance order). The filter is fed the duty run's phase means, the
  comparator is clocked at 50 ps, and ``out`` is read 0.25 ns later.
* The whole deck repeats both decisions at each loaded code. If either differs, the seed is trained
  again with every decision on the whole deck and its line says so. A last 0.52 ns run of the whole
  deck at the loaded code gives the residual, and at a code that the search visited it must repeat
  the duty run within 0.01%.

The duty and residual runs take fixed trapezoidal steps of 1.5 ps and the decisions 2 ps, and
the clock sources keep their PULSE breakpoints. The deck without the comparator finds its operating
point by source stepping. The whole deck keeps gmin stepping, which leaves the comparator's keeper
at a middle level for the decision to overwrite. Four seeds train at once, or as many as the cores
that the sign-off gives. ``residual_worst_pct`` is the largest error of either phase of either
pair, as a magnitude. No seed of the run below was trained again on the whole deck.

============================================  ====================  ====================  ====================
Figure                                        Typical               Slow                  Fast
============================================  ====================  ====================  ====================
``residual_worst_pct`` (%)                    0.3082                0.4749                0.2973
where                                         seed 9, I, ``ckp``    seed 1, Q, ``ckn``    seed 5, I, ``ckp``
loaded codes, I / Q                           44 to 48 / 15 to 19   43 to 48 / 15 to 20   44 to 47 / 16 to 19
widest straight to swapped spread (codes)     4                     4                     3
ngspice CPU s, seeds / DAC run / pulse run    256 / 31 / 95         243 / 27 / 88         222 / 29 / 90
============================================  ====================  ====================  ====================

The specification's limit on the residual is 1%, and its rows ask for at least 12 seeds at 10 mV
per fin. The
widest spread, 4 codes (seed 3, Q), is an offset of about 9 mV.

Jitter estimate
~~~~~~~~~~~~~~~

After the seeds the bench prints the lane's total jitter at 1e-12 as ``tj_1e12_ui`` (row
``tj_estimate``). It is a model estimate, not a measured error rate, because ngspice's devices are
noiseless in a transient. It assumes 0.3 ps rms random jitter on the bench clock. The duty term
takes both pairs' residues with their signs from the seed whose residues spread the slot edges
most. The ISI term is 1 minus the width of a model eye that the bench builds from its own DAC and
pulse runs at that corner, at the codes that every seed loaded (mod 63, bias 0, post 3). The other
terms are the allocations of the Real-number model document (Jitter budget).

============================================  ===============  ===============  ===============
Term, UI unless stated                        Typical          Slow             Fast
============================================  ===============  ===============  ===============
duty seed, residues I / Q (%)                 8, −0.142 /      1, +0.163 /      5, −0.267 /
                                              −0.258           −0.240           +0.055
duty residue, I and Q with their signs        0.0103           0.0161           0.0129
model eye (mA, UI, bits)                      2.3607, 0.908,   2.1575, 0.864,   2.4691, 0.936,
                                              381              380              382
junction ISI (1 − model eye width)            0.0920           0.1360           0.0640
quadrature error after buffers                0.0300           0.0300           0.0300
mux and predriver data-dependent jitter       0.0400           0.0400           0.0400
supply and crosstalk                          0.0200           0.0200           0.0200
random, 0.3 ps rms × 14.07                    0.0675           0.0675           0.0675
total, ``tj_1e12_ui``                         0.2599           0.3097           0.2344
============================================  ===============  ===============  ===============

The specification's limit is 0.35 UI, a stretch row that gates nothing.

Block bench
-----------

``python3 benches/blocks/duty_detector.py --corner CORNER`` measures the filter and the comparator
alone. No sign-off run makes these figures. They were recorded at commit bfe40ac (filter) and
commit 2f53f16 (comparator), on the present cells (schematic). The filter run drives a 4 GHz pair
with 15 ps edges through 100 Ω at 45/55 and steps it to 55/45. Offsets are found by bisection
(10 steps over ±40 mV) for seeds 1 to 12 with ``delvtrand`` on all 48 FinFETs. Stress is the
largest Vds, Vgs or Vgd of the comparator over two decision runs and six decisions with ``swap``
turning between them. The comparator runs take Gear integration.

==============================================  ============  ============  ============
Figure                                          Typical       Slow          Fast
==============================================  ============  ============  ============
filter ripple, one output, peak to peak (mV)    0.0268        0.0160        0.0508
worst offset of 12 seeds, swap low / high (mV)  11.4 / 11.5   11.6 / 11.7   11.4 / 11.5
offset rms over 12 seeds (mV)                   5.1           5.2           5.1
straight plus swapped offset, worst seed (mV)   0.39          0.23          0.39
comparator stress (V)                           0.7172        0.6811        0.7545
==============================================  ============  ============  ============

The detector is not in the lane, so no sign-off row holds the comparator's stress against the
specification's 0.77 V, and this bench is its only check. A decision kicks the filter outputs by
about 13 mV in common mode and 0.5 mV differentially, and the filter is back within 0.1 µV before
the next clock edge. With the detector attached, a DCC at code 32 at slow rises 0.35 ps and falls
0.26 ps later and its duty reads 0.014% lower (``ngspice -b benches/blocks/duty_dcc_load.sp``,
recorded at commit 3e8aff0).

At typical, seed 1 reads −2.305 mV with ``swap`` low and +1.914 mV with it high, and seed 5
reads +8.633 mV and −8.789 mV. The logic bench takes these two as its typed-in offsets.

Closed loop in one transient
----------------------------

``make duty-loop CORNER=typical SEEDS="1 2"`` runs the whole training of the I pair as one ngspice
transient, with ``pavdrive_logic`` in Icarus through ``d_cosim`` and ``adc_bridge`` and
``dac_bridge`` outputs (15 ps edges behind 100 Ω). The chain is built in the two-block bench's
instance order, so a seed draws the same chip. The Q pair is left out to halve the CPU time. Its
decision input is held low, so its search runs to code 63 and sets its time-out, while the I code
is loaded all the same.

The loop was run once, at commit 9f6a385 (schematic, typical), on the present analog cells and an
earlier version of the logic, and took about 70 CPU minutes a seed for 615 ns. Both seeds load the
same I codes as the two-block bench of the sign-off run. Seed 1 searches to 47 straight and 46
swapped and loads 47, with residuals of +0.023% (``ckp``) and +0.130% (``ckn``) against +0.020% and
+0.129% in the sign-off run. Seed 2 searches to 46 both ways and loads 46, with −0.268% and +0.242%
against −0.270% and +0.244%.
