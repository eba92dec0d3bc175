Lane swaps
==========

The lane top level, ``pavdrive_tx`` in ``lane/txlane.sp``, joins three blocks: the clock path
(``clocking``), the 8:4 retimer with the main and post 4:1 muxes (``serializer``) and the output
stage (``outstage``). The lane bench, ``benches/lane.py``, drives it with PRBS7 at 16 Gb/s into the
far-end model and compares the bits at the laser junction with those sent. Each block can come
from its transistor file in ``lane/`` or from a bench-only stand-in in ``benches/behavioural/``
with the same subckt name and ports. We closed the lane on the stand-ins first. The transistor
blocks are then swapped in one at a time, so that a failure points at one block. A stand-in is
taken only when it is named with ``--behavioural`` in a run outside the sign-off. Under the
sign-off the bench refuses any stand-in, and a missing block, far end or lost device stops it
before it prints a figure.

Stand-ins
---------

The stand-ins never enter the IP. The clocking stand-in regenerates the four phases with about
11 ps edges and ignores the DCC codes. The serializer stand-in is XSPICE logic with the planned
retimer: the byte register on the fall of CK2, the upper half on its rise, the half select
sampled on P90 and passed round the phases, and the two 4:1 muxes. It therefore checks the bench's
CK2 placement and the bit order. The output stage stand-in steers code/63 × 11 mA between the
pads, with 32 − k segments on the main bit and k on the inverted post bit. While idle is high it
forces the full modulation code (11 mA) and steers all of it to pad A, as the transistor stage
does. The laser then takes part of it, and RT carries the rest as DC into the replica. It contains
the 175 Ω back termination with its 4 pF centre tap.
The far end is ``benches/farend.sp``. ``benches/behavioural/farend_standin.sp``, with a lossless
trace, served only while the far-end model was being written.

Stimulus
--------

P0 rises at 0 and CK2 falls at 218.75 ps (mod 500 ps) at the serializer's pins, which the bench
moves by the clock path's typical delay of 80 ps. Eight kit flops
(DFFHQNx1_ASAP7_75t_R) stand in for the 16:8 stage and launch a byte on each rise of CK2. Byte j
carries bits 8j to 8j + 7 of the sequence on d0 to d7, and d0 goes on the line first. Clocks and
data come through 100 Ω with 15 ps edges, whose corners are rounded over 3 ps (see Run settings).
The codes are mod 63, bias 0, tap 3 and both DCC codes 32. Idle is released at 2 ns,
and bits are compared from 3.5 ns on, about 320 of them at the default ``--bits 300``.

The stress figure covers every FinFET of the run, the kit flops of the 16:8 stage included. They
are simulated with junction areas estimated per fin, as the project's own cells carry them
(``make kit`` builds the copy). The IP cells alone are printed as ``stress_ip_max_v``.

Run settings
------------

The lane runs under KLU with the trapezoidal rule at a largest step of 1.95 ps, where gear took
1 ps. Both rules lose eye height roughly with the square of the step, and at 1.95 ps every eye
stays within 5 µA of gear at 1 ps (table below). Every bench source is a B source, for which
ngspice sets no breakpoint. A PULSE or PWL source sets one at each of its roughly 1,000 ramp
corners, and at each of them the step drops to a tenth and the integration restarts at first
order.

Each ramp is averaged over a 3 ps window, which rounds its corners and leaves its 50% and 10-90%
points where they were. The trapezoidal rule does not damp, so a sharp corner into a stiff net
behind 100 Ω would ring from step to step, overshoot the rail and lift the stress figures.

The operating point ends in source stepping at every corner whichever way it starts, so the
first solver setting goes there at once. Should a run fail, the earlier settings are tried in
turn, down to gear at 1 ps, each after an information line. The model bench's pulse run takes
the same sources and settings with the default solver first.

