Output stage
============

The output stage steers the modulation current between two pads. Pad A drives the laser's cathode
through its module trace, and pad B drives a dark replica of the laser through an identical trace,
so the pair stays balanced and the anode rail sees a nearly constant load. The stage is the SPICE
subcircuit ``outstage`` over seven xschem leaf cells. It contains 32 equal segments in five groups,
a tap select and a CML predriver for each group, the modulation and bias current DACs, the cascode
bias and the back termination.

====================== ========= ===================================================
Port                   Direction Use
====================== ========= ===================================================
``main``, ``mainb``    in        current bit from the main ``mux4``, complementary
``post``, ``postb``    in        previous bit from the post ``mux4``, complementary
``mod5`` to ``mod0``   in        modulation code from the logic, MSB first
``bias5`` to ``bias0`` in        bias code from the logic, MSB first
``tap3`` to ``tap0``   in        post code, one bit for each post group (8, 4, 2, 1)
``idle``               in        ``tx_idle`` from the logic, high in reset and idle
``iref``               in        100 µA reference current into the stage
``pada``, ``padb``     out       pads to the laser's and the replica's traces
``vanode``             supply    laser anode rail, 2.9 V ±5%, for the cascode bias
``vdd``, ``vss``       supply    core supply, 0.7 V ±5%, and ground
====================== ========= ===================================================

Segments and tap groups
-----------------------

A segment (``txseg``) is a steering pair under two cascodes, over its own tail. The tail is two
stacked lvt devices of 96 fins gated by ``vtail`` from the modulation DAC, and carries 1/32 of the
modulation current, about 0.35 mA at full scale. The switches are 36-fin slvt devices and the
cascodes 24-fin slvt devices with their gates on ``vcasc``, so each pad sees one cascode drain for
each segment and nothing else of it.

Under each cascode a bleed of two stacked 1-fin lvt devices draws a few µA to ground while that
side's switch is off. The upper device takes the other side's switch gate, and the lower one is
gated by ``vtail``, which sets the current. Without the bleed only leakage would set the drain of
an off switch, which then rises above ``vcasc`` in a long run of equal bits and in idle. The off
pad carries the bleed too, which costs a little swing.

The segments are grouped as 17 + 8 + 4 + 2 + 1. The group of 17 always carries the main bit. Each
of the other groups carries the main bit, or the inverted post bit when its tap bit is set, so post
code k puts k segments on the post tap (Post-cursor de-emphasis). The main group's tap select has
its select tied low but still takes the post inputs, so that main and post see the same load and
delay.

A group is one instance of each cell with a ``mult`` parameter (``Xseg_main ... txseg mult=17``).
Every device inside carries ``m={mult}``, because ngspice ignores an instance ``m=`` on a
subcircuit call for OSDI devices, and the netlister gives the cell mult times the wire load of one
copy on each net.

Tap select and predriver
------------------------

The tap select (``tapsel``) is a CMOS 2:1 mux of the two complementary bit pairs. Each of its four
inputs drives a 2-fin inverter, and 1-fin transmission gates pass the chosen pair to two 2-fin
output inverters. The input inverters keep the pass gates off the serializer's nets, so each of
``main``, ``mainb``, ``post`` and ``postb`` carries 32 inverter gates at any post code. With 1 fin,
a post-code load on a data edge kicks their output over VDD through the pass gate.

The predriver (``predrv``) is a CML stage with 6.25 kΩ/mult loads. Its data pair (8 slvt fins a
slice) stands on a lower pair of 12-fin lvt idle switches over one tail of 24 lvt fins gated by
``vbias``. One idle switch passes the tail to the data pair, and the other passes it through a copy
of the data switch, whose gate is on VDD, into ``outn`` alone. In idle every segment therefore sits
on pad A with the gate levels of a run of ones, the two outputs never sit at VDD together, and
their common mode stays put across the idle edges. Each idle gate turns on through a 1-fin pmos
into 20 fF a slice (about 0.2 ns) and off through 80k/mult (about 1.6 ns). The tail is handed over
make before break, and the pads move over some hundreds of picoseconds at each idle edge. A faster
handover at the release rides the post groups' high gates over VDD.

