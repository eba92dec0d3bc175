Serializer timing
=================

The serializer turns the eight lanes of the 16:8 stage, one byte every 500 ps, into two 16 Gb/s
streams for the output stage. ``main`` carries the current bit and ``post`` the previous bit, both
as complementary CMOS pairs. It is built from three leaf cells (``dff``, ``mux2`` and ``mux4``) and
the level above them is ``lane/serializer.sp``. The bytes go through an 8:4 retimer into four
lanes at 4 Gb/s, and two quarter-rate 4:1 muxes interleave those lanes into the main and post
streams.

All times below are in ps with P0 rising at 0, modulo 500 ps unless stated. One UI is 62.5 ps.

Clock placement
---------------

CK2 must fall at 218.75 and rise at 468.75, which puts its edges halfway between quarter-rate
edges. The times are taken at the serializer's own pins, so in the lane the bench delays CK2 by
whatever the clocking block adds to the phases. The 16:8 flops launch a byte on the CK2 rise, and
the retimer takes it on the CK2 fall (the rise of CK2B) a half cycle later.

.. list-table::
   :header-rows: 1

   * - Clock
     - Rising edges
     - Used by
   * - P0
     - 0, 250
     - ``sel0``, lane 1 retime, slot 0
   * - P90
     - 62.5, 312.5
     - ``sel1``, lane 2 retime, slot 1
   * - P180
     - 125, 375
     - ``sel2``, lane 3 retime, slot 2
   * - P270
     - 187.5, 437.5
     - ``sel3``, lane 0 retime, slot 3
   * - CK2
     - 468.75
     - ``U`` register, sampled by ``sel1`` and ``sel2``
   * - CK2B
     - 218.75
     - ``W`` register

Data path
---------

Byte *n* holds bits b0 to b7, and b0 goes on the line first. The ``W`` register (eight ``dff``)
captures d0 to d7 on the CK2 fall. A second register ``U`` (four ``dff``) copies ``W[4..7]`` on the
next CK2 rise, so the upper half is held for another half cycle while ``W`` is already loading the
next byte. Lane *k* (k = 0 to 3) then carries b_k and b_(k+4) in turn. A ``mux2`` picks ``W[k]``
when ``sel_k`` is low and ``U[k]`` when it is high, and a retime flop clocked on the phase one slot
ahead of slot *k* drives ``lane_k`` into both ``mux4`` cells.

With the byte captured into ``W`` at 218.75, the bits are retimed as follows.

.. list-table::
   :header-rows: 1

   * - Bit
     - Lane
     - Retimed on
     - Retime time
     - Source
     - Main slot
   * - b0
     - 0
     - P270
     - 437.5
     - ``W[0]``
     - 500 to 562.5
   * - b1
     - 1
     - P0
     - 500
     - ``W[1]``
     - 562.5 to 625
   * - b2
     - 2
     - P90
     - 562.5
     - ``W[2]``
     - 625 to 687.5
   * - b3
     - 3
     - P180
     - 625
     - ``W[3]``
     - 687.5 to 750
   * - b4
     - 0
     - P270
     - 687.5
     - ``U[0]``
     - 750 to 812.5
   * - b5
     - 1
     - P0
     - 750
     - ``U[1]``
     - 812.5 to 875
   * - b6
     - 2
     - P90
     - 812.5
     - ``U[2]``
     - 875 to 937.5
   * - b7
     - 3
     - P180
     - 875
     - ``U[3]``
     - 937.5 to 1000

``W`` changes again at about 740 and ``U`` at about 990, so every read of either register sits
at least 100 ps away from a change. Reading all eight bits from ``W`` alone would use it for
437.5 ps of every 500 ps and leave its capture edge a window of about one UI. Selects toggled on
both CK2 edges would make the timing depend on CK2 duty.

Half-cycle select
-----------------

Each ``mux2`` must know which half of the 500 ps cycle it is in. We take that from CK2 itself, not
from a divider on the 4 GHz phases, because a divider starts in a random state and would swap the
halves on half of all power-ups. ngspice always starts the same way, so a simulation would never
show that failure.

CK2 is sampled only on the P90 and P180 rises, whose edges are 93.75 ps away from both CK2
edges.

* ``sel1`` = CK2 sampled on P90
* ``sel2`` = CK2 sampled on P180
* ``sel3`` = ``sel1`` sampled on P270
* ``sel0`` = ``sel2_b`` sampled on P0 (``sel2`` inverted two phases later, which is the same as
  ``sel2`` six phases later)

