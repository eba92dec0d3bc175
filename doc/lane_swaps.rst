Lane swaps
==========

The lane top, ``pavdrive_tx`` in ``lane/txlane.sp``, joins the clock path (``clocking``), the 8:4
retimer with the main and post muxes (``serializer``) and the output stage (``outstage``). The
lane bench (``benches/lane.py``) drives it with PRBS7 at 16 Gb/s into the far-end model and
compares the bits at the laser junction with those sent. The sign-off and ``make lane`` run it
through ``python3 benches/model.py --lane``, which first trains the logic on the model at the same
corner and hands the lane the codes that the logic loaded and the line bits sent after ready.

Any block can be swapped for a bench-only stand-in in ``benches/behavioural/`` with the same subckt
name and ports, named with ``--behavioural`` in a run with ``--corner``, so that one block at a
time goes on transistors. The clocking stand-in regenerates the four phases with about 11 ps edges
and ignores the DCC codes. The serializer stand-in is XSPICE logic of the same retimer and muxes.
The output stage stand-in steers code/63 × 11 mA between the pads through the 175 Ω termination and
forces full modulation onto pad A while idle. Stand-ins never enter the IP. Under the sign-off the
bench refuses any stand-in, and a missing block, far end or lost device stops it before it prints a
figure. For example, with only the serializer on transistors (after ``make cells`` and
``make kit``)::

    python3 benches/lane.py --corner typical --behavioural clocking,outstage

Stimulus
--------

The four phases start as a divide-by-two leaves reset (Serializer timing, Clock input at
start-up). With the clock path on transistors the bench delays CK2 by 80 ps, the clock path's delay
at typical, so that CK2 falls at 218.75 ps at the serializer's pins. Eight DFFHQNx1_ASAP7_75t_R kit
flops stand for the output flops of the 16:8 stage and launch a byte on each rise of CK2, with d0
first on the line. Clocks and data come through 100 Ω with 15 ps edges. Idle is released at 2 ns,
and the bits are compared from 3.5 ns on. ``stress_max_v`` covers every FinFET of the run, the kit
flops included with the same junction areas per fin as the project's cells, and
``stress_ip_max_v`` the IP's own cells. The kit flops have a supply of their own, which the energy
figure leaves out.

Run settings
------------

The lane runs under KLU with the trapezoidal rule at a largest step of 1.95 ps. Every source is a
B source, because a PULSE or PWL source sets a breakpoint at each ramp corner, where the step drops
to a tenth. Each ramp is averaged over 3 ps, which keeps its 50% and 10-90% points, because the
undamped trapezoidal rule would ring on a sharp corner into a stiff net and lift the stress
figures. The operating point starts from node sets at the idle levels of the pads and cathodes and
goes straight to source stepping, with 1 GΩ from every node as a DC path for the retimer's dynamic
nodes. A failed run is tried again with the other solver settings, down to Gear at 1 ps.

The 1.95 ps step kept every junction eye within 5 µA of Gear at 1 ps when it was chosen
(``python3 benches/model.py --corner CORNER --lane`` on commit 68b4c32 against the clean-clone run
of commit d17cae5, schematic, on an earlier output stage with a 150 Ω termination).

Results
-------

Figures are from the clean-clone sign-off run of commit ebd0adb, schematic. The codes are those
that the logic found on the model (modulation 63, bias 0, post 3, both DCC codes 32, and 31 with
resistors low). "R low" is slow with every resistor 15% low, "R high" fast with every resistor 15%
high and VANODE 2.755 V, and "wire ×2" slow with every estimated wire load doubled.

=================================  =======  =======  =======  =======  =======  =======
Figure                             Typical  Slow     Fast     R low    R high   Wire ×2
=================================  =======  =======  =======  =======  =======  =======
bits compared                      288      287      288      287      288      287
bit errors                         0        0        0        0        0        0
eye height (mA)                    2.3041   2.1525   2.4014   2.1073   2.2033   2.0418
eye width (UI)                     0.864    0.804    0.884    0.864    0.784    0.760
``stress_max_v`` (V)               0.7878   0.7360   0.8280   0.7360   0.8280   0.7360
``stress_ip_max_v`` (V)            0.7269   0.6943   0.7677   0.6942   0.7677   0.6883
energy (pJ/bit)                    2.2349   2.0415   2.4861   2.0933   2.1978   2.0522
model against lane, height (%)     2.456    0.233    2.819    2.177    3.613    5.670
model against lane, width (%)      5.093    6.965    5.882    3.241    7.653    13.158
CPU s a UI of the run              1.32     1.21     1.32     1.22     1.35     1.12
=================================  =======  =======  =======  =======  =======  =======

The specification asks for no bit error over at least 254 bits at every corner, an eye of at least
2.0 mA and 0.6 UI at slow (the height with resistors both high and low), no FinFET over 0.77 V,
and the model within 20% of the lane. Its stretch row asks for 2.0 mA at slow with wire loads
doubled and gates nothing. All are met except ``stress_max_v``, which the kit flops set and which
is recorded as out of reach (Serializer timing, Results). A run of about 290 bits proves no low
error rate, and ngspice's devices are noiseless in a transient, so the counts say only that those
bits arrived intact.
