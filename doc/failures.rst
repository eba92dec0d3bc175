Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design now carries.

Far end
-------

Trace delay too long
   Setting the ladder's inductance to Z0 times the delay gave 50.3 ps instead of 47 ps, because
   the skin branches (R in parallel with L) add internal inductance. L and C are now trimmed at
   8 GHz with the branches in place, which gives 46.1 ps at half peak and 47.4 ps of phase delay.

Valid ac output rejected
   The check of the .ac frequencies used a relative tolerance of 1e-9, but wrdata prints nine
   significant digits. The tolerance is now 1e-6.

Laser voltage 0.2 mV high in a DC sweep
   The sweep stopped iterating early at the default reltol and read 2.05024 V where .op reads
   2.05000 V. The laser's test deck sets reltol to 1e-6.

Clock path
----------

Inverter-chain DCC with switched capacitors
   The range spread about three times over corners (7.6% at fast, 22% at slow), and at mid-code
   the two halves' duties summed to 88% to 98%, because stages with different thresholds sensed
   the slow edges. At slow, 2-fin ramps did not finish inside a half period. The DCC is now a
   split-path stage whose resistor-set ramps carry MOS varactor banks.

Floating and weakly driven varactor plates
   Series switches left an off varactor's plate floating, so bit 5 loaded the ramp more than bits
   0 to 4 together and zero correction fell at code 36. Every plate is now driven to a rail by its
   own inverter, of two fins a unit, because one fin let the plates bump about 22 mV and took a
   FinFET to 0.757 V at fast.

Duty sum sensitive to the buffer ratio
   With a 1+1-fin keeper, one fin in the buffer after the split driver moved the sum of the p and
   n duties by 1.4%. A 3+3-fin keeper and a 6+8-fin buffer hold it within 0.26% at every corner.

Clock buffer rise and fall mismatch
   A 2+2-fin first stage gave rise and fall delays 2.8 ps apart at slow (1.1% of duty). It is now
   2+3 fins, which gives 0.2 ps.

CK2 placed without the clock path's delay
   CK2 does not pass through the clock path, which delays the four phases by 68 ps to 98 ps over
   corners, so a CK2 placed against the bench phases ate most of the 94 ps at the half-select
   sample. The bench now moves CK2 by the typical delay of 80 ps, which leaves only the corner
   spread of about 15 ps.

Bench phases started all low
   The lane and serializer benches started all four phases low, so P90 rose while P0 was still
   low and kicked a NOR2 node of the post mux4 to 0.7726 V at fast, a start that no quadrature
   source makes. The phases now start as a divide-by-two leaves reset (P0 and P90 low, P180 and
   P270 high), which the Serializer timing document sets as a requirement on the clock input.

Serializer
----------

Stacked-clock 4:1 mux slow and data-dependent
   Four three-high clocked stacks on one shared node gave 21 to 23 ps edges into 8 fF and 22 ps
   of crossing spread at typical, and a three-high stack gives only 113 uA at 10 fins, so widening
   did not help. The mux4 now makes a slot pulse pair for each slot and passes each bit through a
   transmission gate, with under 1 ps of spread and 14 ps edges.

Retimer flop too slow
   Clock-to-q was 37 ps at typical, with a 3-fin output driver into two mux4 lanes and the slave
   latch behind two clock inverters. The output driver is now 5 fins and the slave's nmos takes
   the clock pin directly.

One-UI select hops
   Passing the half select from phase to phase in one-UI hops needed 61.5 ps of each 62.5 ps at
   slow, and toggling the selects halfway between retime edges left 45 ps of retime setup. CK2 is
   now sampled on P90 and P180, each 94 ps from its edges, and copied in 125 ps hops, so each
   select has three UI to settle.

Floating and one-polarity nodes in the first flop and 2:1 mux
   The first dff used clocked inverters and the first mux2 was an AOI, whose stack middle nodes
   floated and were kicked past the rails on every edge (0.7876 V on xs1.n5pc and 0.7859 V in the
   mux2 at fast). Inverters and transmission gates with a delayed clock still gave 0.7877 V,
   because between the two clock edges only one polarity holds a storage node. The mux2 is now a
   transmission-gate mux, and every storage node of the flop has an always-on 1-fin keeper that
   the transmission gates overdrive.

Slow setup of the keeper flop
   The keeper flop needs 60.6 ps of setup for a 0 at slow (25.9 ps before), because its input
   inverter charges the master against the keeper, which leaves 8 ps of the select window at
   45/55 CK2 duty. Driving the master from d directly cut the setup to 10.9 ps but let every
   overshoot of the driving net reach the storage node (0.7717 V), so the slower flop was kept.

No kit flop within the specification's 0.77 V
   Every sequential cell of the kit's R, L and SL netlists (99 flops, scan flops, latches and
   clock gates) reaches 0.786 to 0.904 V at fast, because a clock edge kicks an internal stack or
   keeper node past a rail, as on the master keeper stack of DFFHQNx1. Slower clock edges gain at
   most 3 mV and four times the junction estimate brings DFFHQNx1 only to 0.779 V. The lane's
   stress row is recorded as out of reach while the 16:8 stage uses kit flops, and the IP's own
   cells are held by their own row.

