Serializer timing
=================

The clock path and the serializer turn the eight lanes of the 16:8 stage, one byte every 500 ps,
into two 16 Gb/s streams for the output stage, ``main`` with the current bit and ``post`` with the
previous bit, each a complementary CMOS pair. The clock path (``clocking``) buffers the four bench
phases and corrects the duty of each pair. The serializer retimes each byte into four lanes at
4 Gb/s with an 8:4 retimer of ``dff`` and ``mux2`` cells, and two quarter-rate ``mux4`` interleave
the lanes into the two streams.

All times below are in ps at the serializer's pins, with P0 rising at 0, modulo 500 ps unless
stated. One UI is 62.5 ps.

Clock path
----------

=====================================  =========  ==============================================
Port                                   Direction  Use
=====================================  =========  ==============================================
``p0_in`` to ``p270_in``               in         bench phases at 4 GHz
``dcci5`` to ``dcci0``                 in         DCC code of the I pair (P0, P180), MSB first
``dccq5`` to ``dccq0``                 in         DCC code of the Q pair (P90, P270), MSB first
``p0``, ``p90``, ``p180``, ``p270``    out        corrected phases, to the serializer
``vdd``, ``vss``                       supply
=====================================  =========  ==============================================

Each phase goes through a ``clkbuf`` of two inverters. The first (2+3 fins) loads the source
lightly and has equal rise and fall delays, and the second (3+4 fins) is sized for about 11 ps
edges into the DCC at slow. The I pair's ``dcc`` then takes P0 and P180, and the Q pair's takes P90
and P270 (Duty detector, DCC). CK2 does not pass through the clock path, so the lane bench delays
CK2 by 80 ps, the clock path's delay at typical. The lane's windows at slow and fast below
therefore include the clock path's spread about that delay.

Clock input at start-up
~~~~~~~~~~~~~~~~~~~~~~~

The four phases must start as a divide-by-two leaves reset. P0 and P90 start low and P180 and
P270 high, then P0 rises as P180 falls, and P90 rises as P270 falls a quarter period later. P90
must not rise while P0 is still low. The ``mux4`` slot pulses come from NOR2 and NAND2 gates of two
phases, whose middle nodes float while both phases hold them off, and a first P90 rise with P0
low kicks such a node past the rail.

With all four phases starting low, the IP's own cells reached 0.7726 V at fast in the first
nanosecond (the slot pulse ``open3`` of the post ``mux4``), over the specification's 0.77 V. That
figure is from ``python3 benches/blocks/ser_stress.py fast`` (schematic), recorded at commit
413da63 on the present clock-path and serializer cells. Started as required, the IP's cells hold
0.7677 V at fast over the whole lane run (Results). The lane bench starts its phases this way.

Clock placement
---------------

CK2 must fall at 218.75 and rise at 468.75, which puts its edges halfway between quarter-rate
edges. The 16:8 flops launch a byte on the CK2 rise, and the retimer takes it on the CK2 fall
(the rise of CK2B) half a cycle later. CK2 may run from 45/55 to 55/45. The fall is the edge that
the 16:8 stage and ``W`` are timed to, and a duty error moves the rise by up to 25 ps, which comes
off the setup of ``sel1`` or the hold of ``sel2``.

=======  =============  ==============================================
Clock    Rising edges   Used by
=======  =============  ==============================================
P0       0, 250         ``sel0``, lane 1 retime, slot 0
P90      62.5, 312.5    ``sel1``, lane 2 retime, slot 1
P180     125, 375       ``sel2``, lane 3 retime, slot 2
P270     187.5, 437.5   ``sel3``, lane 0 retime, slot 3
CK2      468.75         ``U`` register, sampled by ``sel1`` and ``sel2``
CK2B     218.75         ``W`` register
=======  =============  ==============================================

Data path
---------

Byte *n* holds bits b0 to b7, and b0 goes on the line first. The ``W`` register (eight ``dff``)
captures d0 to d7 on the CK2 fall. ``U`` (four ``dff``) copies ``W[4..7]`` on the next CK2 rise,
so the upper half is held for another half cycle while ``W`` loads the next byte. Lane *k*
(k = 0 to 3) carries b_k and then b_(k+4). A ``mux2`` picks ``W[k]`` while ``sel_k`` is low and
``U[k]`` while it is high, and a retime flop clocked one slot ahead of slot *k* drives ``lane_k``
into both ``mux4``. With the byte captured into ``W`` at 218.75, the bits go as follows.

====  ====  ==========  ============  ========  ===============
Bit   Lane  Retimed on  Retime time   Source    Main slot
====  ====  ==========  ============  ========  ===============
b0    0     P270        437.5         ``W[0]``  500 to 562.5
b1    1     P0          500           ``W[1]``  562.5 to 625
b2    2     P90         562.5         ``W[2]``  625 to 687.5
b3    3     P180        625           ``W[3]``  687.5 to 750
b4    0     P270        687.5         ``U[0]``  750 to 812.5
b5    1     P0          750           ``U[1]``  812.5 to 875
b6    2     P90         812.5         ``U[2]``  875 to 937.5
b7    3     P180        875           ``U[3]``  937.5 to 1000
====  ====  ==========  ============  ========  ===============