``sel_k`` is high while lane *k* takes the upper half. It changes on phase *k*, one UI after lane
*k* is retimed, so the ``mux2`` has three UI to settle before the next retime edge. For example,
``sel1`` samples CK2 high at 562.5 and lane 1 retimes b5 from ``U[1]`` at 750. It samples CK2 low
at 812.5 and lane 1 retimes b1 of the next byte from ``W[1]`` at 1000. The first CK2 period after
power-up sets all four selects, and the bench sees correct bits from the first byte.

We first retimed each select on phase *k+1*, halfway between two retime edges of lane *k*, and
built the chain with one UI per hop. With the first flop that chain needed 61.5 ps of clock-to-q
plus setup at slow in a 62.5 ps hop, before any wire loads were doubled. Halfway timing also left
only 45 ps of setup at the retime flops at slow against 150 ps of hold, because the select flop
and the ``mux2`` take about 80 ps together. The present form gives every copy hop 125 ps and
balances the retime windows.

CK2 duty does not matter within 45/55 and 55/45. The fall is the edge that the 16:8 stage and
``W`` are timed to, and a duty error moves the rise by up to 25 ps. That still leaves 68 ps
between a CK2 rise and the nearest ``sel1`` or ``sel2`` sample.

Quarter-rate mux
----------------

Slot *k* is the UI in which phase *k* is high and phase *k+1* is low, which is the same as phase *k*
and phase *k-1* both high. The main mux sends ``lane_k`` in slot *k*. The post mux gets the lanes
rotated by one (``lane3``, ``lane0``, ``lane1``, ``lane2`` on d0 to d3), so it sends the previous
bit, and its output is not inverted.

Inside ``mux4`` a NOR2 of phases *k+1* and *k+2* gives a pulse ``open_k`` that is high for slot *k*,
and a NAND2 of phases *k* and *k-1* gives its complement ``open_k_b``. Each data bit is buffered by
a 6-fin inverter and passed onto a shared node by a transmission gate held by that pair. A 16-fin
inverter drives ``out``. The ``outb`` half is an exact copy fed with the complement of every data
bit, so out and outb switch on the same slot pulses with the same delay. Every input lane is
stable from one UI before its main slot to one UI after its post slot, so the extra data inverter
in the ``outb`` half never shows up at the output.

We first built the mux as four clocked stacks (data, phase *k*, phase *k-1*) on one shared node. The
shared node then carries the drains of eight stacks, an estimated 6 fF, and a three-high stack
gives only 113 uA at 10 fins, so widening the stacks does not help. That version had 21 to 23 ps
edges into 8 fF and 22 ps of data-dependent crossing spread at typical. The pulse and transmission-gate form
keeps the shared node small. It gives 14 ps edges into 10 fF and under 1 ps of crossing spread,
and each phase drives 36 gate fins per mux instead of 80.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Function
   * - ``dff``
     - d clk q qb vdd vss
     - rising-edge master-slave, q and qb both driven
   * - ``mux2``
     - a b sel y vdd vss
     - y = a when sel is low, b when high, transmission gates
   * - ``mux4``
     - d0 d1 d2 d3 p0 p90 p180 p270 out outb vdd vss
     - out sends d_k in slot k, outb is its complement
   * - ``serializer``
     - d0 .. d7 ck2 ck2b p0 p90 p180 p270 main mainb post postb vdd vss
     - retimer and the main and post muxes

The ``dff`` is a static master-slave flop built from inverters and transmission gates. It is
static because ``W`` and ``U`` hold data for a whole 500 ps cycle. An input inverter keeps the
storage node off the driving net, and a transmission gate passes it to the master node while clk
is low. The slave gate passes ``master_b`` to the slave node while clk is high. Its NMOS takes
the clock pin directly and its PMOS takes ``clkb`` from the flop's one clock inverter, so the
slave opens within one inverter delay of the edge. ``q`` is two inverters after the slave node and
``qb`` is taken from ``q``, which keeps the 5-fin output load off the slave node.