Operating point at 0 C
   With eight kit flops and the retimer's dynamic nodes, gmin and source stepping both failed at
   the fast corner. The lane deck and the serializer bench add 1 Gohm (10 Gohm in the block
   bench) from every node to ground, which loads a node by at most 1 nA.

Slow serializer and stress decks
   The default solver took 2.7 times as long as KLU on the serializer deck, which now runs KLU
   with Gear. Raising the kit flop's extracted resistors below 1 ohm to 1 ohm saved only 11% of
   the stress run at typical (264.6 against 296.6 CPU s) with every figure within 0.1 mV, so the
   kit netlist stays as extracted.

Output stage
------------

Gap at the bias DAC's middle carry
   In the binary bias DAC the 32-LSB leg turned on about 0.1 ns after the five legs below it
   turned off, so a walk through 31 to 32 left each pad 1.2 to 1.4 mA short and the laser fell
   to 3.32 mA at slow. The upper three bits are now seven unary legs, and the walk crosses a
   binary carry in two steps that each switch legs one way. A decoder of NAND and NOR gates
   first left a stacked middle node at 0.781 V at fast, so it is built of inverters and
   transmission gates.

Modulation DAC held at full code through the walk in idle
   The modulation DAC forced its full code whenever ``tx_idle`` was high, through an idle switch
   beside every leg. Once the logic walked the codes in idle, the bias rose on top of full
   modulation (pad A 0.217 V at bias 62, FF, VANODE 2.755 V, 0 C). The idle switches and their
   inverter are gone, so the DAC follows its code, and the logic drives 63 in reset and idle.

Pad capacitance of idle cascodes
   The 64-fin lvt segment cascodes and the 512-fin bias-DAC cascodes, idle at bias code 0, added
   about 272 fF to each pad and held the slow eye near 2.0 mA. The segment cascodes are now
   24 slvt fins, which keep the headroom of the 64 lvt fins with 37% of their capacitance, and
   the bias-DAC pad cascodes 256 slvt fins. At 16 fins the segments lost current at the low pad
   and the idle laser fell to 6.68 mA. The stage now adds 53 to 59 fF to pad A at slow.

Bias-DAC cascode stress at code 63
   With 128 fins the pad cascode needed so much gate drive at 3 mA that its source fell to 0.41 V,
   and its drain-source voltage reached 0.81 V with the pad at the top of the window. 256 fins
   bring it to 0.70 V. A 128-fin second cascode also compressed the DAC at slow, and it is
   256 fins too.

Floating stack in the bias DAC at code 0
   At bias code 0 no current flows in the cascodes and legs, so their middle nodes were held by
   leakage alone. A 2 uA bleed from the reference mirror under each second cascode keeps them
   biased.

Modulation DAC full scale over corners
   Every mirror of the chain sees a lower drain voltage on its output than on its diode at slow
   and a higher one at fast, so the full scale ran from 10.85 mA to 12.02 mA. Wider switches and
   an 8-fin replica of an on switch over the 37-fin vtail diode brought it to 10.99 / 11.02 /
   11.46 mA (slow / typical / fast), and the replica has kept that ratio to the diode since. A
   taller tail stack made the spread worse, because it runs out of headroom at the tail's drain
   voltage.

Headroom bench read the termination
   out_headroom swept pad A with pad B at 1.0 V, so the termination added (VA - VB)/150 ohm to
   the stack's current and the bench printed 0.589 at a 0.35 V pad. Pad B now follows pad A.

Idle handover in the first predriver
   The first predriver switched its data tail off and a separate idle tail on at each idle edge.
   At idle entry the data tail rose within picoseconds and kicked outn past VDD (0.7853 V at
   fast, 0 C, VANODE 2.755 V), and where the idle tail came on first both segment switches were
   briefly off and the segment tail fell to 0.16 V (0.743 V at slow). At the release the idle
   tail let go first, and a data edge coupled outp 26 mV over VDD (0.769 V at fast). One-unit
   switches and 4 and 8 fF a slice on the tail gates held these near the limit until one tail
   under a lower idle pair replaced the two tails (Predriver swing following the resistor
   spread).

Predriver tails short after the release of idle
   At the release of idle every predriver slice connects gate_data (4 fF and the 12-fin tail
   gate, 32 slices, about 60 fC in all) to vbias, which the modulation DAC held with 1 pF and a
   3-fin diode at 20 uA. vbias fell from 0.378 V to 0.333 V at slow and came back with a time
   constant of about 7 ns (0.339 V at 3.5 ns, 0.376 V at 23 ns), so the lane compared its first
   bits with short predriver tails: 1.808 mA over 3.5 to 13.5 ns against 1.924 mA over 13.5 to
   23.75 ns (lane bench, slow). The diode then ran at 400 uA in 60 fins, the same current density,
   so vbias recovered with a time constant of about 0.4 ns (0.3767 V at 3.5 ns), where 200 uA
   still left it 1.8% low. The slow lane eye became 1.905 mA (halves 1.908 and 1.934 mA). vbias
   now comes from the replica slice and error amplifier in the modulation DAC's cell.

