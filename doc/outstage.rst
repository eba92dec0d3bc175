Output stage
============

The output stage steers the modulation current between the two pads. Pad A drives the laser's
cathode through its trace, and pad B drives a dark replica of the laser through an identical
trace, so the pair stays balanced and the laser sees the steered current while the anode rail
sees a nearly constant load. The stage is ``outstage`` in ``lane/outstage.sp``. It contains 32
identical segments in five groups, a tap select and a CML predriver for each group, the
modulation and bias current DACs, the cascode bias and the back termination. The leaf cells are
xschem schematics in ``cells/``.

Segments and tap groups
-----------------------

A segment (``txseg``) is a steering pair under two cascodes, over its own tail. The tail is two
lvt devices of 96 fins stacked, gated by ``vtail`` from the modulation DAC, and carries 1/32 of the
modulation current (0.34 mA at full scale). The switches are 36-fin slvt devices. The cascodes
are 24-fin slvt devices with their gates on ``vcasc``. Each pad therefore sees one cascode drain
per segment and nothing else of the segment.

Under each cascode a bleed of two 1-fin lvt devices draws a few µA to ground while that side's
switch is off. The upper device is gated by the other side's switch gate, so it conducts only
while its own switch is off, and its source stays a threshold under VDD. The lower device is
gated by ``vtail`` and sets the current, about 1/45 of the segment's tail (7 µA at slow and
modulation code 56). Without it nothing but leakage sets the drain of an off switch, which then
rises above ``vcasc`` in a long run of equal bits and in idle (see Predriver and idle). The bleed
costs about 2% of the swing, because the off pad carries it too, and raises the laser's low level
by 0.14 mA at slow (operating points of the stage and far end at modulation code 56, bias 13).

The segments are grouped as 17 + 8 + 4 + 2 + 1. The group of 17 always carries the main bit. Each
of the other groups carries the main bit or, when its tap bit is set, the inverted post bit. Post
code k (``tap3`` to ``tap0``) therefore puts k segments on the post tap, and the de-emphasis is
20·log10(32/(32 − 2k)). The main group's tap select has its select tied low but still takes the
post inputs, so that main and post see the same load and delay.

A group is one instance of each cell with a ``mult`` parameter, for example
``Xseg_main ... txseg mult=17``. Every device inside carries ``m={mult}`` (or ``m={4*mult}``), which
ngspice honours for OSDI devices where an instance ``m=`` on the subcircuit call would be ignored.
The netlister gives such a cell mult times the wire load of one copy on each net. xschem writes
the parameter on the cell's own ``.subckt`` line from the ``@mult=1`` token in the format of the
symbol next to the schematic (``cells/txseg.sym`` and so on).

Predriver and idle
------------------

The tap select (``tapsel``) is a CMOS 2:1 mux of the two complementary bit pairs. Each of its
four inputs drives a 2-fin inverter, and transmission gates pass the chosen pair of inverted bits
to two 2-fin output inverters. The input inverters keep the pass gates and everything behind them
off the serializer's nets, so each of main, mainb, post and postb carries 32 inverter gates at any
post code. The input inverters are 2 fins, because a post-code load that lands on a data edge
kicked a 1-fin inverter's output over VDD through the pass gate.

The predriver (``predrv``) is a CML stage with 6.25 kΩ/mult loads. Its data pair (8 slvt fins a
slice) stands on an idle pair, and both stand on one tail of 24 lvt fins whose gate is ``vbias``.
The idle pair steers the tail either to the data pair or, through a copy of the data switch, into
``outn`` alone. In idle every segment therefore sits on pad A with the same gate levels as a run
of ones, and the outputs' common mode stays put across the idle edges. Each idle gate turns on
through a 1-fin pmos into 20 fF a slice (about 0.2 ns) and off through 80k/mult (about 1.6 ns),
so the tail is handed over make before break and the pads move over some hundreds of
picoseconds. A faster handover at the release stepped pad A up while the post groups, still on
pad A with their stacks in triode, had their gates high, and those gates rode 60 to 80 mV over
VDD.

The swing holds its value over the resistor spread. ``vbias`` comes from a replica in the
modulation DAC's cell: a quarter slice (25 kΩ, the on data switch, the on idle switch and a 6-fin
tail) whose output an error amplifier holds at 0.33 VDD, set by a resistor divider. The loads and
the replica are resistors of the same kind, so I·R is the same at every ``rscale``, and the swing
follows VDD. The amplifier is a 5-transistor stage with an slvt pmos pair and a 10 µA tail copied
from the reference, and the 1 pF on ``vbias`` is the loop's dominant pole. The amplifier's
systematic offset puts the low level 10 to 15 mV above its target.

The stack has 0.23 V for the data switch, the idle switch and the tail at SS, 0.665 V, and the
sizes come from there. With 4-fin data switches the on switch dropped 0.17 V and the tail fell
into triode with every resistor 15% low, so the loop ran out of range and the swing fell to 0.39 V.
With 8 fins the tail keeps about 90 mV.

In reset and idle the logic drives the modulation code to full scale (63) and the bias code to 0,
whatever the registers hold, and the modulation DAC's own ``idle`` input forces its legs on as
well. The laser then carries its share of the full modulation current and RT carries the rest as
DC into the replica. This full-code idle holds pad B inside the stack window at every corner. Once
data is enabled the same segments steer the data, so the idle floor costs no modulation. Bias is
applied only with data, because a bias code on top of the full-code floor would pull pad A under
the window (bias 62 gave 0.217 V at fast, VANODE 2.755 V).

In idle the B-side switch of every segment is off with its gate at the predriver's low level. The
bleed under each cascode holds its drain below ``vcasc``, so its gate-drain pair stays inside the
limit at low VDD, high VANODE and high R (see Stress window).

Current DACs
------------

The modulation DAC (``idac_mod``) takes the bench's 100 µA reference into a stacked nmos diode,
mirrors 40 µA into a pmos diode, and switches binary pmos legs (8 µA LSB) into the ``vtail``
diode. The ``vtail`` diode is two stacked 148-fin lvt devices against the 32 × 96 fins of the
segment tails, which sets the full scale. The legs are forced on by ``idle``. The first design
had 2 µA legs and a 37-fin diode at the same current density, and its ``vtail`` recovered from a
pad step too slowly (see Bias steps). The second had 4 µA legs and a 74-fin diode, and its
``vtail`` closed on a new modulation code too slowly for a register write in data (see Bias
steps). The legs now draw 504 µA at code 63, and the pmos diode 40 µA, about 0.37 mW from VDD
at typical (0.02 pJ/bit), of which the second doubling added half. At slow the bias step bench's
transfer run reads 840.19 µA from VDD at bias code 0 against 819.32 µA before it. Neither
doubling moved the full scale. With both pads at 1.0 V (``tools/crossed.py
benches/blocks/out_fullscale.sp CORNER``, schematic, commit 0a0104f against its parent) it reads
11.258, 11.333 and 11.863 mA at slow, typical and fast, within 0.2 µA of the 4 µA legs. In ``benches/blocks/out_tran.sp`` at
slow (``tools/crossed.py benches/blocks/out_tran.sp slow``, commit 9614523 against the cells of
0f7a438) the eye over the first 100 bits after the release of idle falls from 2.118 to 2.107 mA,
while over 100 bits from 11 ns, with the deck run to 20 ns for this check, it rises from 2.152 to
2.154 mA. Something that settles after the release therefore costs the first bits 0.5% with the
new DAC, and no run has isolated it yet. The lane has not been run again.

Every mirror in this chain sees a lower drain voltage on its output than on its diode at the
slow corner (VDD 0.665 V, high thresholds), and a higher one at the fast corner, and the current
of a 20 nm device follows its drain voltage. The largest single step is at the segment tail,
whose drain is VDD less the switch's gate-source voltage, while the ``vtail`` diode's drain is its
own gate voltage. Two changes narrow the spread. The 36-fin switches lift the tail node at slow.
A 32-fin slvt device with its gate on VDD sits between the ``vtail`` node and the diode's drain,
as a replica of an on switch, so the diode's drain follows VDD the way the segment tail does. At
slow it pulls the diode's drain well below the tail's, which over-corrects the last mirror by
about as much as the first two lose. The correction is steep below this size (with the 37-fin
diode a 6-fin replica instead of 8 already put the slow full scale 9% above typical), so the
replica keeps its ratio to the diode. A taller tail stack was
also tried, and it made the spread worse because it runs out of headroom at the tail's drain
voltage.