The swing holds its value over the resistor spread. ``vbias`` comes from a replica in the
modulation DAC cell, a quarter slice made of 25 kΩ, a 2-fin data switch, a 3-fin idle switch and
a 6-fin tail. An error amplifier holds the replica's output at 0.33 VDD, set by a resistor
divider. The loads and the replica are resistors of the same kind, so I·R is 0.67 VDD at every
resistor value and the swing follows VDD. The amplifier is a five-transistor stage with an slvt
pmos pair and a 10 µA tail mirrored from the reference, and the 1 pF on ``vbias`` is its dominant
pole. The device sizes come from the headroom at SS and VDD 0.665 V with every resistor 15% low,
where the outputs' low level leaves about 0.22 V for the data switch, idle switch and tail.

Modulation DAC
--------------

The modulation DAC (``idac_mod``) takes ``iref`` into a stacked nmos diode of 50 fins, mirrors
40 µA into a stacked pmos diode and switches six binary pmos legs of 8 µA an LSB into the ``vtail``
diode, 504 µA at code 63. Each leg is a stacked mirror under a series switch driven by its bit's
inverter. The ``vtail`` diode is two stacked 148-fin lvt devices against the 32 × 96 fins of the
segment tails, which sets the full scale near 11 mA, and ``vtail`` carries 4 pF against the kicks of
the tail nodes.

A 20 nm device's current follows its drain voltage, and every mirror in the chain sees a lower
drain voltage on its output than on its diode at slow and a higher one at fast. The largest step
is at the segment tail, whose drain is VDD less an on switch's gate-source voltage. A 32-fin slvt
device with its gate on VDD is therefore placed between ``vtail`` and the diode drain as a
replica of an on switch, so the diode drain follows VDD as the tails' do. The correction is steep
in the replica's size, so the replica keeps its ratio to the diode.

The DAC has no idle input and follows its code at all times. The logic drives code 63 in reset and
at the idle pair (63/0), and walks the codes one at a time (Logic, Code walk), because ``vtail``
follows a new code far more slowly than a bias leg switches. At slow it closes on a new code with a
time constant of about 1.4 ns (bias step testbench, schematic, commit 0a0104f).

Bias DAC
--------

The bias DAC (``idac_bias``) sinks 0 to about 3 mA from each pad. Its three upper bits drive seven
unary legs of 8 LSB through a thermometer decoder, and its three lower bits drive binary legs of
1, 2 and 4 LSB, so a step of the code walk only switches legs on or only switches them off
(Logic, Code walk). Each leg has one side for each pad, two stacked lvt devices with 24 fins an
LSB. The lower device is always on from the DAC's gate node ``bgate`` and holds the leg's middle
node at ground while the leg is off, and only the upper gate switches: a pass device of one slvt
fin an LSB joins it to ``bgate`` (about 0.32 V is all its drive, and lvt fins were too slow), and
a pull-down of one lvt fin an LSB holds it at ground.

The decoder uses inverters and transmission gates only, because NAND and NOR stacks left a middle
node that reached 0.781 V at fast. Each leg's off node carries a capacitor (5 to 6 fF) that
matches the legs' delays and filters a code bit up to 10 ps early or late, so every leg switches
about 0.17 ns (on) and 0.09 ns (off) after its code edge at typical. ``bgate`` is a diode of 8 LSB
legs fed 370 µA by an 18.5:1 pmos mirror from a 20 µA copy of ``iref``, with 1 pF on it, and dips
about 0.6% when a unary leg switches on. The legs sink from each pad through a 256-fin slvt
cascode gated by ``vcasc`` and a 256-fin lvt cascode gated by VDD, with a 2 µA bleed under the
pair that keeps the stack biased at code 0. The full scale at code 63 is 2.87 mA at slow,
2.99 mA at typical and 3.15 mA at fast (Results).

``python3 benches/biasstep.py`` runs the DAC alone, with pad A held at 0.42 V and pad B at
1.26 V, through every single-LSB walk up and down and the walks from 0 to 63 and back, each code
change a step of the logic's bias path held 4 ns. It prints ``bias_glitch_ua``, the largest
excursion of either pad's current outside the interval of that step's two settled values, held
by a row of the project's own at 95 µA (two LSB). The worst step is 55 to 63, where the last
unary leg switches on and ``bgate`` dips. The code bits must reach the DAC within about 30 ps of
each other: with the rising bits 15 ps late and the falling ones 15 ps early the walk stays within
56 µA at fast, and at 20 ps each way it reads 263 µA. The worst dip comes 0.15 to 0.2 ns after a code
edge, so the deck forces a time point every 5 ps over the 300 ps after each edge. The binary DAC
of commit 34a26bd read 937 µA at slow and 1,262 µA at fast on the same bench (schematic).