Main tap loaded by the tap selects' pass gates
   The tap select passed main and post to its output inverter through transmission gates, so a
   group's inverter and mux node hung on whichever tap its select chose. At post code 3 main
   carried 29 slices of that load and post 3, while the serializer's own benches loaded every
   mux4 output with 32 inverter gates, which hid it. At slow the mux4 that drives main reached only
   0.55 V of 0.665 V on a 010 pattern, where post swung rail to rail. This was the eye that the
   slow lane lost against the output stage's own testbench (1.909 against 2.178 mA). With wire
   loads doubled main reached 0.47 V on 0101 and the slow lane made 35 errors in 287 bits. Every
   tap-select input now drives an inverter ahead of its pass gate, so each of main, mainb,
   post and postb sees 32 inverter gates at any post code. The slow lane on the same codes then
   gave 2.130 mA and 0.848 UI with no error, and 1.959 mA and 0.776 UI with wire loads doubled
   (``python3 benches/lane.py --corner slow --bits 270``, with ``--wire-scale 2`` for the second).

Operating points of the output-stage benches
   Every cold operating point of the stage starts from a singular matrix and needs gmin
   stepping, and a DC sweep by alter failed at 2 of 49 points. The benches take a level only from
   a point whose own part of the log is clean, and solve a failed point again in a fresh ngspice
   with other solver settings.

Idle floor over the limit at low VDD and high R
   In reset and idle the B-side switch's drain floated above vcasc on leakage alone, while its
   gate sat at the predriver's idle low level, which falls with VDD and rises with R. That gave
   0.860 V at FF, 0.665 V, 3.045 V, R x1.15 and 85 C, and 0.804 V in a steady run of equal bits
   in data. A switched bleed under each cascode and a 6-fin idle tail fixed it.

No floor without iref
   With VANODE up before iref the DACs sink nothing, the pads rise to 2.16 V and the stack sees
   1.23 V. The power-up rule puts VDD, iref and reset up before VANODE, and VANODE down before VDD
   and iref, and the outstage bench runs every permitted order.

Bias step sagged the modulation current
   Each bias leg's gate was switched onto the iref diode node through a 1-fin pass device, so a
   bias step from 13 to 32 drew its gate charge from the node that also feeds the modulation DAC
   (iref fell 21 mV and the modulation current sagged 0.47 mA for about 10 ns at typical). The
   legs now switch onto the bias DAC's own gate node, fed from a copy of iref.

Bias step at full modulation slow to settle at fast
   A bias step from 0 to 62 at modulation code 63 left the modulation current 58 µA outside its
   held range after 3.5 ns at fast. The pads' step moved the segment tail nodes by 0.2 V, which
   kicked ``vtail`` through the tail devices' gate-drain capacitance, and ``vtail`` recovered with
   a 4 to 5 ns time constant. The modulation DAC's legs and ``vtail`` diode were doubled at the
   same current density, which halves that time constant, and the step now recovers in 2.0 ns.

Laser slow to settle after a logic code step
   After a release of idle or a register write, the laser at slow took 11.7 ns to settle to 1/32
   of its step, and 16 ns after a write from 63/0 to 29/62 it was still 7.6 µA off against a
   3.8 µA band. ``vtail`` had to travel from its level at code 63 to its level at code 29, and
   since the diode runs near weak inversion its time constant is the 5 pF on ``vtail`` over the
   leg current (about 2.7 ns at code 29). Every current in the DAC was doubled again at the same
   density (8 µA LSB, 148-fin diode), which halves that time constant, and the write now settles
   in 9.9 ns at slow with full scale unchanged.

Bias DAC leg node floating after a write back
   At fast, after a register write back from 29/62 to 63/0 in data, the laser stayed 0.07 to
   0.14 µA above the run held at 63/0 to the end of the 16 ns window, outside its 0.053 µA band.
   The middle node of each bias DAC leg floated when its bit went low: the falling gate left it
   about 25 mV below ground, it recovered only by leakage with a time constant of about 30 ns,
   and the top device's extra leakage drew current from pad A. A clamp of one lvt fin per LSB,
   gated by the bit's inverted level, now holds the node at ground while the bit is low, and the
   write back settles at 15.77 ns.

Output-stage runs retried under KLU
   The steady operating points at the FF crossing and the data transient at slow, 2.755 V, 85 C
   failed under both KLU settings before the sparse solver passed, which wasted 60 to 250 CPU s
   a point. The output-stage bench now tries the sparse solver first.