Bias DAC
--------

The bias DAC (``idac_bias``) sinks 0 to 3 mA from each pad in 6 bits (47.6 µA LSB) through two
cascodes: a 256-fin slvt device gated by ``vcasc`` on the pad and a 256-fin lvt device gated by VDD
below it. A 2 µA bleed under each pair keeps the stack biased at code 0, where no leg conducts, so
its middle nodes never float. The logic derives the bias code from the modulation code, and at
full modulation the bias code is 0, so the pad cascode mostly idles and is sized as small as its
stress at code 63 allows.

Each bit has one binary leg on each side, a stack of two lvt devices with 24 fins per LSB, and
switches it at the gate. While the bit is high a pass device joins the leg's gates to the DAC's
own gate node ``bgate``, and while it is low a pull-down holds them at ground. Both are one fin per
LSB (32 fins in bit 5), so every leg's gates charge or discharge in about 0.1 ns. ``bgate`` is a
diode of 8 LSB legs (192 lvt fins, stacked two high like the legs), fed 370 µA by an 18.5:1 pmos
mirror from a 20 µA copy of ``iref``, with 1 pF on it. The copy has 10 fins against the 50 of the
modulation DAC's reference diode. Its gate and the two bleeds are the DAC's only load on ``iref``,
and none of them moves with the code, so a bias code step no longer reaches the modulation DAC.
Every node of the new part lies between ground and VDD.

While a bit is low, a clamp of one lvt fin per LSB on each side, driven by the bit's inverter
like the pull-down, holds the leg's middle node (``src_a`` and ``src_b``) at ground. Without it
that node is left floating when the leg switches off, and the falling gate drives it about
25 mV below ground. It then recovers only by the leakage of the off devices, with a time
constant of about 30 ns at fast, and the top device's extra leakage draws about 0.1 µA more
from the pad than a leg that has been off for long (see Bias steps for the register
write back). The clamp is off while the bit is high, and it doubles the inverter's load.
Because an off leg's top device no longer has a second off device under it, the clamps raise the
DAC's current at code 0 from 2.18 to 2.24 µA at fast and from 2.51 to 3.09 µA at slow (schematic,
``python3 benches/blocks/bias_step.py --corner CORNER --transfer-only``, commit e6d8245 against
the cells of 594a2b2), about 1% of an LSB. The DNL and INL move by less than 0.002 LSB, and the
DAC's current from VDD at code 0 is unchanged (884.04 µA at fast, 840.19 µA at slow).

The first design joined the leg gates to ``iref`` itself through 1-fin pass devices. Switching a
leg on took its gate charge (about 40 fC for bit 5) from the node that also feeds the modulation
DAC's pmos reference. At typical a step from 13 to 32 pulled ``iref`` down by 21 mV and the
segment tails' gate ``vtail`` by 4 mV, and the modulation current sagged by 0.47 mA and came back
with the time constant of ``vtail`` (about 5 ns). In idle at full modulation the same step cut the
laser from 7.50 to 7.01 mA.

The new part costs 0.40 mA from VDD at every code (0.28 mW at typical) and about 1,300 fins and
1 pF, against 6,048 fins in the legs. Its two extra mirrors also widen the spread of the full scale
over the corners, from -2.5% / +1.9% to -4.2% / +5.3% of typical, because the copy's and the pmos
mirror's drains follow VDD while the diodes' do not.

Bias steps
~~~~~~~~~~

``benches/blocks/bias_step.py`` first measures the code transfer with both pads held at 1.0 V.
It then drives ``idle`` and both codes as the logic does, with post code 3 and PRBS7 data into
the far-end model, and compares each step run with two runs held at the two states, with the same
data, after averaging every waveform over one UI. A clean step moves from one held run to the
other. The bench prints how far the modulation current (the sum of the segment tails) leaves the
range between the held runs and the time until it is back within 55 µA (0.5%) of that range, the
same excursion for the laser current, ``iref`` and ``vtail``, and the time until the laser is
within 1/32 of its step of the held run at the new state. Each bias step is held for 3.5 ns (the
lane compares its bits from 1.5 ns after the release). A release of idle or a register write
moves ``vtail`` to a new level rather than kicking it, so it is held for 16 ns, in which its
settling can be measured. A settling time that the window does not reach fails the run. The
steps are:

.. list-table::
   :header-rows: 1

   * - Step and step back
     - From (idle, mod, bias)
     - To
   * - bias steps at full modulation
     - no, 63, 13 and no, 63, 0
     - no, 63, 32 and no, 63, 62
   * - release of idle, and back
     - yes, 63, 0
     - no, 29, 62
   * - register write in data, and back
     - no, 63, 0
     - no, 29, 62

At the default target (5.5 mA) and post code 3, modulation request 63 gives 63 and 0, the clamp,
and requests of 29 or less give 29 and 62, the largest bias code at that target
(``pavdrive.codes.drive_codes``). Bias 62 at modulation 63 is not an operating point, because the
logic gives bias 0 at modulation 63, but the step stays in the bench as the hardest bias step. For the comparison, the first design's schematic (commit 647fc4d) is
netlisted by ``tools/netlist.py --out build/cells_old`` beside copies of the other cells, and the
bench is run with ``--cells build/cells_old``.

The code transfer (schematic, ``python3 benches/blocks/bias_step.py --corner CORNER``, with
``--transfer-only`` for the first design, commit 33e9479):

.. list-table::
   :header-rows: 1

   * - Design, corner
     - Code 63 at 1.0 V (mA)
     - LSB (µA)
     - Smallest step (µA)
     - Worst DNL / INL (LSB)
     - Code 63 at 0.35 / 1.35 V (mA)
   * - first, slow
     - 2.916
     - 46.25
     - 43.05
     - -0.07 / 0.89
     - 2.771 / 2.917
   * - new, slow
     - 2.866
     - 45.45
     - 42.46
     - -0.07 / 0.86
     - 2.730 / 2.867
   * - first, typical
     - 2.992
     - 47.46
     - 45.93
     - 0.05 / 0.51
     - 2.909 / 2.993
   * - new, typical
     - 2.993
     - 47.47
     - 45.95
     - 0.05 / 0.51
     - 2.909 / 2.993
   * - first, fast
     - 3.048
     - 48.35
     - 47.16
     - 0.04 / 0.42
     - 2.955 / 3.049
   * - new, fast
     - 3.151
     - 49.98
     - 48.73
     - 0.04 / 0.42
     - 3.053 / 3.151

Both designs are monotonic at every corner. The INL is the compression of the top codes, where
``low_a`` falls and the legs' drains with it. At code 63 the pad cascode's worst Vds over the pad
window at fast is 0.704 V (schematic, ``tools/crossed.py benches/blocks/out_headroom.sp fast``,
commit 7f9ab65), 3 mV above the first design's 0.701 V in the table under Stress window.

The step from 13 to 32 and back at typical, with 16 ns after each step so that the first design
recovers inside the window (schematic, ``python3 benches/blocks/bias_step.py --corner typical
--pairs 13,32 --window 16e-9``, with ``--cells build/cells_old`` for the first design, commit
33e9479):

.. list-table::
   :header-rows: 1

   * - Design, step
     - Modulation current outside the held runs (µA)
     - Back within 55 µA (ns)
     - Laser outside the held runs (µA)
     - Laser settled to 1/32 (ns)
     - ``iref`` outside (mV)
     - ``vtail`` outside (mV)
   * - first, 13 to 32
     - -472
     - 10.12
     - -608
     - 11.69
     - -21.405
     - -4.00
   * - first, 32 to 13
     - -195
     - 3.81
     - -102
     - 6.31
     - -41.382
     - -1.89
   * - new, 13 to 32
     - -36
     - 0.00
     - -108
     - 2.65
     - -0.015
     - -0.31
   * - new, 32 to 13
     - 32
     - 0.00
     - 0
     - 2.19
     - 0.018
     - 0.26