Cascode bias and termination
----------------------------

``vcasc`` is 0.317 of VANODE from a resistor divider (39.6 kΩ over 18.4 kΩ) with 4 pF against the
gate kicks, 0.874 V at VANODE 2.755 V and 0.966 V at 3.045 V. It follows the rail because the pad's
highest level does. The divider's time constant is 50 ns.

The termination (``term``) is 87.5 Ω from each pad to a centre tap with 4 pF to ground, so RT is 175
Ω. With the replica balanced it carries no DC in data, and in idle it carries the part of the
segment current that the laser does not take into the replica. RT sets the laser's share of the
segment current, and the code clamp of the logic uses that share at RT 15% high (Logic, Modulation
clamp and bias code). A larger RT raises the share and the slow eye with every resistor 15% low, but
lowers pad A in idle and at the laser's low level, and 175 Ω holds the slow eye at both ends of the
resistor spread.

Stress and pad windows
----------------------

The specification allows no FinFET terminal pair more than 0.77 V, transients included. The stack
is sized for pads between 0.35 V and 1.35 V at VANODE 3.045 V, the top scaling with VANODE (1.22 V
at 2.755 V). In a segment the cascode takes the pad's swing, and the switch sees only the
cascode's source, about a threshold under ``vcasc``. The on cascode must still sink its share of
the full current at a 0.35 V pad. Every cascode drain sits on its pad beside the far end's 150 fF
whether it conducts or not, so the cascodes are kept small. The segment cascodes are slvt, so that
24 fins keep the headroom, and the bias DAC's pad cascode is the smallest that holds 0.77 V at code
63 with the pad at the top of the window.

In idle the B-side switch of every segment is off, with its gate at the predriver's low level
(about 0.33 VDD) and its drain held under ``vcasc`` by the bleed. That pair is closest at low VDD
with VANODE and the resistors high, which is why the stage has a row at that crossing
(``stress_output_crossed``). Elsewhere the closest pairs are gates that a data or code edge
carries 24 to 34 mV over VDD (Results).

Outstage bench
--------------

The outstage bench (``python3 benches/outstage.py --corner C --vanode V --temp T``) runs the stage
and the far-end model through the sequence that the logic makes. The logic outputs reach the
stage through 1 kΩ with 50 ps edges (15 ps for ``idle``), and main and post through 100 Ω with
15 ps edges, post one UI behind main. In reset the serializer sends zeros, and in idle it runs
alternating bits. Operating points at each post code's clamp (63/0) with bias 0 and 16 first give
the low-level limit, the lowest modulation code whose settled low level is at or over 3.5 mA.