Supply transient stepped too coarsely
   The outstage bench's supply transient first took 20 ns steps, which held a tap-select
   inverter's output up to 90 mV over VDD through the holds at 85 C, and the sign-off read
   0.8268 V at fast, VANODE 2.755 V, 85 C on a state that 2 ns steps do not show (0.7356 V). On
   those cells 10 ns steps still read 0.7492 V, so 2 ns was kept until the cells changed. The
   transient now takes 10 ns, and the bench stops when the held reset state lies more than 1 mV
   from the data run's operating point, which the old cells failed by 9.8 mV at 10 ns.

Faster output-stage transients that moved the figures
   Looser settings of the outstage bench's data transient saved time but moved what it reads.
   ``reltol=2e-3`` or ``trtol=14`` saved 11 to 13% of the Newton iterations and moved pad levels
   and worst pairs by up to 2.5 mV, and the trapezoidal rule and 20 ps steps raised the worst
   pair by 3 and 8 mV on pairs that no finer run shows. The data transient keeps Gear at 10 ps
   with device currents converged to 1 nA.

Slow eye with every resistor 15% low
   With RT 150 Ω and 5 kΩ predriver loads the slow lane gave 1.965 mA with every resistor 15%
   low against 2.122 mA with them 15% high. The low termination kept more of the segment current
   on chip, and the predriver's smaller swing no longer steered the segments fully at SS and
   85 °C (``make eye-budget``). The first attempt, RT 175 Ω and 6.25 kΩ loads with the code
   clamp's split raised from 0.37 to 0.405, gives 2.069 and 2.110 mA (``signoff sim
   signoff/pavdrive.toml lane --corner slow --at rscale=0.85,1.15``, schematic, commit 079e0e2).
   Pad A in idle at slow, 85 °C and VANODE 2.755 V falls from 0.423 to 0.390 V.

Predriver swing following the resistor spread
   The predriver's tail was a mirror of iref, so its swing followed its load resistors. At FF,
   0.735 V, VANODE 2.755 V with every resistor 15% high the wider swing and the slower output
   node let the segments' kick hold ``outn`` 46 mV over VDD in the idle after data, and the
   stage read 0.7813 V at 0 °C and 0.7708 V at 85 °C (outstage bench, commit 27a3c70). The whole
   lane read 0.7784 V on its IP cells at the release. The idle then switched the data tail off
   and a separate idle tail on, so both outputs sat at VDD for about 50 ps. Idle is now a lower
   pair that steers the one tail into ``outn``, and the tail is held at I·R = 0.67 VDD by a
   replica. The stage reads 0.7661 V at that point with post codes 3 and 10 loaded as the logic
   loads them.

Predriver stack starved at SS with resistors low
   The first replica-biased predriver had 4-fin data switches and a 16-fin tail under the idle
   pair. At SS, 0.665 V, 85 °C with every resistor 15% low the on switch dropped 0.17 V, the tail
   fell into triode with 42 mV across it, the error amplifier ran to its rail and the swing was
   0.39 V instead of 0.43 V. The idle path, one device shorter, swung 0.51 V. The data switches
   are now 8 fins, the tail 24 fins, and the idle path has a copy of the data switch, so idle and
   data drop the same voltage and match the replica.

Idle pair's gates kicked by data edges
   With the idle pair's gates driven straight from the ``idle`` port and a 1-fin inverter, data
   edges kicked ``idle`` 31 mV below ground and ``idle_n`` 25 mV above VDD through the tail and
   ``outn`` (0.790 V on the inverter at FF, VANODE 2.755 V, resistors 15% high). Two local
   inverters of 4 fins a slice then drove both gates (0.754 V on the predriver there).

Release kick on the post groups' high gates
   With the idle pair's gates switched in 40 to 80 ps, a release onto a zero at post code 3
   moved the main groups off pad A at once while the post groups stayed on it. Pad A stepped up
   from about 0.36 V, where the post groups' stacks sit in triode, and the step rode their high
   gates 60 to 80 mV over VDD (0.793 V at fast, VANODE 2.755 V, 0 °C in the outstage bench, and
   0.817 V in the lane with every resistor 15% high). Symmetric filters of 20k/mult into 20 fF a
   slice still read 0.781 V, because the gates crossed near threshold and handed the tail over in
   80 ps. Each idle gate now turns on through a 1-fin pmos into 20 fF a slice and off through
   80k/mult, so the tail moves over some hundreds of ps (0.7617 V there, and 0.7677 V for the
   lane's IP cells with resistors high, set by the mux4).

Tap select kicked by a post-code load on a data edge
   A post-code load that landed on a data edge stepped ``sel_n`` 11 mV under ground while the
   pass gate kicked the input inverter's output 24 mV over VDD (0.7703 V at fast, VANODE 2.755 V,
   0 °C). A series resistor on the select held both pass gates half on for 0.1 ns, and a post
   write in data then starved the predriver's tail (0.7796 V). 5 fF a slice on both select lines
   held the stage to 0.7618 V, but the de-emphasis run then ended in a time step too small at a
   tap step under every solver setting, with 2 fF or with the capacitor on ``sel_n`` alone too.
   A 5 fF on the select line alone did the same at fast and slow. The input inverters are now 2
   fins and the select lines carry no capacitor (0.7627 V).