``W`` changes again at about 740 and ``U`` at about 990, so every read of either register sits
at least 100 ps from a change.

Half-cycle select
-----------------

Each ``mux2`` must know which half of the 500 ps cycle it is in. We take that from CK2 itself,
because a divider on the 4 GHz phases would start in a random state and swap the halves on half
of all power-ups, which a simulation never shows. CK2 is sampled only on the P90 and P180 rises,
93.75 ps from both CK2 edges:

* ``sel1`` is CK2 sampled on P90, and ``sel2`` is CK2 sampled on P180.
* ``sel3`` is ``sel1`` sampled on P270.
* ``sel0`` is ``sel2_b`` sampled on P0, which equals ``sel2`` six phases later.

``sel_k`` is high while lane *k* takes the upper half. It changes on phase *k*, one UI after lane
*k* is retimed, so the ``mux2`` has three UI to settle. For example, ``sel1`` samples CK2 high at
562.5 and lane 1 retimes b5 from ``U[1]`` at 750, then samples CK2 low at 812.5 and lane 1 retimes
b1 of the next byte from ``W[1]`` at 1000. The first CK2 period after power-up sets all four
selects, so the bits are correct from the first byte.

Quarter-rate mux
----------------

Slot *k* is the UI in which phase *k* and phase *k−1* are both high. The main mux sends ``lane_k``
in slot *k*. The post mux gets the lanes rotated by one (``lane3``, ``lane0``, ``lane1``,
``lane2`` on d0 to d3), so it sends the previous bit, not inverted. Inside ``mux4`` a NOR2 of
phases *k+1* and *k+2* gives the slot pulse ``open_k`` and a NAND2 of phases *k* and *k−1* its
complement. Each data bit is buffered by a 6-fin inverter and passed onto a shared node by a
transmission gate held by that pair, and a 16-fin inverter drives ``out``. The ``outb`` half is a
copy fed with the complement of every bit, so both switch on the same pulses. Every lane is stable
from one UI before its main slot to one UI after its post slot.

Cells
-----

==============  ==============================================  ===============================
Cell            Ports, in order                                 Function
==============  ==============================================  ===============================
``dff``         d clk q qb vdd vss                              rising-edge master-slave flop
``mux2``        a b sel y vdd vss                               y = a while sel is low, else b
``mux4``        d0 d1 d2 d3 p0 p90 p180 p270 out outb vdd vss   out sends d_k in slot k
``serializer``  d0 .. d7 ck2 ck2b p0 p90 p180 p270 main mainb   retimer and both muxes
                post postb vdd vss
==============  ==============================================  ===============================

The ``dff`` is static, because ``W`` and ``U`` hold data for a whole 500 ps cycle, and is built from
inverters and transmission gates only, so no stack has a middle node that can float. The slave
gate's nmos takes the clock pin directly and its pmos takes ``clkb`` from the flop's one clock
inverter, so the slave opens within an inverter delay of the edge. ``q`` (5 fins, for two ``mux4``
lanes) is two inverters after the slave node, and ``qb`` is taken from ``q``. Each storage node has
an always-on 1-fin keeper that the 2-fin and 3-fin gates overdrive. The keepers are not clocked on
purpose, because a clocked keeper leaves a window at one edge in which only one polarity holds the
node. The price is a ratioed write, so the setup for a 0 is the longest.

The ``mux2`` inverts both inputs and passes one of them through 1-fin transmission gates, and a
3-fin inverter drives ``y``. The select has three UI to settle, so the gates are small to keep
their kick small, and ``sel_b`` comes from a 1-fin inverter whose slower edge does not overshoot.
The tap selects put 32 inverters of 2 fins on each of ``main``, ``mainb``, ``post`` and ``postb``
at any post code, and the block benches load every ``mux4`` output with those 32 inverters and
4.8 fF of wire.

Results
-------

Figures are from the clean-clone sign-off run of commit ebd0adb, schematic. They come from the
whole transistor lane (Lane swaps) with CK2 at 50/50. A window is the worst over its group from
3.5 ns to the end of the run. Setup runs from the last data crossing to the capture edge and hold
from the edge to the next data crossing, in ps.