One data transient of 183 ns then runs the sequence below at a post code P of 3 (the lane's) and
then of 10, the largest that the clamp allows.

========================================================= ============== ========================================================
Phase                                                     Mod/bias, post Case
========================================================= ============== ========================================================
reset (0.5 ns), then idle (5 word clocks)                 63/0, 0        the idle pair
post code loaded in idle, 8 word clocks                   63/0, P        the tap selects switch under the idle predrivers
release, then enable low for 5 word clocks at post 0      29/62, P       largest bias code at the 5.5 mA default target
reload, release at the clamp                              63/0, P        the largest swing
register write in data, and back                          29/62, 63/0    both codes in one word clock with data running
post write in data, 3 to 10 and back (post 3 only)        63/0, 10 and 3 the select of every post group switching with data
idle with the post code kept, 2 word clocks               63/0, P        the return to idle of a time-out
enable low, reload, release at the low-level limit        42 to 61/0, P  the laser's low level at 3.5 mA, the highest pad in data
enable low, reload, release onto alternating bits         17/63, P       the largest bias code of any register value
return to idle (2 word clocks at post 3, 3 ns at post 10) 63/0, P or 0   the idle pair from the lowest modulation code
========================================================= ============== ========================================================

The holds are the logic's own: 8 word clocks from the post load to the release (TapsHold), 5 from
enable low to the reload (the shortest path through the sequencer) and 2 of a time-out's idle
before enable low clears the post code. Shorter holds read the worst release low, so the bench
refuses them. The long data phases start and end on 24 zeros and hold the longest runs, single
bits after runs and alternating bits. A register write lands on alternating bits, then runs of 12.
Operating points add the steady states of a run of equal bits that never ends, which no transient
reaches: every bit 0 at each post code's clamp with bias 0 and 16, and every bit 0 and every bit 1
at 17/63.

Each release, register write and return to idle steps both codes in one word clock, as the logic
did before the code walk. That is harsher for stress than the walk, in which each move changes one
code and the code that raises the laser's low level moves first. The walk itself runs in the walk
bench below (open item ``code_walks``).

A second transient ramps the supplies in the two orders that the power-up rule permits, one after
the other: VDD, ``iref``, VANODE up and VANODE, VDD, ``iref`` down, then ``iref``, VDD, VANODE up
and VANODE, ``iref``, VDD down. Each supply ramps in 1 µs, faster than any regulator's start and
still slow against the 50 ns of the ``vcasc`` divider, and holds for 0.5 µs, because the nodes
under the segment cascodes settle slowly once VANODE is up. Reset is held throughout, so the
logic outputs follow VDD through 1 kΩ (``idle`` high, modulation 63, bias 0) and the data stays
low.

Run settings and output
~~~~~~~~~~~~~~~~~~~~~~~

The data transient takes Gear steps of at most 10 ps, and the supply transient at most 10 ns. Both
converge device currents to 1 nA (``abstol=1e-9``) and put 1 GΩ from every node to ground. Each run
tries the sparse solver first, then KLU, then KLU without the operating-point iteration, and the
supply transient halves its largest step at each retry. The supply transient starts from zero
initial conditions, because an operating point with every supply at zero is degenerate.

The supply transient runs first. At the end of each hold after VANODE comes up the stage sits in the
data transient's first state (reset, idle, 63/0, data low), so those node voltages go into the data
deck as ``.nodeset`` lines and spare its operating point the gmin stepping. Over the last 100 ns of
both holds no node may lie more than 1 mV from the first point of the data run, or the bench stops
and asks for a smaller supply step.

The 10 ps step has not been checked against a finer one on the present cells. On the cells of
commit 5ad3e46 it read the worst pair at fast, VANODE 2.755 V and 0 °C 3.3 mV above a 1 ps run
(schematic), in the tap selects' input kicks in idle.

For each phase the bench prints the laser, replica and pad ranges and the worst pair, and for each
run the extremes of both pads and the worst pair with its time. It ends with ``stress_powerup_v``,
the worst pair of the supply transient, and ``stress_max_v``, the worst pair over both transients
and the steady states. Options add mismatch (Mismatch below) and the forbidden supply orders
(Power-up below), and change the largest steps, the wire loads and the holds.

The rows ``stress_output`` (every corner at VANODE 2.755 and 3.045 V, 0 and 85 °C),
``stress_output_crossed`` (every process at VDD 0.665 V, VANODE 3.045 V, every resistor 15% high, 0
and 85 °C) and ``stress_output_r_high`` (fast with every resistor 15% high, both rails and
temperatures) take ``stress_max_v``, at most 0.77 V. The planted fault ``bleed_lost`` of the
sign-off leaves the bleed without its bias, and ``stress_output_crossed`` catches it (every planted
fault was caught in the run of Results).

Block testbenches (``out_slice``, ``out_dac``, ``out_fullscale``, ``out_headroom``, ``out_padcap``,
``out_tran``, ``bias_step`` and ``make eye-budget``) each read one property of the stage. They are
not part of the sign-off run, and this document gives no figures from them.

Results
-------

Figures in this section are from the clean-clone sign-off run of commit ebd0adb (CI, schematic
netlists with junction areas and estimated wire loads), which ran the bench at 22 points and met
every row. A phase is named as the bench names it. Typical is TT at VDD 0.7 V, slow is SS at 0.665 V with every resistor 15% high, and fast
is FF at 0.735 V with every resistor 15% low.

``stress_output``:

======= ====== ==== ================ =============================================================== ==================== =====
Corner  VANODE Temp ``stress_max_v`` Worst pair and phase                                            ``stress_powerup_v`` CPU s
======= ====== ==== ================ =============================================================== ==================== =====
typical 2.755  0    0.7249           ``xsel_8.n19`` (Vgd), post 10: idle, post 0                     0.7009               162
typical 2.755  85   0.7256           ``xsel_main.n21`` (Vgd), post 3: idle, post 0                   0.7004               144
typical 3.045  0    0.7248           ``xsel_8.n19`` (Vgd), post 10: idle, post 0                     0.7010               160
typical 3.045  85   0.7256           ``xsel_8.n21`` (Vgd), post 3: data at mod 29 bias 62            0.7004               149
slow    2.755  0    0.6885           ``xsel_1.n17`` (Vgd), post 3 loaded in idle                     0.6660               153
slow    2.755  85   0.6893           ``xsel_2.n19`` (Vgd), post 3: idle, post 0                      0.6654               152
slow    3.045  0    0.7223           ``xseg_1.n1`` (Vds), post 3: register write back, mod 63 bias 0 0.6740               156
slow    3.045  85   0.7235           ``xseg_1.n9`` (Vds), post 3: idle, post kept                    0.6696               151
fast    2.755  0    0.7627           ``xsel_2.n13`` (Vgd), post 3 loaded in idle                     0.7359               167
fast    2.755  85   0.7592           ``xsel_1.n13`` (Vds), post 3 loaded in idle                     0.7354               157
fast    3.045  0    0.7627           ``xsel_2.n13`` (Vgd), post 3 loaded in idle                     0.7360               170
fast    3.045  85   0.7594           ``xsel_1.n13`` (Vds), post 3 loaded in idle                     0.7354               159
======= ====== ==== ================ =============================================================== ==================== =====

``stress_output_crossed`` (VDD 0.665 V, VANODE 3.045 V, every resistor 15% high):

============ ================ =============================================================== ==================== =====
Crossing     ``stress_max_v`` Worst pair and phase                                            ``stress_powerup_v`` CPU s
============ ================ =============================================================== ==================== =====
tt_stack_0c  0.7243           ``xseg_1.n7`` (Vds), post 3: idle, post kept                    0.6781               156
tt_stack_85c 0.7247           ``xseg_8.n7`` (Vds), post 3: idle, post kept                    0.6744               140
ss_stack_0c  0.7223           ``xseg_1.n1`` (Vds), post 3: register write back, mod 63 bias 0 0.6740               151
ss_stack_85c 0.7235           ``xseg_1.n9`` (Vds), post 3: idle, post kept                    0.6696               141
ff_stack_0c  0.7348           ``xseg_8.n7`` (Vds), post 3: idle, post kept                    0.6813               162
ff_stack_85c 0.7344           ``xseg_8.n7`` (Vds), post 3: idle, post kept                    0.6791               146
============ ================ =============================================================== ==================== =====

``stress_output_r_high`` (fast, every resistor 15% high):

====== ==== ================ ============================================================================= ==================== =====
VANODE Temp ``stress_max_v`` Worst pair and phase                                                          ``stress_powerup_v`` CPU s
====== ==== ================ ============================================================================= ==================== =====
2.755  0    0.7677           ``xdrv_2.n2`` (Vgd), post 3: data at the clamp, mod 63 bias 0                 0.7359               156
2.755  85   0.7596           ``xdrv_2.n2`` (Vgd), post 3: data at the laser low-level limit, mod 55 bias 0 0.7353               142
3.045  0    0.7615           ``xsel_2.n13`` (Vgd), post 3 loaded in idle                                   0.7359               158
3.045  85   0.7592           ``xsel_8.n21`` (Vgd), post 3: idle, post 0                                    0.7353               139
====== ==== ================ ============================================================================= ==================== =====

Figures are in V, with VANODE in V and the temperature in °C. The ``ss_stack`` crossings are the
slow corner at VANODE 3.045 V. Every worst pair comes from the data transient. At VDD 0.665 V with
VANODE 3.045 V they are a segment's bleed and cascode under a high pad, just after a code pair
steps in one word clock. Elsewhere they are gates that an edge carries over VDD, in the tap
selects' inverters, the predriver's data switch (``xdrv_2.n2``) and the modulation DAC's bit
inverters. The closest point, 2.3 mV under the limit, is fast with every resistor 15% high,
VANODE 2.755 V and 0 °C.

``stress_powerup_v`` lies within 1 mV of VDD wherever VDD is over 0.665 V or VANODE is 2.755 V,
set by the lower cascode of the bias DAC (``xbias.n4``, Vgd) as VANODE falls. At VDD 0.665 V with
VANODE 3.045 V the segment cascode's gate-source pair sets it as VANODE falls (0.6696 to
0.6813 V). At every point the held reset state lay within the bench's 1 mV of the start of the
data run, or the bench would have stopped.