Duty detector
-------------

Swap crossing with its own offset
   The first 1+1-fin transmission gates fed the StrongARM pair's gates directly, and seed 1 at
   typical gave +0.35 mV straight and +5.35 mV swapped. The clock edge kicks charge onto the
   pair's gates, and mismatched gate resistances then leave an offset in the input path that does
   not swap. 2+2-fin gates and 4 fF on each gate of the pair take the kick, and the straight and
   swapped offsets of every seed now add to at most 0.4 mV.

Latch outputs kicked past VDD
   At fast the high output rose 41 mV above VDD (0.776 V) when precharge began, coupled from the
   other output, and with a 1-fin equaliser between the outputs the evaluation edge still coupled
   through the precharge devices to 0.771 V. A 1+1-fin clock driver and 1 fF on each latch output
   now hold the kick to 17 mV.

Set and reset lines pulled below ground by the swap
   The output crossing's gates were driven by swap and by swapb from an inverter 9 ps later, so
   their kicks did not cancel and the keeper's set and reset lines dipped 30 mV below ground. The
   gates now take swapb and a copy of swap through an always-on transmission gate of the same
   delay.

Duty bench too slow for CI
   A whole search on transistors takes 10 to 25 minutes a seed, and the first bench, one ngspice
   process a run at a 1 ps step with every decision on the whole deck, still took 24 to 37 CPU
   minutes a corner on a shared machine. Letting the trapezoidal rule choose steps up to 4 or 5 ps
   moved the duty by 0.02 to 0.12%. The bench now keeps its processes open in pipe mode, takes
   fixed 1.5 ps and 2 ps steps and decides on a small deck of each pair's comparator, checked on
   the whole deck at the loaded codes (222 to 256 ngspice CPU s a corner in the clean-clone
   sign-off run of commit ebd0adb).

First period of a duty run not settled
   Reading the first whole period after the operating point, seed 4, Q pair, code 20 at typical
   read 50.897% in the duty run and 50.633% in the decision run, while both read 50.645% a period
   later, because the DCC starts away from its periodic state. Duty and residual runs now read the
   period that begins at ckp's first fall after 0.15 ns.

Filter preset moving the DCC's duty
   The preset on the filter's first capacitor sets the current in its 36 kohm resistor, and a
   preset 30 mV off moved the DCC's duty by 0.02% (slow, seed 1, code 48). Duty runs now preset
   the filter at a level interpolated from the codes already measured.

Comparator clocked after the preset drifted
   The first decision runs clocked the comparator at 0.2 ns, and by then the filter had drifted
   from its preset enough to turn seed 2's straight decision at code 47 at typical, which lay
   within about 0.1 mV of the threshold, so the bench disagreed with the closed loop. The
   comparator is now clocked at 50 ps and read 0.25 ns later, and bench and loop agree.

Decision read mid-swing after source stepping
   With source stepping on the duty bench's whole deck, the operating point started the
   comparator's keeper at a rail, and a decision near the threshold (seed 8, Q, code 17 at slow)
   was still falling at the read. Gmin stepping leaves the keeper in the middle, so only the deck
   without the comparator takes source stepping.

Phase means moved by clock sources without breakpoints
   B-source clocks saved 11% of the duty runs' time points at 2 ps, but at slow they moved the
   difference of the phase means by 0.07 mV (seed 1, Q, code 18), which turned a decision and the
   loaded code. The duty bench's clocks stay PULSE sources, whose breakpoints keep that error at
   0.014 mV at 1.5 ps.

Duty and phase means read off the time step
   The mean over the samples inside a period left out up to a step at each end (0.1 to 0.2 mV at
   1 ps), which turned seed 12's Q decision at code 19 at fast and read 0.338% for the fast
   residual against 0.297%. At 2 ps the trapezoidal rule also read duties 0.006% low on average,
   even through a spline. The phases are now read through a cubic spline of the samples, and duty
   and residual runs take 1.5 ps, while decisions, which need only a logic level, take 2 ps.

Netlists
--------

Resistors and capacitors not scaled
   The netlister searched xschem's stock library first, so its resistor symbol (with no rscale)
   shadowed the project's, and the capacitor format came out as a bare brace because xschem read
   `@value*cscale` as one attribute name. The project's symbols now come first and the format
   reads `@value *cscale`. Every slow and fast block figure was run again afterwards.

Parallel build lost a cell's transistors
   Every netlister process rewrote one shared rc file and home, ignored xschem's status and
   output, and checked only for ".ends". Under `make -j8` xschem then lost symbols at random and
   wrote "IS MISSING" lines in place of devices (out_tapsel17 came out with none of its 14), and
   the lane still ran with its main group dead. Each xschem call now has a home and rc file of
   its own, and the netlister writes nothing for a cell when xschem fails or complains, when a
   line reads "IS MISSING", or when the netlist holds fewer devices than the schematic has
   device symbols. Three `make -j8 cells` builds now give identical netlists.

Lane bench
----------