=======================================  ===============  ===============  ===============  ===============
Figure                                   Typical          Slow             Fast             Slow, wire ×2
=======================================  ===============  ===============  ===============  ===============
``W`` setup / hold                       194.0 / 305.1    173.5 / 325.4    207.1 / 291.6    171.5 / 327.3
``U`` setup / hold                       224.6 / 270.7    216.5 / 275.8    229.8 / 267.2    211.2 / 279.7
select setup / hold                      90.9 / 96.8      83.6 / 78.7      79.6 / 108.0     75.4 / 72.1
retime setup / hold                      142.8 / 99.6     126.4 / 112.1    152.9 / 91.7     112.8 / 123.0
IP cells, largest \|Vds\|, \|Vgs\| or    0.7269           0.6943           0.7677           0.6883
\|Vgd\| (V)
device under ``xtx.xser``                ``xm2.n6n``      ``xmain.n26b``   ``xpost.n27p``   ``xpost.n2a``
                                         (Vgs)            (Vgd)            (Vgd)            (Vgd)
whole lane with the kit flops (V)        0.7878           0.7360           0.8280           0.7360
=======================================  ===============  ===============  ===============  ===============

The tightest select setup is ``sel1`` at typical and fast and ``sel0`` at slow, and the tightest
select hold is ``sel2``. The specification's limit on stress is 0.77 V at every corner. The IP's
own cells meet it (row ``stress_lane_ip``, also 0.7677 V at fast with every resistor 15% high and
VANODE 2.755 V). The whole lane does not, because of the kit flops of the 16:8 stage. The worst
device there is the middle node of a clocked keeper stack (``xflop2.n17`` and ``xflop4.n17`` of
DFFHQNx1 at typical and fast), which a clock edge kicks below ground. No sequential cell of the
kit's R, L and SL netlists holds 0.77 V at fast (best DLLx3_ASAP7_75t_SL at 0.7858 V), so the row
``stress_lane`` is recorded as out of reach with three attempt records (``make kit-flop-stress`` on
commit 6fd0566, ``make kit-flop-junctions`` and ``make kit-flop-clock-edges`` on commit 6d5f312).

Block benches
-------------

These benches are run by hand, and no sign-off run makes their figures. They use ideal bench
clocks with exact quadrature, so they show only the serializer's own spread, and quadrature and
duty errors of the real clock path are covered by the lane alone. The figures are from the
schematic, recorded at commit 413da63 on the present serializer cells unless stated. Where a bench
drives the four phases, they then started all low, and the figures have not been repeated since.
No mismatch or supply noise has been run on the serializer.

``ser_dff.sp`` finds the flop's setup and hold by bisection. Setup is the latest data crossing
before the edge that keeps clock-to-q within 10% of its value at 100 ps of setup, and hold is the
earliest crossing after the edge that leaves the captured value in place (negative means before
the edge). In ps, for a captured 1 and 0:

=======  ====================  ============  =============
Corner   Clock-to-q rise/fall  Setup 1 / 0   Hold 1 / 0
=======  ====================  ============  =============
typical  28.4 / 23.6           25.0 / 41.4   −34.3 / −14.0
slow     37.5 / 29.4           31.1 / 60.6   −39.8 / −15.4
fast     22.8 / 19.8           21.0 / 30.2   −26.7 / −12.9
=======  ====================  ============  =============

``ser_serializer.sp`` runs 17 bytes of PRBS7 through eight DFFHQNx1 kit flops on CK2, the
serializer and the tap-select load, once each with CK2 at 50, 45 and 55%, and compares 136 bits on
main and 136 on post. The deck runs KLU with Gear at 1 ps and a 10 GΩ shunt on every node, without
which the operating point with eight kit flops does not converge at 0 C. All nine runs received
every bit. A CK2 duty error moves the ``W`` and ``U`` windows by 25 ps and takes the select setup
(45%) or hold (55%) to 69 ps, which leaves 8 ps over the flop's 60.6 ps of setup for a 0 at slow.
The retime and slot windows do not move. The slot window runs from a lane change to the start of
its main slot and is 34, 25 and 40 ps at typical, slow and fast. The main eye (one UI less the
spread of its crossings) is 61.8, 60.0 and 62.4 ps, the delay from a phase edge to the ``out``
crossing 33.7, 44.5 and 27.1 ps, and the serializer draws 0.35, 0.30 and 0.42 mW with its outputs
loaded.

``ser_mux4.sp`` sends 60 bits of PRBS7 through one ``mux4`` into the tap-select load, with every
lane changing a set time after the phase edge one slot before its own. It was recorded at commit
e001faf, on the present ``mux4``. The slot pulses open the transmission gates some 15 ps after the
phase edge, so a lane may change up to 55 ps after that edge (7.5 ps before its slot) and keep the
spread of the ``out`` crossings within 0.2 ps of its floor, which is 0.66, 2.44 and 0.07 ps at
typical, slow and fast (2.61 ps at slow with wire loads doubled). At slow that leaves about 17 ps
of the 25 ps slot setup.

The serializer presents about 4.4 to 4.5 fF on each phase, 3.5 fF on CK2, 5.0 fF on CK2B and
0.46 fF on each data input (charge per rising edge at typical). These were measured at commit
e001faf on the earlier clocked-inverter flop, which had 10 gate fins on its clock pin and 6 on its
data pin against 9 and 4 now, so they are upper bounds.