A point took 139 to 170 CPU seconds in this run, most of it in the data transient of about
23,000 time points. The figures of the pad levels below are from the earlier clean-clone run of
commit fda7814 on the same stage, before the bias DAC became unary.

Pad levels
~~~~~~~~~~

Lowest and highest pad levels over the data transient, in V, each the extreme of its points:

======================================= ============ ============= ============ =============
Points                                  Pad A lowest Pad A highest Pad B lowest Pad B highest
======================================= ============ ============= ============ =============
``stress_output`` at 2.755 V (6 points) 0.3230       1.0499        0.3466       1.1584
``stress_output`` at 3.045 V (6 points) 0.5470       1.3405        0.6004       1.4483
``stress_output_crossed`` (6 points)    0.5408       1.3405        0.6140       1.4483
``stress_output_r_high`` at 2.755 V (2) 0.2911       1.0131        0.3323       1.1055
``stress_output_r_high`` at 3.045 V (2) 0.5014       1.3136        0.5720       1.3941
======================================= ============ ============= ============ =============

The pads leave the window that the stack is sized for, and the stress holds there. Pad A falls to
0.29 to 0.36 V at VANODE 2.755 V, 0.2 to 0.42 ns after a release at 29/62 or at the clamp, and
under 0.35 V at six of those eight points. In the first idle, at 63/0, it sits at 0.31 V at fast
with every resistor 15% high, VANODE 2.755 V and 85 °C (0.31 to 0.69 V over all points, with the
laser at 7.2 to 8.4 mA). Pad B rises over 1.35 V at 13 of the 14 points at VANODE 3.045 V, to at
most 1.448 V, 0.6 to 1.3 ns after the return to idle from 17/63 in one word clock. The walk takes
the modulation up before the bias down on that return.