The table holds the figures of ``python3 benches/model.py --corner CORNER --lane`` (and
``--wire-scale 2`` at slow) at commit 68b4c32, from the schematic except the model row, against
the clean-clone CI run of commit d17cae5, which took gear at 1 ps with PULSE and PWL sources. CPU
seconds are the bench's own counts on a machine shared with other runs, and they move by up to
a fifth between runs of one deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow, wire loads doubled
     - d17cae5 (typical / slow / fast / doubled)
   * - bits compared, errors
     - 288, 0
     - 287, 0
     - 288, 0
     - 287, 0
     - 288 / 287 / 288 / 287, 0
   * - eye height (mA)
     - 2.2221
     - 2.1095
     - 2.3268
     - 1.9444
     - 2.2224 / 2.1139 / 2.3304 / 1.9477
   * - eye width (UI)
     - 0.908
     - 0.852
     - 0.932
     - 0.780
     - 0.908 / 0.852 / 0.932 / 0.780
   * - ``stress_max_v`` (V)
     - 0.7878
     - 0.7360
     - 0.8280
     - 0.7360
     - 0.7880 / 0.7361 / 0.8279 / 0.7361
   * - ``stress_ip_max_v`` (V)
     - 0.7269
     - 0.6942
     - 0.7677
     - 0.6883
     - 0.7269 / 0.6945 / 0.7672 / 0.6882
   * - energy (pJ/bit)
     - 2.2558
     - 2.0860
     - 2.4959
     - 2.0961
     - 2.2557 / 2.0860 / 2.4958 / 2.0961
   * - model against lane, height / width (%), model
     - 3.544 / 2.643
     - 1.577 / 3.286
     - 1.175 / 3.004
     - 10.206 / 12.821
     - 3.685 / 2.203, 1.591 / 3.286, 1.187 / 3.433, 10.260 / 12.821
   * - CPU s, pulse run / lane run
     - 179 / 830
     - 164 / 760
     - 169 / 835
     - 127 / 628
     - 291 / 1,495, 290 / 1,418, 316 / 1,480, 292 / 1,394
   * - CPU s, all ngspice runs of the command
     - 1,086
     - 1,001
     - 1,079
     - 824
     - 1,885 / 1,806 / 1,893 / 1,785

The lane run now takes about 11,200 time points, nearly all at the step limit, with about three
Newton iterations each, and device evaluation is most of each iteration. A cheaper run would
therefore need a longer step and lose eye height.

Running
-------

A block whose file in ``lane/`` is missing, or that is named in ``--behavioural``, comes from
``benches/behavioural/``. The first line of the output names the blocks on transistors. Run
``make cells`` first, because the bench's own netlist is ``build/cells/*.spice`` plus the kit flop.
For example, with only the serializer on transistors::

    python3 benches/lane.py --corner typical --behavioural clocking,outstage

Results
-------

All runs use ``benches/lane.py`` with the far end in ``benches/farend.sp``. The swaps of the
clock path alone and of the output stage alone were not run as separate steps: the output stage
and the clock path went in together after the serializer, and the whole transistor lane closed
at the first try.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Bits compared
     - Errors
     - Eye height (mA)
     - Eye width (UI)
     - Run
   * - none
     - 319
     - 0
     - 2.30
     - 0.89
     - ``--corner typical --behavioural clocking,serializer,outstage``
   * - serializer
     - 319
     - 0
     - 2.30
     - 0.93
     - ``--corner typical --behavioural clocking,outstage``
   * - all three
     - 318
     - 0
     - 2.22
     - 0.876
     - sign-off run, typical
   * - all three
     - 317
     - 0
     - 1.96
     - 0.808
     - sign-off run, slow
   * - all three
     - 318
     - 0
     - 2.34
     - 0.924
     - sign-off run, fast

The behavioural run took 1.05 CPU seconds a bit, most of it in the eight kit flops, and the whole
transistor lane took 5.1 to 5.6 then. With the run settings above it takes 2.2 to 2.4. ``doc/plots/eye_typical.png`` is the eye of the whole transistor
lane at typical.