In the first design the modulation current left the range of the held runs by 0.47 mA and took
10 ns to come back within 55 µA, and the laser fell 0.61 mA below its level before the step.
The step back, where the three low bits switch on, pulled ``iref`` down further (41 mV), but their
legs are smaller and the modulation current sagged by 0.2 mA. The new design keeps ``iref`` within 0.02 mV and the modulation current within
36 µA of the held runs.

What remains is the pads' own move. A bias step moves both pads by the laser's and the replica's
share of the step, the segment tails feel it through the cascodes, and ``vtail`` dips by about
0.3 mV. The laser's settling to 1/32 of its step (2 to 2.7 ns) is much the same for a step down,
so we read it as the far end's common-mode response through the centre tap rather than the DAC's.
On the step up the
laser still dips about 0.1 mA below its starting level. We expect this to be bit 5 charging its
gates from ``bgate`` more slowly than the low bits discharge theirs, but no run has isolated it.

The step from bias 0 to 62 at full modulation moves both pads down by about 0.4 V and the
segments' tail nodes by 0.2 V. Through the gate-drain capacitance of the tail devices (3,072 fins
in each of the two stacked devices) this pulls ``vtail`` down by about 1 mV, and the modulation
current then sits below both held runs until ``vtail`` recovers. With 2 µA legs and a 37-fin
diode that took a time constant of 4 to 5 ns, and at fast the modulation current was still 58 µA
outside the range of the held runs at the end of the window, against its 55 µA band
(``python3 benches/blocks/bias_step.py --corner fast --pairs 0,62``, the bench of commit c4e5cd5
on the cells of 0f7a438). ``vcasc`` also fell by 10.6 mV over the window, since its divider has a
50 ns time constant, but the tail node stayed above its held level, so the cascodes were not what
held the current low. The legs were doubled to 4 µA with a 74-fin diode at the same current
density, which halved ``vtail``'s time constant, and the same step then came back within 55 µA
after 2.00 ns. The legs now carry 8 µA with a 148-fin diode (see Logic code steps).

The current design at the three corners (schematic, ``python3 benches/blocks/bias_step.py
--corner CORNER``, commit 9614523; a settling time that the 3.5 ns window does not reach is
marked with the distance left at its end):

.. list-table::
   :header-rows: 1

   * - Corner, step
     - Modulation current outside the held runs (µA)
     - Back within 55 µA (ns)
     - Laser outside the held runs (µA)
     - Laser settled to 1/32 (ns)
     - ``iref`` outside (mV)
     - ``vtail`` outside (mV)
   * - fast, 13 to 32
     - -30
     - 0.00
     - -112
     - 2.10
     - -0.013
     - -0.23
   * - fast, 32 to 13
     - 27
     - 0.00
     - 0
     - 1.73
     - 0.014
     - 0.21
   * - fast, 0 to 62
     - -61
     - 2.00
     - -0
     - 2.18
     - -0.038
     - -0.85
   * - fast, 62 to 0
     - 119
     - 1.57
     - 0
     - 1.89
     - 0.039
     - 0.87
   * - fast, release to 29, 62
     - 108
     - 0.11
     - 504
     - not reached (294 µA at the end)
     - -0.032
     - 0.40
   * - fast, 29, 62 back to idle
     - 0
     - 0.00
     - -1671
     - not reached (-250 µA at the end)
     - 0.023
     - 0.00
   * - fast, write 63, 0 to 29, 62
     - 2
     - 0.00
     - 1228
     - not reached (285 µA at the end)
     - -0.032
     - 0.01
   * - fast, write 29, 62 to 63, 0
     - 0
     - 0.00
     - -1424
     - not reached (-220 µA at the end)
     - 0.023
     - 0.00
   * - typical, 13 to 32
     - -22
     - 0.00
     - -108
     - 2.33
     - -0.015
     - -0.25
   * - typical, 32 to 13
     - 20
     - 0.00
     - 0
     - 2.03
     - 0.018
     - 0.19
   * - typical, 0 to 62
     - -33
     - 0.00
     - -0
     - 2.20
     - -0.045
     - -0.81
   * - typical, 62 to 0
     - 75
     - 1.56
     - 0
     - 2.16
     - 0.046
     - 0.69
   * - typical, release to 29, 62
     - 124
     - 0.15
     - 600
     - not reached (539 µA at the end)
     - -0.032
     - 0.38
   * - typical, 29, 62 back to idle
     - 0
     - 0.00
     - -1619
     - not reached (-600 µA at the end)
     - 0.028
     - 0.00
   * - typical, write 63, 0 to 29, 62
     - 2
     - 0.00
     - 1322
     - not reached (525 µA at the end)
     - -0.037
     - 0.02
   * - typical, write 29, 62 to 63, 0
     - 0
     - 0.00
     - -1373
     - not reached (-441 µA at the end)
     - 0.028
     - 0.00
   * - slow, 13 to 32
     - 53
     - 0.00
     - -107
     - 2.23
     - -0.018
     - -0.21
   * - slow, 32 to 13
     - 8
     - 0.00
     - 0
     - 1.97
     - 0.027
     - 0.14
   * - slow, 0 to 62
     - -16
     - 0.00
     - -1
     - 2.01
     - -0.048
     - -0.66
   * - slow, 62 to 0
     - 29
     - 0.00
     - 0
     - 2.29
     - 0.059
     - 0.45
   * - slow, release to 29, 62
     - 273
     - 0.23
     - 770
     - not reached (883 µA at the end)
     - -0.033
     - 0.50
   * - slow, 29, 62 back to idle
     - 0
     - 0.00
     - -1442
     - not reached (-1062 µA at the end)
     - 0.040
     - 0.00
   * - slow, write 63, 0 to 29, 62
     - 2
     - 0.00
     - 1411
     - not reached (865 µA at the end)
     - -0.036
     - 0.02
   * - slow, write 29, 62 to 63, 0
     - 0
     - 0.00
     - -1235
     - not reached (-685 µA at the end)
     - 0.039
     - 0.00

The release of idle and the register write step the modulation code between 63 and 29 with the
bias code, so ``vtail`` has to move to a new level, not just recover from a kick. The
modulation current moves from one held run to the other and leaves their range only briefly,
but it gets there with ``vtail``'s time constant at the lower code, and these steps get a 16 ns
window. The ``vtail`` diode runs near weak inversion, so its transconductance follows its current
and hardly its width, and the time constant at code 29 is set by the capacitance on ``vtail``
over the leg current.

With 4 µA legs and a 74-fin diode (schematic, ``python3 benches/blocks/bias_step.py --corner slow
--steps logic``, commit 5f875b5) the laser settled to 1/32 of its 1.6 mA step in 11.7 ns after
the release to 29/62 and in 13.1 ns on the return to idle. Over the second nanosecond after the
release ``vtail`` lay 46 mV from its held level at code 29, most of the way between its levels at
codes 63 and 29, and it closed on that level with a time constant of about 2.9 ns. The register
write missed the window. Both held runs carry almost the same mean laser current (both are at the
5.5 mA target), so the laser's step is only 0.12 mA and its band 3.8 µA, and 16 ns after the
write the laser was still 7.6 µA from the held run (3.78 against 3.73 µA after the write back).

The legs, the diode, its switch replica, the pmos reference diode and the inverters that switch
the legs were then doubled, at the same current density, so the full scale stays and the time
constant halves. The 4 pF hold capacitor stays, because a smaller one would let the data kicks
move ``vtail`` further. In the release run at slow ``vtail`` is now 33, 15 and 7.5 mV from its
held level 1, 2 and 3 ns after the step, a time constant of about 1.4 ns. The bench gives
(schematic, ``python3 benches/blocks/bias_step.py --corner CORNER --steps logic``, commit
0a0104f; before the change the write missed at slow). On those cells the write back at fast
missed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release to 29/62 (ns)
     - Back to idle (ns)
     - Write 63/0 to 29/62 (ns)
     - Write back (ns)
   * - slow
     - 6.15
     - 12.05
     - 9.90
     - 8.72
   * - typical
     - 4.55
     - 5.89
     - 8.86
     - 7.01
   * - fast
     - 3.48
     - 3.48
     - 15.90
     - not reached (0.12 µA off)