Walk bench
~~~~~~~~~~

``python3 benches/walk.py`` runs the same stage and far end through the logic's walks, each word
clock's codes taken from the code walk's rule at post code 3 and ``ramp_step`` 1, the shortest hold
that the registers allow: the bring-up walk from 63/0 to 29/62 with the predrivers idle, the post
code's load and a release onto ones, writes from 29/62 to 63/0 and back onto ones and onto zeros,
the return to idle from 29/62, then the bring-up to 17/63, a release onto zeros and its return to
idle. The run is 980.5 ns long. The data stands still in runs through every walk, so the largest
step is 50 ps, which read every figure of 20 ps to the printed digit at slow, VANODE 2.755 V, 85 °C.
It prints the laser's lowest current, both pads' extremes and the worst pair over the whole run,
and rows of the project's own hold them to the specification's 3.5 mA floor, the 0.35 to 1.35 V
pad window and 0.77 V, at the three corners and at two crossings taken at the typical process.

Figures from ``signoff sim signoff/pavdrive.toml walk`` on commit eabbc0f (schematic, about 85 CPU
seconds a point, binary bias DAC). The clean-clone sign-off run of commit ebd0adb, with the unary
bias DAC, read every one within 0.5 mV or 1 µA of these, and the same worst points:

=================== ========================== ================== ================== ==========
Figure              three corners              R -15%, 2.755 V,   R +15%, 3.045 V,   limit
                                               0 and 85 °C        0 and 85 °C
=================== ========================== ================== ================== ==========
laser min (mA)      3.7157 (slow) to 4.1588    3.9207 to 4.0643   3.8012 to 3.941    at least 3.5
pad A min (V)       0.3443 (slow), 0.4428,     0.3578, 0.3404     0.5575, 0.5164     at least 0.35
                    0.5568 (fast)
pad A max (V)       0.9200 to 1.1421 (fast)    0.8665 to 0.8885   1.1754 to 1.1968   at most 1.35
pad B min (V)       0.3673 (slow) to 0.5929    0.361 to 0.3846    0.563 to 0.605     at least 0.35
pad B max (V)       0.9932 to 1.1811 (fast)    0.9081 to 0.9246   1.2458 to 1.2657   at most 1.35
worst pair (V)      0.7052 to 0.7698 (fast)    0.7389 to 0.7417   0.7353 to 0.7371   at most 0.77
=================== ========================== ================== ================== ==========