Each storage node also carries an always-on 1-fin keeper inverter, which the 2-fin and 3-fin gates
overdrive. The keepers are not clocked on purpose. A latch whose keeper is clocked, either as a
clocked inverter or as an inverter with a transmission gate, has a window at one of the two clock
edges in which the storage node is held by one polarity only, because ``clkb`` lags the clock pin
by an inverter delay. The gate-drain capacitance of the switching devices then kicks the node
past the rail. In the clocked-inverter flop that was first built the same mechanism also left
the middle node of each stack floating, and at fast it reached 0.788 V across one device. With a
static keeper every storage node is driven at all times, and no stack has a middle node that can
float. The price is a ratioed write: the input gate must overdrive the master's keeper, which is
why the setup for a 0 is longer than with the clocked-inverter flop (see the results).

The ``mux2`` inverts both inputs and passes one of them to ``y_b`` through a pair of 1-fin
transmission gates, and a 3-fin inverter drives ``y``. The select has three UI to settle, so the
gates are small to keep their gate-drain kick on ``y_b`` small, and ``sel_b`` comes from a 1-fin
inverter, whose slower edge does not overshoot.

The ``mux4`` outputs are designed for 8 fF each. The output stage puts 32 tap-select inputs, a
1-fin inverter each, on each of main, mainb, post and postb at any post code. The benches load
every output with 32 inverters of 2 fins and 4.8 fF of wire, which is the heavier load.

Loads that the serializer presents, from the charge per rising edge at typical:

.. list-table::
   :header-rows: 1

   * - Input
     - Load
   * - each of P0, P90, P180, P270
     - 4.4 to 4.5 fF
   * - CK2
     - 3.5 fF
   * - CK2B
     - 5.0 fF
   * - each of d0 to d7
     - 0.46 fF

Benches
-------

``benches/blocks/ser_dff.sp`` measures clock-to-q with 100 ps of setup, then finds setup and hold
by bisection. Setup is the latest data crossing before the clock edge that keeps clock-to-q within
10% of that value, and hold is the earliest data crossing after the edge that leaves the captured
value in place. A negative hold means that the data may change that long before the edge. The flop
drives a transistor copy of one lane input of each mux4.

``benches/blocks/ser_mux4.sp`` sends 60 bits of PRBS7 through one ``mux4`` into the tap-select
load, with every lane changing a set time after the phase edge one slot before its own (25, 45,
55 and 65 ps). It checks every bit on out and outb and prints the spread of the out crossings.

``benches/blocks/ser_serializer.sp`` runs 17 bytes of PRBS7 (x^7 + x^6 + 1) through eight
DFFHQNx1 kit flops clocked on CK2, the serializer and the tap-select load, once each with CK2 at
50, 45 and 55% duty. Clocks and data come through 100 ohm with 15 ps edges. It samples main in
the middle of each UI and compares 136 bits with those sent, b0 first, then does the same on post
one UI later. The eye is one UI less the spread of the VDD/2 crossings after the first bit. The
register windows are the time from the last data crossing to each capture edge (setup) and from
the edge to the next data crossing (hold). For a mux slot the hold runs from the end of the post
slot. All three decks are written for typical, and the other corners swap the model file, the
``.param`` line and ``.temp``. The serializer deck sets ``rshunt`` to 10 Gohm, because the
operating point with eight kit flops does not converge at 0 C without it, and runs KLU with gear
integration at 1 ps, as the lane deck did before it took the trapezoidal rule (Lane swaps, Run
settings). The default solver took about 2.7 times as long (wall time of the first 1.9 ns at
typical).

``benches/blocks/ser_stress.py CORNER`` runs the clock path (four ``clkbuf`` and both ``dcc`` at
code 32), the serializer with the tap-select loads and the eight kit flops for 4.5 ns of PRBS7,
with the lane bench's sources and CK2 placement. It prints the largest Vds, Vgs or Vgd of any
FinFET over the whole run (``stress_max_v``) and after the first nanosecond
(``stress_settled_v``), the same for the clock path and serializer alone, the worst instances
and the kit flops' clock-to-q. ``--flop``, ``--kit-netlist`` and ``--clock-buffer`` put other kit
flops in the 16:8 stage. Without a corner it takes the sign-off's header and netlist like the
other command benches. No row names it, so it is run by hand and not by the sign-off.