The figures are the laser's settling to 1/32 of its step. The modulation current is back within
55 µA after 0.2 ns or less in every step except the return to idle at slow (9.94 ns). There
``vtail`` is within 0.6 mV of its held level 6 ns after the step, but the modulation current
overshoots the idle level by about 0.1 mA and decays with a time constant of about 5 ns, and the
laser trails the held run by 0.38 mA at 5 ns and 20 µA at 16 ns. We expect the far end's common
mode through the centre tap, but no run has isolated it.

At fast both held runs of the write carry the same mean laser current to 2 µA, so the band is
0.053 µA. Before the leg clamps (cells of commit 594a2b2) the modulation current and ``vtail``
were settled 7 ns after the write back (within 0.05 µA and 0.01 mV), while the laser stayed 0.07
to 0.14 µA above the held run to the end of the window without decaying, and the write back
missed. With 4 µA legs the write and the write back had both missed at fast, 0.082 and 0.117 µA
from the held runs against bands of 0.066 and 0.057 µA.

To find the slow node, the bench's write deck and its held run at 63/0 were run at fast with
every node saved (``.save all`` added to the decks that ``python3 benches/blocks/bias_step.py
--corner fast --steps logic`` writes, schematic, cells of commit 594a2b2) and compared after the
same one-UI average as the bench. The differences from the held run 2, 8 and 16 ns after the
write back were:

.. list-table::
   :header-rows: 1

   * - Node
     - 2 ns
     - 8 ns
     - 16 ns
   * - laser current (µA)
     - -207.8
     - 0.111
     - 0.116
   * - bias DAC leg middle nodes ``src_a1`` to ``src_a5`` (mV)
     - -48
     - -39
     - -31
   * - bias DAC ``low_a`` (mV)
     - -4.34
     - -1.47
     - -0.94
   * - ``vcasc`` (mV)
     - 0.181
     - -0.215
     - -0.174
   * - pad A (mV)
     - 30.7
     - -0.021
     - -0.012
   * - centre tap ``ct`` (mV)
     - 38.2
     - -0.018
     - -0.012
   * - ``vtail`` (mV)
     - -0.97
     - 0.000
     - 0.000
   * - bias DAC leg gates and ``bgate`` (mV)
     - 0.017
     - 0.006
     - 0.004

The middle nodes of the legs that had been on were left about 25 mV below ground and recovered
with a time constant of about 30 ns. Their top devices, whose gates are at ground, leaked more
than in the held run, by 0.13 µA summed over the 62 LSB of legs at 8 ns and 0.09 µA at 16 ns,
and this current comes from pad A through the DAC's cascodes, as the laser's offset does. The
same pair of runs with ``reltol=1e-4`` gave the same laser offset (0.114 µA at 16 ns), so it is
not the solver's tolerance. ``vcasc`` moved by only 0.2 mV, and with the clamps in it moves the
same while the laser's offset goes, so the 50 ns divider is not what held the laser. With the
clamps the middle nodes follow the held run within 0.1 µV from 2 ns after the write back.

The write steps with the clamps (schematic, ``python3 benches/blocks/bias_step.py --corner CORNER
--steps logic``, commit e6d8245, 1,046 CPU seconds at fast and 1,087 at slow; typical with
``--steps all`` on the same cells, commit 0827a69, 1,418 CPU seconds, every bias pair also
passing):

.. list-table::
   :header-rows: 1

   * - Corner
     - Release to 29/62 (ns)
     - Back to idle (ns)
     - Write 63/0 to 29/62 (ns)
     - Write back (ns)
   * - slow
     - 6.15
     - 12.05
     - 9.90
     - 8.74
   * - typical
     - 4.54
     - 5.89
     - 8.86
     - 7.15
   * - fast
     - 3.47
     - 3.49
     - 15.90
     - 15.77

The write back at fast now settles, but late in its window, because the laser still wanders by
up to about 0.07 µA around the held run, on a band of 0.053 µA. The lane is not affected, because
at post code 3 the logic loads 63 and 0 both in idle and in data, so its release steps no code.
The outstage bench with the clamps reads ``stress_max_v`` = 0.7630 V at fast, VANODE 2.755 V
and 0 °C (schematic, ``python3 benches/outstage.py --corner fast --vanode 2.755 --temp 0``,
commit e6d8245, 158 CPU seconds), on ``xdrv_1.n4`` (Vds) in idle, against 0.7633 V from the same
command on commit 594a2b2.
The lane at slow with the clamps (schematic, ``python3 benches/model.py --corner slow --lane``,
commit e6d8245, 287 bits compared, no error, 1,023 CPU seconds) gives a junction eye of 2.120 mA
and 0.856 UI, 0.736 V as the whole lane's worst pair and 0.694 V for the IP's own cells, and
2.101 pJ/bit. The lane runs at bias code 0, where every clamp is on and holds its node still.

The lane at slow with the new DAC (schematic, ``python3 benches/model.py --corner slow --lane``,
commit e288bd0, 287 bits compared, no error) gives a junction eye of 2.133 mA and 0.848 UI, 0.736 V
as the whole lane's worst pair (a kit flop) and 0.695 V for the IP's own cells. These are the
figures of the sign-off run of commit fbf361e to the digits printed there, while the energy rises
from 2.02 to 2.040 pJ/bit with the DAC's new 0.26 mW at slow. The outstage bench (schematic) gives
0.7682 V at slow, VANODE 3.045 V and 85 °C (``python3 benches/outstage.py --corner slow --vanode
3.045 --temp 85``, commit 170863c), on ``xseg_main.n4`` (Vgd) at the start of the bias ramp, 0.1 mV
above the 0.7681 V in the table under Stress window, and 0.7573 V at fast, VANODE 3.045 V and 0 °C (``--corner fast --vanode
3.045 --temp 0``, commit 7f9ab65), on ``xsel_8.n1`` (Vgd) in data, where the sign-off run of
commit fbf361e printed 0.757 V for the worst of both rails and temperatures at fast.

Cascode bias and termination
----------------------------

``vcasc`` is 0.317 of VANODE from a resistor divider (39.6 kΩ and 18.4 kΩ) with 4 pF to absorb the
gate kicks, 0.87 V at slow, 0.92 V at typical and 0.97 V at fast. It follows the rail because the
pad's highest level does. The termination (``term``) is 87.5 Ω from each pad to a centre tap with
4 pF to ground, so RT is 175 Ω. With the replica balanced it carries no DC in data. RT was first
150 Ω, and with every resistor 15% low (127.5 Ω) the laser's share of the segment current fell
far enough to take the slow eye under 2.0 mA. A larger RT raises the laser's share and lowers
pad A in idle and at the laser's low level, so 175 Ω is a compromise between the slow eye and the
stack window (see Slow eye across the resistor spread).

Stress window
-------------

No FinFET terminal pair may see more than 0.77 V. The stack is designed for a pad window of 0.35
to 1.35 V at VANODE 3.045 V. The top of the window scales with VANODE at the other corners (1.22 V
at slow, 1.29 V at typical), because the cathode's highest level follows the rail. In a segment
the cascode takes the pad's swing and the switch sees only the cascode's source. The on cascode
must also sink its share of the full current with the pad at 0.35 V.

``benches/blocks/out_headroom.sp`` holds every segment on pad A at full modulation code and sweeps
both pads together, so the termination between them carries no current and each pad source reads
its own stack. It then repeats the sweep with the bias DAC at code 63 and the modulation DAC off.
The worst pairs over the window are (schematic,
``tools/crossed.py benches/blocks/out_headroom.sp CORNER``, before the segment bleed):

.. list-table::
   :header-rows: 1

   * - Corner
     - Current at 0.35 V / at 1.0 V
     - On cascode Vds (V)
     - Cascode Vgd (V)
     - Off switch Vds (V)
     - Off switch Vgd (V)
     - Bias cascode Vds, code 63 (V)
   * - slow
     - 0.918
     - 0.752
     - 0.524
     - 0.565
     - 0.562
     - 0.717
   * - typical
     - 0.954
     - 0.728
     - 0.570
     - 0.578
     - 0.612
     - 0.702
   * - fast
     - 0.941
     - 0.725
     - 0.616
     - 0.563
     - 0.594
     - 0.701

