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
the 150 Ω back termination with its 4 pF centre tap.
The far end is ``benches/farend.sp``. ``benches/behavioural/farend_standin.sp``, with a lossless
trace, served only while the far-end model was being written.

Stimulus
--------

P0 rises at 0 and CK2 falls at 218.75 ps (mod 500 ps) at the serializer's pins, which the bench
moves by the clock path's typical delay of 80 ps. Eight kit flops
(DFFHQNx1_ASAP7_75t_R) stand in for the 16:8 stage and launch a byte on each rise of CK2. Byte j
carries bits 8j to 8j + 7 of the sequence on d0 to d7, and d0 goes on the line first. Clocks and
data come through 100 Ω with 15 ps edges. The codes are mod 63, bias 0, tap 3 and both DCC codes 32. Idle is released at 2 ns,
and bits are compared from 3.5 ns on, about 320 of them at the default ``--bits 300``.

The stress figure covers every FinFET of the run, the kit flops of the 16:8 stage included. They
are simulated with junction areas estimated per fin, as the project's own cells carry them
(``make kit`` builds the copy). The IP cells alone are printed on an information line.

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
transistor lane takes 5.1 to 5.6. ``doc/plots/eye_typical.png`` is the eye of the whole transistor
lane at typical.