Kit flop operating point at NaN
   The kit's flop netlist carries 10 micro-ohm parasitic resistors, on which ngspice's default
   solver failed. The lane deck uses KLU with Gear integration.

Behavioural stand-in taken silently
   When lane/outstage.sp or the far end was missing, the bench took the stand-in from
   benches/behavioural and printed its figures as the lane's. A stand-in is now used only when
   named with --behavioural outside the sign-off, and a missing block, far end or lost device
   stops the bench before it prints any figure.

Mismatch seeds ignored under the sign-off
   ngspice keeps the first seed that it reads, and the sign-off header sets one, so a seed
   placed after the header gave every seed the same sample. The de-emphasis and comparator decks
   put their seed ahead of the header, and both benches fail when every seed agrees.

Comparator bench stalled at the swap edge
   At FF, 85 C and 0.665 V the trapezoidal integration stopped with a time step too small at the
   swap edge. Gear integration runs through it, as a half step does, with the same figures to
   0.01 mV at the locked corners.

De-emphasis run stopped at code edges
   On the replica-biased predriver the de-emphasis transient, whose step grows to 10 ns in a
   hold, ended in a time step too small some tens of ps after a tap-code step for 4 of the 12
   seeds at typical, because the kit's FinFETs can need 1 or 2 ps steps through a step. A run
   that stops is now run again with a time point every 2 ps for 100 ps from each edge, and with
   them all 36 seed runs of the three corners finished with the levels of the first setting.
   Once the modulation DAC lost its idle switches, typical seed 5 stopped at its first time point
   under KLU with and without the forced points, and finished with them under the default
   solver, which is now the next rerun.

Lane operating point lost with the new flops
   With the transmission-gate flop and mux2 in the lane, every stepping method ended with the
   laser diode reversed at typical (KLU) and at slow (default solver), although each cell alone
   was fine. The deck now sets nodes at the idle levels of the pads and cathodes, which the
   operating point then finds at every corner.

Finished run failed by the log check
   A "singular matrix" warning during gmin stepping, which then completed, was taken as an
   error. The bench now checks instead that the raw file reaches the stop time.

Trapezoidal ringing at sharp source corners
   With the lane's sources as B sources and the trapezoidal rule at 2 ps, each sharp ramp corner
   made the stiff nets behind the 100 Ω sources ring from step to step. At typical CK2B overshot
   VDD by 4.5 mV, and stress_ip_max_v read 0.7286 V on xser.xw7.n4p against 0.7269 V with gear at
   1 ps. Each ramp is now averaged over 3 ps, which leaves its 50% and 10-90% points in place, and
   the figure is back to 0.7269 V.

Lane eye low at fast with a 2 ps step
   The trapezoidal rule at 2 ps gave a 2.3249 mA eye at fast against 2.3304 mA with gear at 1 ps,
   more than the 5 µA that run settings may move it. At 1.95 ps the run gave 2.3268 mA, so the
   largest step is 1.95 ps.

Operating points through three failed methods
   Every operating point of the lane and pulse runs failed plain Newton, then dynamic and true
   gmin stepping, before source stepping converged (26.5 CPU s for the lane at slow). Both runs
   now start with source stepping, which reaches the same point to the printed digit in 5.1 s.
   The pulse run's operating point also failed under KLU at slow, so its settings start with the
   default solver.

Slow eye lost to doubled wire loads
   In the wire-load study of commit 0964a6d the slow eye with every wire load doubled fell from
   2.133 to 1.946 mA, under the specification's stretch row of 2.0 mA, because the mux4 and
   tap-select outputs slowed. At slow with the loads doubled, 24-fin mux4 output inverters or
   2-fin tap-select output inverters each gave 1.977 mA against 1.959 mA, about a tenth of the
   loss, so neither driver carries most of it. Layout must keep the tracks from the muxes to the
   slices within the estimate (Wire-load study, Study at every corner), and the present lane gives
   2.042 mA with the loads doubled.

Measurements
------------

ASCII raw files read as binary
   The header parser stored the `Values:` marker as a format name, so ASCII files went down the
   binary path. The time check caught it, and the marker now selects ASCII.

Sampling phase pulled by one wrong bit
   Choosing the phase by the widest min/max opening let a single wrong bit turn 1 error into 49
   at the wrong latency. The phase is now the middle of the widest run of delays with the fewest
   errors, on one axis that joins latency and phase.

Eye centred on a UI boundary
   On a flat-topped eye the trial centres tied on height, so a trial whose UI boundary cut the
   open eye could win. The trial with the widest eye now wins and the eye is folded again about
   its middle.

De-emphasis levels from operating points
   The first de-emphasis bench solved an operating point for every level. Each started cold,
   because ``alter`` keeps the mismatch but not the solution, and ended in about 300 iterations
   of gmin stepping (1,177 CPU s at slow), and at the default reltol it stopped up to 2.5 µA from
   the solution, which read 0.0007 dB at post code 0. A DC sweep from one level to the next did
   not converge on a data step either. The bench now steps one transient a seed through every
   level and takes a level only when the last quarter of its hold moves it by at most 0.1 µA.