At code 63 the bias DAC sinks 2.81 to 2.95 mA at slow and 2.96 to 3.05 mA at fast over the
window. In the lane the 261 FinFETs of the first stage design stayed at or below 0.686 V at slow
and 0.752 V at fast, transients included, read from the raw files of the full-length lane runs
with the 400 µA ``vbias`` diode (``python3 benches/lane.py --corner slow`` and ``--corner fast``),
before the segment bleed and the predriver's idle changes. The
closest device at fast is the 1-fin device that holds the idle tail's gate low in the group of 1, whose gate-drain
pair sees VDD plus the kick from the idle tail's drain.

Outstage bench
--------------

``benches/outstage.py`` runs the stage and its far end through the codes and sequences that the
logic makes. The logic's outputs reach the stage through 1 kΩ, and main and post through 100 Ω
with 15 ps edges. In reset the serializer sends zeros, and in idle it runs, so the idle phases
carry alternating bits. One transient runs the whole sequence at post code 3 (the lane's) and
then at post code 10, the largest that the clamp allows:

.. list-table::
   :header-rows: 1

   * - Phase
     - Codes on the pins (mod, bias, post)
     - Case
   * - reset, then idle with bias 62 requested
     - 63, 0, 0
     - the floor, the sequencer's bias ramp, which the DAC never sees
   * - post code loaded in idle, 8 word clocks
     - 63, 0, P
     - the Taps phase: the tap selects switch with data running under the idle predrivers
   * - release into data
     - 29, 62, P
     - the largest bias code at the default target of 5.5 mA
   * - enable low (5 word clocks, post 0), reload, release at the clamp
     - 63, 0, P, then the clamp
     - the largest swing
   * - register write in data, and back
     - 29, 62, then the clamp
     - both codes stepping in one word clock with data running
   * - post write in data, 3 to 10 and back (post 3 only)
     - the clamp at each post code
     - every post group's select switching with data running
   * - idle with the post code kept, 2 word clocks
     - 63, 0, P
     - the return to idle of a time-out, which keeps the post code
   * - enable low, reload, release at the low-level limit
     - from the operating point
     - the laser's low level at 3.5 mA, the highest pad level in data
   * - enable low, reload, release onto alternating bits
     - 17, 63, P
     - the largest bias code of any register value (target 567)
   * - return to idle, 3 ns
     - 63, 0, 0
     - the floor coming back from the lowest modulation code while ``vtail`` settles

The holds are the logic's own: TapsHold of 8 word clocks between the post load and the release, 5
word clocks from enable low to the reload (the shortest path through the sequencer), and 2 word
clocks of a time-out's idle before enable low clears the post code. Shorter holds read the worst
release up to 1.9 mV low, so the bench refuses them. Each release and each return to idle steps
both codes in the same word clock as ``idle``. The long data phases start and end on 24 zeros and
hold the longest runs, single bits after runs and alternating bits. Operating points add the
steady data states of a run of equal bits that never ends at each post code. A second transient
ramps the supplies (see Power-up). The bench prints the laser, replica and pad ranges and the
worst pair of every phase, ``stress_powerup_v`` for the supply ramps and ``stress_max_v`` over
everything it ran.

The rows ``stress_output`` (typical, slow and fast, each at VANODE 2.755 and 3.045 V and at 0 and
85 °C), ``stress_output_crossed`` (every process with VDD 0.665 V, VANODE 3.045 V, resistors 15%
high, at 0 and 85 °C) and ``stress_output_r_high`` (fast with every resistor 15% high, both rails
and temperatures) take ``stress_max_v`` (at most 0.77 V). Their figures are in Results.

Run time
~~~~~~~~

The data transient takes its largest time step at 10 ps, and the supply transient at 10 ns
(retried at 5 and 2.5 ns if the solver stalls where the laser diode turns off). Both let device
currents converge to 1 nA (``abstol=1e-9``) rather than ngspice's 1 pA, and every run of the
bench tries the sparse solver before KLU. Under KLU the steady operating points at
``ff_stack_0c`` and the data transient at slow, VANODE 2.755 V and 85 °C failed twice before the
sparse retry passed, which cost 248 and about 60 CPU seconds.

The supply transient runs first. At the end of its first hold with every supply up, the stage
is in exactly the state in which the data transient starts (reset, idle, modulation 63, bias 0,
data low), so its node voltages go into the data deck as ``.nodeset`` lines. The data
transient's operating point then converges without gmin stepping at all 18 points, where it took
about 2,700 Newton iterations of gmin stepping (about 8 CPU seconds) from a cold start.

Every point of the two stress rows was run with the bench before these settings (commit 0f7a438)
and with the bench of commit 20c5ea3 on the same cells, each as ``python3 benches/outstage.py
--corner CORNER --vanode V --temp T`` or the ``tools/crossed.py`` command above (schematic). Every
point gives the same ``stress_max_v`` within 0.1 mV, on the same worst pair. The CPU seconds are
the user time of the whole command:

.. list-table::
   :header-rows: 1

   * - Point
     - ``stress_max_v``, before / after (V)
     - Worst pair
     - CPU s, before / after
   * - typical, 2.755 V, 0 °C
     - 0.7280 / 0.7280
     - ``xdrv_1.n2`` (Vgd)
     - 149 / 159
   * - typical, 2.755 V, 85 °C
     - 0.7268 / 0.7268
     - ``xdrv_1.n2`` (Vgd)
     - 177 / 140
   * - typical, 3.045 V, 0 °C
     - 0.7262 / 0.7262
     - ``xdrv_1.n2`` (Vgd)
     - 149 / 151
   * - typical, 3.045 V, 85 °C
     - 0.7251 / 0.7250
     - ``xsel_main.n19`` (Vgd)
     - 148 / 143
   * - slow, 2.755 V, 0 °C
     - 0.6891 / 0.6891
     - ``xsel_main.n19`` (Vgd), ``xsel_main.n21`` (Vgd)
     - 145 / 151
   * - slow, 2.755 V, 85 °C
     - 0.6890 / 0.6890
     - ``xsel_main.n19`` (Vgd)
     - 207 / 140
   * - slow, 3.045 V, 0 °C
     - 0.6891 / 0.6891
     - ``xsel_main.n19`` (Vgd), ``xsel_main.n21`` (Vgd)
     - 161 / 152
   * - slow, 3.045 V, 85 °C
     - 0.6881 / 0.6881
     - ``xmod.n5`` (Vgd)
     - 167 / 125
   * - fast, 2.755 V, 0 °C
     - 0.7606 / 0.7606
     - ``xsel_8.n13`` (Vgd), ``xsel_main.n13`` (Vgd)
     - 169 / 123
   * - fast, 2.755 V, 85 °C
     - 0.7611 / 0.7611
     - ``xsel_main.n13`` (Vgd)
     - 165 / 135
   * - fast, 3.045 V, 0 °C
     - 0.7606 / 0.7606
     - ``xsel_main.n13`` (Vgd)
     - 151 / 146
   * - fast, 3.045 V, 85 °C
     - 0.7612 / 0.7612
     - ``xsel_main.n13`` (Vgd)
     - 149 / 142
   * - ``tt_stack_0c``
     - 0.6893 / 0.6893
     - ``xdrv_1.n2`` (Vgd)
     - 145 / 161
   * - ``tt_stack_85c``
     - 0.6889 / 0.6889
     - ``xsel_main.n19`` (Vgd), ``xsel_main.n21`` (Vgd)
     - 143 / 137
   * - ``ss_stack_0c``
     - 0.6891 / 0.6891
     - ``xsel_main.n19`` (Vgd), ``xsel_main.n21`` (Vgd)
     - 154 / 141
   * - ``ss_stack_85c``
     - 0.6881 / 0.6881
     - ``xmod.n5`` (Vgd)
     - 174 / 141
   * - ``ff_stack_0c``
     - 0.7004 / 0.7004
     - ``xseg_main.n7`` (Vds), ``xseg_main.n9`` (Vds)
     - 410 / 131
   * - ``ff_stack_85c``
     - 0.6974 / 0.6974
     - ``xseg_main.n7`` (Vds), ``xseg_main.n9`` (Vds)
     - 174 / 115
   * - mean
     -
     -
     - 174 / 141

The mean fell by a fifth, most of it at ``ff_stack_0c`` and at slow, 2.755 V, 85 °C, where the
retries are gone. The aim of 60 CPU seconds a point is not met.

On the cells of commit 0c414ba the supply transient set the floor. Its 18.5 µs at 2 ns were
9,334 time points of about 2.4 Newton iterations each, and an iteration cost about 3 ms, 88% of
it in the models of the 329 FinFETs. Larger steps cost more, not less, because each point then
needed more iterations, and above 2 ns a tap-select inverter's output again settled over VDD in
the holds. The holds could not be shortened either: at fast and 85 °C some node (``vtail``,
``ap_b`` of a tap select or an idle gate of the predriver) was still more than 0.2 mV from its
final level at least 370 ns into every 0.5 µs hold, and within the last 20 ns in ten of the
twelve.
The settings tried at fast, VANODE 2.755 V and 85 °C, on the decks of the bench of commit 0c414ba
run alone with the options changed (CPU seconds vary by about 15% with the machine's load, so the
Newton iterations are given where ngspice counted them):

.. list-table::
   :header-rows: 1

   * - Transient, setting
     - Worst pair (V)
     - Time points
     - Newton iterations
     - CPU s
   * - supply, gear, 2 ns (the bench before)
     - 0.7356, ``xsel_8.n16`` (Vds)
     - 9,334
     -
     - 81
   * - supply, gear, 2 ns, 1 nA
     - 0.7357, ``xsel_8.n16`` (Vds)
     - 9,334
     - 22,461
     - 65
   * - supply, gear, 2 ns, 1 nA, ``reltol=2e-3``, 10 µV
     - 0.7356, ``xsel_8.n16`` (Vds)
     - 9,334
     - 21,997
     - 69
   * - supply, trapezoidal, 2 ns
     - 0.7354, ``xbias.n4`` (Vgd)
     - 9,334
     -
     - 94
   * - supply, trapezoidal, 10 ns
     - 0.7421, ``xsel_8.n4`` (Vgs)
     - 1,980
     -
     - 97
   * - supply, gear, 5 ns
     - 0.7420, ``xsel_8.n16`` (Vds)
     - 3,786
     -
     - 99
   * - supply, gear, 5 ns, 1 nA
     - 0.7418, ``xsel_8.n16`` (Vds)
     - 3,790
     - 24,904
     - 89
   * - supply, backward Euler, 5 ns
     - 0.7425, ``xsel_8.n16`` (Vds)
     - 3,858
     - 43,372
     - 167
   * - data, gear, 10 ps (the bench before)
     - 0.7611, ``xsel_main.n13`` (Vgd)
     - 5,356
     - 19,508 (2,729 in the operating point)
     - 85
   * - data, gear, 10 ps, 1 nA
     - 0.7611, ``xsel_main.n13`` (Vgd)
     - 5,356
     - 18,328 (2,729 in the operating point)
     - 75
   * - data, gear, 10 ps, ``reltol=2e-3``
     - 0.7611, ``xsel_8.n19`` (Vgd)
     - 5,057
     -
     - 66
   * - data, trapezoidal, 10 ps
     - 0.7642, ``xdrv_1.n9`` (Vds)
     - 5,082
     -
     - 70
   * - data, gear, 20 ps
     - 0.7691, ``xmod.n41`` (Vgd)
     - 4,016
     -
     - 73

A looser ``reltol`` moved the data transient's worst pair to another device, and the
trapezoidal rule and 20 ps steps raised it by 3 and 8 mV on pairs that no finer run shows, so
none of them was taken.

Against a run at 1 ps (``python3 benches/outstage.py --corner fast --vanode 2.755 --temp 0
--step 1e-12``, commit 5ad3e46, 417 CPU seconds, 39,530 points in the data transient), the 10 ps
run at the same point reads 0.7607 V against 0.7574 V, 3.3 mV high. The difference lies in the
tap selects' input kicks in idle (0.7606 against 0.7574 V). The phases in data move by 0.1 to
1.6 mV, and the reset state reads 3.2 mV lower at 10 ps (0.7412 against 0.7444 V on a tap-select
node just over VDD). The coarse step therefore overstates the worst pair at this point, but it
does not hold it within 1 mV of the fine run.

Supply ramps at 10 ns
~~~~~~~~~~~~~~~~~~~~~

On the present cells no tap-select inverter settles over VDD at large steps, so the supply
transient now takes 10 ns. It then has 1,939 time points of 2.4 Newton iterations each, against
9,334 points of 2.1 iterations at 2 ns. At all 18 points of the two stress rows, and at typical
with 2.9 V and 25 °C, every pad level and worst pair that the bench prints, ``stress_powerup_v``
and ``stress_max_v`` stay within 0.1 mV of the bench at 2 ns, and no tap-select inverter output
rises more than 1.6 mV over VDD (fast, 85 °C, both rails). Where several devices tie at VDD or at
the level of ``iref``, a phase's worst pair can be named on another of them. Steps of 20 ns moved
the printed figures by up to 0.3 mV and were not taken. The forbidden orders take the same step,
and at fast, 3.045 V and 0 °C they read 1.7822 V at 10 ns against 1.7817 V at 2 ns, both on
``xseg_main.n1`` (Vgd) as VANODE falls after VDD (``--forbidden``, commit e3c0789, with
``--power-step 2e-9`` for 2 ns). The cells have changed since the table under Power-up.

The cells of commit d17cae5, which differ from the present ones only in the modulation DAC's
legs and the bias DAC's leg clamps, still show the artifact at 10 ns. At fast, VANODE 2.755 V
and 85 °C they read ``stress_powerup_v`` = 0.7492 V at 10 ns and 0.8268 V at 20 ns, against
0.7356 V at 2 ns, each on ``xsel_8.n16`` (Vds) after VANODE up (schematic, ``python3
benches/outstage.py --corner fast --vanode 2.755 --temp 85 --power-step S`` on the tree of
commit d17cae5).

A change of the cells could bring the artifact back, so the bench checks the supply transient
against the data transient's operating point. At the end of each order's hold after VANODE up
the stage sits in the data transient's first state, whose operating point is a DC solution, so
over the last 100 ns of both holds no node may lie more than 1 mV from it. The bench prints the
largest distance and stops with an error above 1 mV. The check reads:

.. list-table::
   :header-rows: 1

   * - Cells, step of the supply transient
     - Largest distance (mV), node
   * - present cells, 10 ns, worst of the 19 points
     - 0.149, ``xseg_8.mid_b`` (slow, 3.045 V, 85 °C)
   * - present cells, 2 ns, the same point
     - 0.166, ``xseg_main.mid_b``
   * - commit d17cae5, 2 ns
     - 0.32, ``xsel_8.ap_b``
   * - commit d17cae5, 10 ns
     - 9.8, ``xsel_8.ap_b``
   * - commit d17cae5, 20 ns
     - 92, ``xsel_8.ap_b``

The holds stay at 0.5 µs. At slow, 3.045 V and 85 °C the node under a segment cascode
(``xseg_main.mid_b``) is still up to 14 mV from its operating point in the last 400 ns of the
hold after VANODE up, and in the holds after a supply has fallen the floating nodes are still
moving at the hold's end.

The data transient is unchanged. At fast, 2.755 V and 0 °C half of its 5,511 time points are
shorter than the 10 ps limit, set by the truncation error at the 15 ps data edges, and 257 more
were rejected by it. The settings tried on it either moved a printed figure or saved nothing.
``reltol=2e-3`` and ``trtol=14`` each saved 11 to 13% of the Newton iterations and moved pad
levels and worst pairs by up to 2.5 mV, and ``vntol=1e-5`` saved 3% and moved them by 0.2 mV.
``itl4=30`` changed nothing, so no step there is rejected by the iteration limit. The calibration
and steady operating points take under 3 CPU seconds together, and a ``.nodeset`` from the supply
transient did not spare them gmin stepping, because their data and idle levels differ from reset.

The runs were ``python3 benches/outstage.py --corner CORNER --vanode V --temp T`` and, for
``ff_stack_85c``, the ``tools/crossed.py`` command above (schematic). Before is commit 5c8d345,
which differs from its parent only in printing each run's CPU seconds, and after is commit
e3c0789. Both ran on one machine, side by side three at a time, so their CPU seconds compare with
each other but not with the tables above. Each run's CPU seconds are those of its ngspice process,
and the last column is the user time of the whole command:

.. list-table::
   :header-rows: 1

   * - Point
     - ``stress_max_v`` / ``stress_powerup_v`` (V), the same before and after
     - Supply transient, CPU s, before / after
     - Data transient, CPU s, before / after
     - Calibration and steady, CPU s, before / after
     - Command, CPU s, before / after
   * - typical, 2.9 V, 25 °C
     - 0.7272 / 0.7009
     - 29.1 / 6.8
     - 22.4 / 23.2
     - 3.4 / 3.4
     - 55.9 / 34.2
   * - slow, 3.045 V, 85 °C
     - 0.6877 / 0.6654
     - 29.1 / 7.0
     - 22.2 / 22.2
     - 2.8 / 2.9
     - 54.7 / 32.8
   * - fast, 2.755 V, 0 °C
     - 0.7630 / 0.7359
     - 28.7 / 6.8
     - 24.0 / 23.9
     - 2.7 / 2.8
     - 56.2 / 34.2
   * - fast, 3.045 V, 85 °C
     - 0.7612 / 0.7354
     - 28.5 / 6.7
     - 23.1 / 22.7
     - 2.2 / 2.1
     - 54.7 / 32.3
   * - ``ff_stack_85c``
     - 0.6974 / 0.6653
     - 28.8 / 6.7
     - 23.5 / 23.1
     - 2.1 / 2.0
     - 55.1 / 32.5
   * - mean of the 19 points
     -
     - 29.1 / 6.9
     - 23.7 / 23.3
     - 2.8 / 2.8
     - 56.4 / 33.9

Both figures are the same before and after at all 19 points. A point now costs 40% less, and
the data transient takes 69% of it. With the sign-off's planted fault that leaves the segment
bleed without its bias, ``ff_stack_85c`` still reads ``stress_max_v`` = 0.8389 V on commit
e3c0789.

Mismatch
~~~~~~~~

``--seeds 12`` runs the whole bench once for each of 12 fixed seeds, with ``delvtrand`` on
every FinFET (10 mV per fin, scaled by 1/sqrt(fins × m), ``pavdrive.mismatch``), and prints the
worst over the seeds and its seed. At fast, VANODE 2.755 V and 0 °C, the point whose data
transient is the closest of the locked rows, the bench prints ``stress_max_v`` = 0.7690 V at
seed 11, on ``xdrv_1.n4`` (Vds) in idle at 22.78 ns, against 0.7630 V without mismatch
(``python3 benches/outstage.py --corner fast --vanode 2.755 --temp 0 --seeds 12``, schematic, the
cells of commit e6d8245 with the 8 µA modulation legs and the bias DAC's leg clamps, 1,737 CPU
seconds). Seeds 4, 6 and 10 read 0.7645, 0.7636 and 0.7651 V on the same predriver node, and the
other eight lie between 0.7606 and 0.7620 V on that node or on the tap selects' input kicks.
The worst seed keeps 1.0 mV to the limit. The same run with 4 µA legs (commit 5f875b5) gave
0.7665 V at seed 11, and with 2 µA legs every seed read 0.7605 to 0.7612 V, so each doubling of
the modulation DAC has taken 2.5 to 5 mV of this margin on that predriver node.

Power-up
--------

Every current of the floor comes from ``iref``. Without it the DACs sink nothing, both pads rise
to the laser's dark level of about 2.16 V at VANODE 3.045 V, and the segment cascodes see over
1 V. Holding the floor without ``iref`` would need a second reference inside the stage, so the
floor is protected by the order of the supplies instead. The rule is:

- VDD, ``iref`` and reset are up before VANODE rises, in any order among themselves.
- VANODE is down before VDD or ``iref`` falls.

The second transient of the outstage bench runs every order that the rule permits, one after the
other: VDD, ``iref``, VANODE up and VANODE, VDD, ``iref`` down, then ``iref``, VDD, VANODE up and
VANODE, ``iref``, VDD down. Each supply ramps in 1 µs and holds for 0.5 µs. A microsecond is
faster than any regulator's start and still slow against the 50 ns of the ``vcasc`` divider.
Reset is held throughout, so the logic's outputs follow VDD through 1 kΩ: ``idle`` high, the
modulation code 63 and the bias code 0. The run prints ``stress_powerup_v``. With ``--forbidden``
the bench runs two orders that break the rule instead and prints their stress as information:

.. list-table::
   :header-rows: 1

   * - Order (up; down)
     - Pads, highest (V)
     - Worst pair (V)
   * - ``iref`` late: VDD, VANODE, ``iref``; ``iref``, VANODE, VDD
     - 2.161
     - 1.228 (``xseg_1.n1``, Vds, as ``iref`` comes up)
   * - VDD late: ``iref``, VANODE, VDD; VDD, VANODE, ``iref``
     - 2.158
     - 1.686 (``xseg_main.n1``, Vgd, VANODE falling after VDD)

These are ``python3 benches/outstage.py --corner fast --vanode 3.045 --temp 0 --forbidden``
(schematic, commit 5ad3e46). The permitted orders give ``stress_powerup_v`` in the tables above,
at most 1 mV over VDD at every point, on a gate of the bias DAC (0.666 V at slow, 0.701 V at
typical, 0.736 V at fast).

Slow eye across the resistor spread
-----------------------------------

Every resistor of the IP spreads together, and the slow corner puts them 15% high. With them 15%
low the lane lost about 7% of its slow eye, which the first design could not spare (1.965 mA
against 2.122 mA). ``make eye-budget`` (``benches/blocks/eye_budget.py``) splits the slow eye at
both resistor points into the far end's share, the stage's pad capacitance, the predriver and
the post code. It drives the far end with ideal segments (15 ps edges, post code 3, the DAC's
measured full scale) with and without the stage's 56 fF a pad, and builds the model eye from the
stage's own DAC and pulse runs, as the lane bench does. A last model run holds the predriver's
loads at the high point while the rest of the stage sits at the low one. Schematic, slow (SS,
0.665 V, 85 °C, VANODE 2.755 V, capacitors 15% high), 381 PRBS7 bits, commit 079e0e2 for RT
175 Ω and 6.25 kΩ loads and ``--termination 150 --predriver-load 5k/mult`` for the first design:

.. list-table::
   :header-rows: 1

   * - Item
     - RT 150 Ω, 5 kΩ: R +15%
     - R −15%
     - RT 175 Ω, 6.25 kΩ: R +15%
     - R −15%
   * - Laser's share of the segment current at DC / at 8 GHz
     - 0.367 / 0.237
     - 0.300 / 0.209
     - 0.403 / 0.250
     - 0.333 / 0.223
   * - Full scale at code 63, pads held at 1.0 V (mA)
     - 11.259
     - 11.319
     - 11.230
     - 11.273
   * - Eye of ideal segments (mA)
     - 2.477
     - 2.381
     - 2.489
     - 2.439
   * - The same with the stage's pad capacitance (mA)
     - 2.421
     - 2.310
     - 2.424
     - 2.392
   * - Model eye of the transistor stage, post 3 (mA)
     - 2.132
     - 2.012
     - 2.132
     - 2.112
   * - Model eye with the predriver's loads at R +15% (mA)
     -
     - 2.066
     -
     - 2.132
   * - Model eye at post 2 / post 4 (mA)
     - 2.081 / 2.125
     - 2.000 / 1.878
     - 2.069 / 2.195
     - 2.072 / 2.035
   * - Whole transistor lane, post 3 (mA)
     - 2.122
     - 1.965
     - 2.110
     - 2.069

The lane's rows are the clean-clone sign-off run of commit 245ecba for the first design and
``signoff sim signoff/pavdrive.toml lane --corner slow --at rscale=0.85,1.15`` on the cells of
commit 079e0e2 for the second, 287 bits each with no error.

In the first design the resistors' 30% swing cost 157 µA of the lane's eye, 120 µA of it in the
model. With ideal segments the far end's share alone costs 96 µA, and the stage's capacitance
15 µA more at the low point, where the smaller termination leaves the pads more exposed. The
transistor stage filters the edges anyway, so in the model the termination and the capacitance
together cost 66 µA. The predriver cost the other 54 µA, because its loads set its swing, and a
swing 15% smaller no longer steered the segments fully at SS and 85 °C. The last 37 µA lie between
the model and the lane. The modulation DAC was not short: its full scale at slow is 11.26 to
11.32 mA with the pads at 1.0 V, above the 11 mA that the mean-current target allows, since the
replica of an on switch over the ``vtail`` diode (design review row 21). The post code is not a
lever, because post 3 gives the largest eye at the low point in both designs.

RT went to 175 Ω and the predriver's loads to 6.25 kΩ. The model's loss between the two points
falls from 120 to 20 µA, of which the predriver takes 19 µA, and the lane's from 157 to 40 µA,
while the high point keeps its eye. With ideal segments the far end's share still costs 50 µA,
which the stage's own edges hide.
The larger RT raises the laser's share at RT 15% high from 0.367 to 0.403, so the logic's code
clamp now takes a 0.405 split (see the logic document, section Modulation clamp and bias code).
At full modulation and post 3 the clamp still allows code 63 with bias 0 at the default target,
so the lane's codes are unchanged. It costs the stack window about 35 mV at the low pad. At slow,
85 °C and VANODE 2.755 V pad A sits at 0.390 V in idle against 0.423 V before, and at 0.420 V at
the laser's low level in data
(``python3 benches/outstage.py --corner slow --vanode 2.755 --temp 85``, schematic, commit
079e0e2). The larger predriver swing raised the outstage bench's worst pair at FF, VDD 0.665 V,
VANODE 3.045 V, 0 °C and resistors 15% high from 0.701 to 0.717 V (``tools/crossed.py
"python3 benches/outstage.py" ff_stack_0c --command``), and at fast, 85 °C and VANODE 2.755 V it
reads 0.762 V against 0.764 V before.

Pad capacitance budget
----------------------

The far end allows 150 fF of pad and ESD on each pad (172 fF at slow, where capacitors are 15%
high). The stage adds the drain capacitance of every segment cascode and of the bias DAC's pad
cascode on each pad, whether or not they conduct, and this capacitance sits directly on the
fastest node of the link. The cascodes are therefore sized for capacitance as well as headroom.
The segment cascodes are 24 slvt fins. The lower threshold buys back the headroom that 64 lvt fins
gave, and 16 fins lose current at the low pad (0.35 V), which costs more eye than the capacitance
saves. The bias DAC's pad cascode is 256 slvt fins, the smallest that stays below 0.77 V at code 63.

``benches/blocks/out_padcap.sp`` leaves the termination open and reads the capacitance on pad A from
1 to 8 GHz, with every segment steered away from pad A and then towards it (schematic, slow,
``tools/crossed.py benches/blocks/out_padcap.sp slow``):

.. list-table::
   :header-rows: 1

   * - Design
     - Pad A, segments off (fF)
     - Pad A, segments on (fF)
   * - 64 lvt fins a segment cascode, 512 fins in the bias DAC
     - 123 to 124
     - 128
   * - 24 slvt fins a segment cascode, 256 fins in the bias DAC
     - 53
     - 59

Results
-------

All figures are schematic simulations at the three corners of the project (post code 3,
modulation code 63, bias code 0 unless stated). The block testbench figures below were made
before the segment bleed and the predriver's idle changes and were not run again. The bleed costs
about 2% of the swing.

The block testbench ``benches/blocks/out_tran.sp`` drives the stage with PRBS7 from 100 Ω sources,
post one UI behind main, into the far-end model, and reads the junction eye over about 110 bits
(``tools/crossed.py benches/blocks/out_tran.sp CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye height (mA)
     - Laser mean in data (mA)
     - Laser in idle (mA)
     - Pad A range (V)
   * - slow
     - 2.170
     - 5.44
     - 7.20
     - 0.40 to 0.90
   * - typical
     - 2.265
     - 5.50
     - 7.31
     - 0.53 to 1.02
   * - fast
     - 2.336
     - 5.72
     - 7.44
     - 0.65 to 1.12

The modulation DAC's full scale at code 63 with both pads at 1.0 V
(``tools/crossed.py benches/blocks/out_fullscale.sp CORNER``) is 11.02 mA at typical,
10.99 mA at slow and 11.46 mA at fast. The DAC testbench ``benches/blocks/out_dac.sp`` finds every
step of the modulation code at least 169 µA and every bias step at least 43 µA at all three
corners, so both DACs are monotonic. Without the replica switch and with the stage's first
sizes it was 11.42, 10.85 and 12.02 mA.

The whole transistor lane at slow (``python3 benches/lane.py --corner slow --bits 254``) compared
271 bits with no error. The junction eye is 1.907 mA high and 0.724 UI wide, so it misses the
specification's 2.0 mA at slow. The run took 4.24 CPU seconds a bit. The same stage gives 2.178 mA
in the block testbench. We expect the difference to lie in the lane's serializer and muxes at
slow, which feed the tap selects with slower and less regular edges than the testbench's
sources, but no run has isolated it. Three lane attempts with successive DAC designs gave 1.873,
1.907 and 1.924 mA. The last of them still had a 128-fin second cascode in the bias DAC, which
compressed the bias DAC at slow. The 256-fin device of the final design costs 0.9% of the lane
eye.

With the 400 µA ``vbias`` diode the same lane at slow
(``python3 benches/lane.py --corner slow``, 317 bits compared, no error) gives a 1.905 mA eye,
0.720 UI wide. Before the change it gave 1.808 mA. Split at 13.5 ns with the same sampling phase,
the two halves of the compare window give 1.908 and 1.934 mA (1.808 and 1.924 mA before). The
remaining shortfall of 0.095 mA is therefore mostly in the settled eye. The small gap between the
halves follows ``vtail``, which steps up by about 0.9 mV at the release of idle and settles with
a time constant of about 5 ns.

The shortfall was in the tap selects. They first passed main and post through transmission gates
straight to their output inverters, so main carried the pass gate, mux node and inverter of every
slice on the main tap (29 at post code 3) and post only 3. At slow the mux4 that drives main then
reached 0.55 V on a 010 pattern while post swung rail to rail. With an inverter on every
tap-select input the slow lane (``python3 benches/lane.py --corner slow --bits 270``, 287 bits
compared, no error) gives 2.130 mA and 0.848 UI, against 1.909 mA and 0.716 UI before.

With the segment bleed, the 6-fin idle tail and the one-unit N7 and 8 fF idle capacitor of the
predriver, the slow lane (``python3 benches/model.py --corner slow --lane``, commit 77be97e, whose
stage is that of 2421409; 287 bits compared, no error) gives 2.114 mA and 0.852 UI, against
2.0 mA and 0.6 UI. The same run before the bleed and the idle capacitor (commit 6fc924f, with the
6-fin idle tail) gave 2.149 mA and 0.852 UI, so the bleed costs 0.035 mA (1.6%) of the slow eye.
The energy rises from 2.023 to 2.069 pJ/bit. The lane took 4.30 CPU seconds a bit.

A short lane run at fast (``python3 benches/lane.py --corner fast --bits 20``, 38 bits compared, no
error) gives a 2.35 mA eye. The full-length lane at fast with the 400 µA ``vbias`` diode
(``python3 benches/lane.py --corner fast``, 318 bits compared, no error) gives 2.318 mA and
0.900 UI.

The lane's 1 ps time step is fine enough for the eye. At slow with ``--bits 60`` (77 bits
compared, the design before the replica switch), the eye is 1.937 mA at a 1 ps step and 1.951 mA
at 0.5 ps (``--step 0.5e-12``), 0.7% apart.