Pad A misses the window at
the bring-up's first move, one bias leg (0.381 mA a pad) on the idle pair with the predrivers idle,
where pad A already sits at 0.375 V at slow (0.3443 V, and 0.3404 V with every resistor 15% low at
85 °C). The walk raises the bias before it lowers the modulation so that the laser keeps its floor,
and both rows are open items. The worst pair, 0.7698 V at fast, is a tap select's output inverter
(``xsel_1``) at the release onto ones.

The stage in the lane
~~~~~~~~~~~~~~~~~~~~~

The lane bench of the same run measures both DACs with the pads at 1.0 V, every segment on pad A
and the bias read on pad B with the modulation off.

============================ ===================== =============== ==============
Lane point                   Modulation at 63 (mA) Bias at 63 (mA) Bias at 0 (µA)
============================ ===================== =============== ==============
typical (2.9 V, 25 °C)       11.268                2.993           2.4
slow (2.755 V, 85 °C)        11.225                2.866           4.0
slow, every resistor 15% low 11.228                2.866           4.0
fast (3.045 V, 0 °C)         11.727                3.151           2.3
fast, R +15%, 2.755 V        11.694                3.146           2.3
============================ ===================== =============== ==============

Slow eye across the resistor spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slow lane gives a junction eye of 2.152 mA and 0.804 UI with every resistor 15% high and
2.111 mA and 0.864 UI with every resistor 15% low (same run, schematic, 287 bits each with no
error), against the specification's 2.0 mA and 0.6 UI. The IP's own cells, this stage among them,
reach 0.6943 V at slow, 0.7269 V at typical and 0.7677 V at fast over the lane run.

Mismatch
--------

``--seeds N`` runs the whole bench once for each of the first N of 12 fixed seeds, with
``delvtrand`` on every FinFET (10 mV per fin, scaled by 1/√(fins × m)), and prints each seed's
worst pair and ``stress_max_v`` as the worst of all seeds. The sign-off does not run it. On
commit ebd0adb at fast, VANODE 2.755 V, 0 °C (schematic, own corner with every resistor 15% low)
seeds 1 to 9 read 0.7613 to 0.7660 V against 0.7627 V without mismatch, the worst at seed 2 on a
predriver's data switch (``xdrv_2``, Vgd) at the release at the clamp. Seed 10 stopped the bench
at its reset check, with the supply run's held reset state 4.84 mV from the data run's operating
point (over the bench's 1 mV), so seeds 10 to 12 gave no figure. The 6 mV that mismatch added on
an earlier predriver (0.7690 V, commit 0827a69) is not seen on the present one.

Power-up
--------

Every current of the idle floor comes from ``iref``. Without it the DACs sink nothing, both pads
rise to the laser's dark level of about 2.16 V at VANODE 3.045 V, and the segment cascodes see over
1 V. Holding the floor without ``iref`` would need a second reference inside the stage, so the
floor is protected by the order of the supplies instead:

- VDD, ``iref`` and reset are up before VANODE rises, in any order among themselves.
- VANODE is down before VDD or ``iref`` falls.

The outstage bench runs both permitted orders at every point (``stress_powerup_v`` in Results).
With ``--forbidden`` it runs two orders that break the rule:

======================================================================== ================= ========================================================
Order (up, then down)                                                    Pads, highest (V) Worst pair (V)
======================================================================== ================= ========================================================
``iref`` late: VDD, VANODE, ``iref`` up, then ``iref``, VANODE, VDD down 2.161             1.228 (``xseg_1.n1``, Vds, as ``iref`` comes up)
VDD late: ``iref``, VANODE, VDD up, then VDD, VANODE, ``iref`` down      2.158             1.686 (``xseg_main.n1``, Vgd, as VANODE falls after VDD)
======================================================================== ================= ========================================================

These are from fast, VANODE 3.045 V and 0 °C (schematic, commit 5ad3e46), on an earlier predriver,
tap select and termination. The same bench on commit e3c0789 read 1.782 V with VDD late. The
forbidden orders have not been run on the present cells.