Flow timing reports misread
   ``report_checks`` without ``-group_path_count`` prints the worst path of every path group,
   ``find_timing_paths`` gives a register's output pin as a startpoint that ``report_checks
   -from`` refuses, and a generated clock's period reads 0 until the timing is updated. With four
   digits the derate of a 550 ps path also came out just under 5%, and one ``puts`` of the whole
   written SDC came out with two lines spliced. The flow bench now takes the worst of all groups
   against ``report_worst_slack``, passes startpoints with ``-through``, prints the clocks after
   the derate reports, reports six digits and prints the SDC a line at a time.

Logic
-----

Laser low level under its floor at the first clamp rule
   The first rule held the nominal low level at exactly 3.5 mA (post code 0 gave mod 61 and
   bias 4), but the outstage bench measured 3.455 mA at slow, 0 C and VANODE 2.755 V, because
   both DACs run a few percent low there (0.0449 mA a bias LSB against 0.0476). The clamp now
   keeps 3.651 mA after the bias code is rounded. With the split of 0.405 for RT 175 Ω (0.37 at
   150 Ω) it gives mod 51 and bias 22 at 5.5 mA and post code 0, three codes over the bias of 19
   at which the outstage bench reaches 3.5 mA at that corner (schematic, commit 079e0e2).

Code block too slow for the word clock
   A first estimate with slow cells and no wires put the clamp and bias arithmetic 739 ps over
   the 1 ns word clock, and with three clocks a step the stock flow at slow still failed setup by
   64 ps, because the step decode, the OR into the trial code and the multiplier shared a clock.
   A step now takes four clocks with the trial codes in a register of their own, so every
   multiplier starts from registers, and the pass grew from 42 to 56 word clocks.

Reset test refused on its own result line
   The simulation wrapper first looked for "error" anywhere in the log, and the reset test's
   result line reads "user_data rising errors 0". It now looks for the simulator's own ERROR and
   FATAL lines and its exit status.

Bias on the DAC in idle
   The sequencer ramped the bias code onto the DAC while idle forced full modulation, so a low
   modulation request at a high target put up to 63 bias codes on top of the floor and took pad A
   under its window. The logic then drove bias 0 and modulation 63 whenever tx_idle was high, and
   both codes stepped on the release clock, which the code walk below has replaced.

Clipped search not flagged
   The pair check looked only at the spread and the mean, so a search stopped at code 63 gave an
   offset that no longer cancelled (38.8/61.2 with +20 mV loaded a -1.21% residual and raised
   ready). A pair is now flagged when either search ends at 0 or 63.

Tap load timed out after a late write
   The code block finished its pass before taking a new request, so new codes could come 84 word
   clocks after a write, past the 64-clock tap-load limit. The block now restarts its pass on a
   changed request and the sequencer restarts the tap-load wait.

Word register to the 16:8 stage
   The stage took the word one ``clk_ser`` period after the word clock's edge that launched it.
   The word clock's tree arrived 455 ps late against 60 ps for ``clk_ser`` at slow, so setup
   failed by 55 ps. The stage now loads on the ``clk_ser`` edge that launches the next word,
   which leaves a word period less the skew for setup and the skew for hold, and the bytes leave
   one ``clk_ser`` cycle later in the same order.

Reset removal on the word-clock flops
   Every word-clock flop was released straight from the ``clk_ser`` reset synchroniser, so its
   removal check compared a ``clk_ser`` launch with a word clock arriving about 400 ps later,
   and the flow's hold repair stalled on it. A second two-flop synchroniser on ``clk_word`` now
   releases them, so recovery and removal are timed within the word clock.

Serial data timed against the wrong retimer edge
   The flow's SDC first timed ``ser_data`` against the rising edge of an exact 50% ``clk_ser``,
   while the retimer takes each byte on the falling edge, which a 45/55 clock moves by 25 ps. The
   SDC now times the port at the falling edge with a 50 ps output delay and 25 ps of inter-clock
   uncertainty from the rising to the falling edge, and ``ser_data`` then kept 34.7 ps at slow.

Constraint slip found only after routing
   The layout fault that leaves the derate out of the SDC ran synthesis, placement and routing
   before the flow bench printed ``derate_pct = 0.00``, 922 CPU s on one machine and 2,484 on
   another. The bench now times the floorplan with the SDC in OpenSTA and stops there when a
   clock, the derate or a port delay is missing, which catches the same fault in 42 s.

Phase counter at slow
   The counter's carry chain and its stop at 65,535 fed its own enable, and the state machine
   compared the count with each limit in the same clock, which left 2.1 ps at slow. Registering
   the compare against ``train_limit`` less one then failed by 105.2 ps on the limit's borrow
   chain. The flags now compare a second counter kept one count ahead with the limits as they
   stand, a clock early, and the counter keeps 134.1 ps.