The kit flop netlist is ``build/kit/DFFHQNx1_ASAP7_75t_R.sp``, which ``make kit`` writes with
``tools/kitcell.py``. It is the kit's DFFHQNx1 from ``asap7sc7p5t_28_R.sp`` with every M line
turned into an N instance, W= dropped, and the junction areas that the own cells carry added to
every device (1.2e-15 m2 and 88 nm a fin on each side). The kit's extracted resistors are kept as
they are, down to 10 micro-ohm. Raising those below 1 ohm to 1 ohm was measured on the stress
bench at typical: every stress figure agreed to 0.1 mV and the flops' clock-to-q to 0.01 ps, but
the run took 264.6 instead of 296.6 CPU seconds, only 11% less, so the netlist was left as
extracted. The kit flop has only a QN output, so the benches feed it the complement of each bit.

Results
-------

Flop timing from ``ser_dff.sp`` (schematic), in ps. Columns marked 1 and 0 are for a captured 1
and 0. Setup for a 0 is the longest, because the input inverter then charges the master node
through the gate against the keeper's NMOS. The clocked-inverter flop that was first built had
22.2 / 24.0 ps of clock-to-q and 20.8 / 18.4 ps of setup at typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock-to-q rise
     - Clock-to-q fall
     - Setup 1
     - Setup 0
     - Hold 1
     - Hold 0
   * - typical
     - 28.4
     - 23.6
     - 25.0
     - 41.4
     - -34.3
     - -14.0
   * - slow
     - 37.5
     - 29.4
     - 31.1
     - 60.6
     - -39.8
     - -15.4
   * - fast
     - 22.8
     - 19.8
     - 21.0
     - 30.2
     - -26.7
     - -12.9

Serializer from ``ser_serializer.sp`` (schematic), with 136 bits compared on each of main and
post in every run. The error count is for main and post together. Each window is the worst over
every capture of its group in the run, in ps, and the eye is the horizontal opening of main at
VDD/2. The corner copies of the deck were run with ``ngspice -b`` in a folder each, and the three
duties took 1363 CPU seconds at typical, 1317 at slow and 1508 at fast.

.. list-table::
   :header-rows: 1

   * - Corner, CK2 duty
     - Errors
     - Main eye
     - W setup / hold
     - U setup / hold
     - Select setup / hold
     - Retime setup / hold
     - Slot setup / hold
     - Power (mW)
   * - typical, 50%
     - 0
     - 61.8
     - 194 / 305
     - 225 / 271
     - 94 / 94
     - 143 / 100
     - 34 / 86
     - 0.35
   * - typical, 45%
     - 0
     - 61.8
     - 169 / 330
     - 250 / 246
     - 69 / 94
     - 143 / 100
     - 34 / 86
     - 0.35
   * - typical, 55%
     - 0
     - 61.8
     - 219 / 280
     - 200 / 296
     - 94 / 69
     - 143 / 100
     - 34 / 86
     - 0.35
   * - slow, 50%
     - 0
     - 60.0
     - 174 / 325
     - 217 / 276
     - 84 / 94
     - 127 / 112
     - 25 / 92
     - 0.30
   * - slow, 45%
     - 0
     - 60.0
     - 149 / 350
     - 242 / 251
     - 69 / 94
     - 127 / 112
     - 25 / 92
     - 0.30
   * - slow, 55%
     - 0
     - 60.0
     - 199 / 300
     - 192 / 301
     - 84 / 69
     - 127 / 112
     - 25 / 92
     - 0.30
   * - fast, 50%
     - 0
     - 62.4
     - 207 / 292
     - 230 / 267
     - 94 / 94
     - 152 / 93
     - 40 / 82
     - 0.42
   * - fast, 45%
     - 0
     - 62.4
     - 182 / 317
     - 255 / 242
     - 69 / 94
     - 152 / 93
     - 40 / 82
     - 0.42
   * - fast, 55%
     - 0
     - 62.4
     - 232 / 267
     - 205 / 292
     - 94 / 69
     - 152 / 93
     - 40 / 82
     - 0.42

The smallest window is the slot setup, the time from a lane change to the start of its main slot.
``ser_mux4.sp`` shows how much of it the ``mux4`` needs. The slot pulses open the transmission gates
some 15 ps after the phase edge, so a lane may change up to 7.5 ps before its slot (55 ps after the
previous phase edge) and still leave the crossing spread within 0.2 ps of its floor at every
corner. At slow that leaves about 17 ps of the 25 ps slot setup to spare. The slot setup lost
about 6 ps at slow with the transmission-gate flop, whose clock-to-q is longer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread, lane change at 25 ps
     - at 45 ps
     - at 55 ps
     - at 65 ps
   * - typical
     - 0.66
     - 0.66
     - 0.78
     - 2.45
   * - slow
     - 2.44
     - 2.52
     - 2.60
     - 4.66
   * - slow, wire loads doubled
     - 2.61
     - 2.73
     - 2.80
     - 4.87
   * - fast
     - 0.07
     - 0.07
     - 0.16
     - 1.72

The times in the header are from the phase edge one slot before the lane's own, and the spread
(in ps) is that of the out crossings at VDD/2 over 60 bits, all of them received correctly on out
and outb. The select windows are 94 ps less the CK2 edge shift of a duty error, against a flop
setup of 60.6 ps at slow for a captured 0, so 45/55 duty leaves 8 ps. The mux delay from a phase
edge to the out crossing is 33.7 ps at typical, 44.5 ps at slow and 27.1 ps at fast. Power is the serializer's own supply, including the four
outputs into their loads.

Stress
------

Stress from ``ser_stress.py CORNER`` (schematic, 4.5 ns, 1028 FinFETs), in V. The own cells are
the four ``clkbuf``, both ``dcc``, the 20 ``dff``, four ``mux2`` and both ``mux4``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole run
     - After 1 ns
     - Own cells, whole run
     - Own cells, after 1 ns
     - Worst own device after 1 ns
   * - typical
     - 0.7881
     - 0.7845
     - 0.7330
     - 0.7269
     - ``xm3.n6n`` (Vgs)
   * - slow
     - 0.7360
     - 0.7360
     - 0.6946
     - 0.6944
     - ``xmain.n23b`` (Vgd)
   * - fast
     - 0.8276
     - 0.8238
     - 0.7726
     - 0.7671
     - ``xpost.n27p`` (Vgd)

The own cells hold 0.77 V after the first nanosecond at every corner. At fast the ``dff`` reaches
0.7656 V and the ``mux2`` 0.7652 V, against 0.7876 V and 0.7859 V with the clocked-inverter flop
and the AOI mux first built. The 0.7726 V of the whole run at fast is on the ``mux4`` slot pulse
``open3`` at the first P90 rise, while P0 has not yet started. In steady state P0 is already high
when P90 rises. The ``mux4`` slot pulses still come from NOR2 and NAND2 stacks whose middle nodes
float while both phases hold them off, and at fast those nodes go up to 20 mV past the rails.
Their devices stay at or below 0.757 V after the first nanosecond.

Every figure above 0.77 V is in the kit flops, on the middle node of the PMOS stack of a
clocked-inverter keeper (``n17`` of DFFHQNx1). No ASAP7 flop that was tried holds 0.77 V at fast.

.. list-table::
   :header-rows: 1

   * - Kit flop at fast
     - After 1 ns
   * - DFFHQNx1_ASAP7_75t_R
     - 0.8238
   * - DFFHQNx2_ASAP7_75t_R
     - 0.8229
   * - DFFHQNx3_ASAP7_75t_R
     - 0.8220
   * - DFFHQx4_ASAP7_75t_R
     - 0.8163
   * - DFFHQNx1_ASAP7_75t_L
     - 0.8072
   * - DFFHQNx1_ASAP7_75t_SL
     - 0.7949
   * - DFFHQNx1_ASAP7_75t_R, clock through BUFx4_ASAP7_75t_R
     - 0.8205
   * - DFFHQNx1_ASAP7_75t_R without junction areas (``--bare``)
     - 0.9018

All but the first were 2.5 ns runs (``--bytes 5``). The SL flop holds at typical (0.7578 V), as
the R flop does at slow. Every one of these flops uses clocked-inverter
keepers, and the kit buffer on the clock changes the figure by 3 mV only, because the node is
kicked by the flop's own clock inverters.

What was not run
----------------

The serializer, mux4 and flop runs use ideal bench clocks with exact quadrature, so the eye shows
only the serializer's own data-dependent spread. Quadrature and duty errors of the real clocking
move the slot edges one for one and are covered by the lane bench. No mismatch or supply noise was
run on this block with the transmission-gate flop, and doubled wire loads only on the stress bench
at fast (``--wire-scale 2 --bytes 5``), where the own cells reach 0.7627 V after the first
nanosecond and 0.7691 V over the whole run. The input loads in the table above were measured on
the clocked-inverter flop. The new flop has 9 gate fins on its clock pin instead of 10 and 4 on
its data pin instead of 6, so they are upper bounds.