Ripple adders in the code block
   With the phase compares registered, the code block's scaled product (``codes.half_swing``)
   became the worst word-clock path, 17 and 39 ps short at slow on two layouts, because the
   platform's adder map made every adder a ripple chain of full-adder cells. The flow now leaves
   the adders to Yosys's lookahead mapping, and the path keeps 85.0 ps.

Ramp time-out at legal register values
   The reset ramp limit of 512 word clocks was under the ramp of a legal register set (ramp step
   15 to bias 63 at target 567, about 1,003 word clocks with the code block's pass), and Ramp and
   Taps compared with > against a counter that stops at 65,535, so that limit disabled them. The
   reset limit is now 1024 and every phase compares with >=.

DCC override during training
   An override written while det_clk was high sent the sequencer to the tap load with det_clk and
   det_swap left high, and an override cleared in ready left the written codes in use with nothing
   to show it. The override now lowers det_clk, then det_swap a word clock later, before leaving
   the training, and status bit 7 shows written codes until a training loads its own.

Code pair stepped in one word clock
   Both codes stepped together at the release, at a register write in data and on the return to
   idle. A bias leg switches in about 0.1 ns and the modulation DAC follows in about 1.4 ns at
   slow, so the laser sat at the new bias with the old modulation for nanoseconds (2.980 mA at
   slow on a write from 29/62 to 63/0). The logic now walks every change one code at a time, the
   code that raises the low level first, each pair checked against the floor and each move held
   ``ramp_step`` word clocks after a five-clock turn.

Idle pair under the floor with data on
   At post codes 0 to 2 the idle pair itself holds the laser under the floor in data (3.273 mA at
   post 0), so no walk back to it with data on can keep the floor. The return to idle now raises
   the post code to 3 before it walks, and tx_idle rises at 63/0.

Bias two legs ahead in idle at post 0
   Checked at post 0, the walk out of the idle pair could not lower the modulation until the bias
   was at 16, which put 0.76 mA more through the laser than the idle pair while every segment sat
   on pad A. Walks in idle now check the floor at post code 3 or above, and the bias never leads
   the full modulation by more than one leg.

Model
-----

Modulation DAC model summed from its legs
   A binary-leg model with the legs measured up from code 0 summed to 11.41 mA at code 63
   against 11.02 mA measured at typical, because the DAC compresses at the top. Legs measured
   about the loaded code then failed the model's own monotonic assertion at slow (leg 5 at
   5.582 mA against 5.632 mA for the legs below it), which stopped the model run. The DAC model
   is now a 64-entry table measured at codes 0, 8, ..., 56, 63 and at the loaded code, linear
   between.

Pulse response from lone bits
   Through the output stage alone, a lone one in zeros and a lone zero in ones differed by up to
   0.45 mA at typical, and after a long run of zeros the low level kept sinking for tens of UI
   (4.09 to 3.93 mA at slow), so the lone one's response summed to 1.66 mA against a 2.98 mA step
   at slow. Their average gave a 1.77 mA eye where the transistors gave 2.17 mA. The baseline and
   pulse are now fitted by least squares to PRBS7, phase by phase.

Pulse response through the output stage alone
   Fitted through the output stage alone with ideal 15 ps data edges, the pulse reproduced the
   stage within 0.047 mA rms at slow, but the model's eye (2.142 mA, 0.908 UI) was 17.0% and
   27.5% from the slow lane's (1.831 mA, 0.712 UI). The extra closure is data-dependent and comes
   from the flops, muxes and clock path, since the lane's threshold crossings spread over 17.9 ps
   while their mean per slot moved by at most 2.4 ps. The pulse run now takes the whole data path
   from the retime flops on, which brought the same lane within 1.6% and 1.7%.

Filter fit overflow
   The two-pole fit of the detector filter first ran unbounded and overflowed the exponential on
   a wild trial step. It now runs with the time constants bounded to 1e-4 to 1e3 times the run's
   length.

Sign-off run
------------

Results shared between benches
   To save CPU time the lane, model and duty benches at one corner kept their block, pulse and
   duty runs in a shared store, so a figure of one bench rested on another bench's run and two
   benches raced for the same entries. The store is gone. Each bench runs every simulation of its
   own figures, and the duty bench, which trains the seeds anyway, makes the jitter estimate.

Flow repair timed against mixed corners
   The flow's own timing during repair mixes the corners on the divided clock. After global routing
   it reported a slow setup miss of 55 ps on the code block where the bench's slow timing run of
   the routed layout found none, and on one layout the post-CTS repair put nine buffers in front of
   a side load of the code block, which cost that path 255 ps. The routed figures come only from
   the bench's own timing runs, one corner each, and the repair keeps its buffer moves, since
   without them the worst path came out 22 ps worse.

Detailed routing the flow's largest cost
   Detailed routing took most of the flow's CPU time whatever the density or the number of routing
   layers, because its first two passes rip up and reroute the whole block, and four routing
   layers instead of six left more violations and took longer. A free site beside every cell in
   detailed placement and no incremental repair now save about 110 CPU s a run, with the slacks
   within 0.6 ps.
