====================
pavdrive datasheet
====================

pavdrive is one 16 Gb/s NRZ transmitter lane that drives a VCSEL in a parallel optical module. It
is designed on the ASAP7 predictive FinFET PDK with a 0.7 V core, and it is licensed as IP to the
module's driver chip. The laser's anode sits on an off-chip 2.9 V rail, and the core steers the
modulation current through the laser's cathode. The other branch of each steering pair drives a
dark replica of the laser through an identical trace, so the pair stays balanced and the anode
rail sees a nearly constant load. The cathode moves between about 0.42 V and 1.28 V across
current and rail tolerance, while no FinFET of the IP may see more than 0.77 V between any two
terminals. Each steering switch therefore sits under a cascode whose gate follows the anode rail.

The analog blocks are schematics (xschem leaf cells and SPICE above them) and have no layout yet.
The logic is synthesisable SystemVerilog and has been routed in the PDK's stock OpenROAD flow.

::

    16b @1G   +--------+ 8b @2G +--------+ 4b @4G +------+ main +------+      padA --- trace A --- laser (130R + D)
    tx_word ->| 16:8   |------->| 8:4    |---+--->| mux4 |----->|      |==> A  |  RT/2                     |
    or PRBS7  | logic  |        |retimer |   |    +------+      |predrv| segs  CT--C_T                   VANODE
              +--------+        +--------+   |    +------+ post | CML  |==> B  |  RT/2                     |
                 ^ clk_ser = CK2   ^ CK2 pair +--->| mux4 |----->|      |      padB --- trace B --- replica (130R + D)
                 |                 |               +------+      +------+        ^ bias and modulation DACs, cascode bias
    bench P0/P90/P180/P270 -> clkbuf -> DCC (I: P0/P180, Q: P90/P270) -> muxes, retimer;  duty detectors (not yet in pavdrive_tx) -> logic

The logic hands the lane one byte every 500 ps on ``ser_data``. The 8:4 retimer splits it into
four lanes at 4 Gb/s, and two quarter-rate 4:1 muxes, clocked by the four 4 GHz phases, interleave
them into the main bit and the post bit (the main bit one UI later). The phases pass through CMOS
buffers and a duty-cycle corrector (DCC) on each differential pair. A tap select and a CML
predriver drive each of five groups of cascoded current-steering segments (17, 8, 4, 2 and 1 of
32 equal segments). The group of 17 always carries the main bit, and post code k puts k segments
on the inverted post bit, which gives a de-emphasis of 20·log10(32/(32 − 2k)) dB. A 6-bit
modulation DAC sets the segment tails and a 6-bit bias DAC sinks a DC current from each pad. A
back termination of 175 Ω (RT) sits between the pads with its centre tap decoupled.

The far end that every figure below assumes is the project's own model. Each pad carries 150 fF of
pad and ESD and drives a 7 mm, 50 Ω organic module trace with 3 dB of loss at 8 GHz. The laser is
130 Ω in series with a diode of 120 fF junction capacitance, biased near 5.5 mA at 2.05 V, and the
replica is the same. No compliance with a standard is claimed for this channel.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Quantity
     - Range
     - Notes
   * - core supply VDD
     - 0.665 to 0.735 V
     - 0.7 V ± 5%
   * - anode rail VANODE
     - 2.755 to 3.045 V
     - 2.9 V ± 5%, off chip, also sets the cascode bias (0.317 VANODE)
   * - temperature
     - 0 to 85 °C
     -
   * - reference current ``iref``
     - 100 µA
     - into the pin, sunk by the modulation DAC's nmos diode. Every current of the stage is
       derived from it.
   * - bench clock, four phases
     - 4 GHz, 50% duty nominal
     - P0, P90, P180 and P270, one a quarter period (62.5 ps) after the other
   * - CK2 pair (``ck2``, ``ck2b``)
     - 2 GHz
     - the retimer's clock and the logic's ``clk_ser``, duty within 45/55
   * - pads A and B
     - 0.35 V to 1.35 V
     - the stack's window at VANODE 3.045 V, whose top scales with VANODE

Every result is judged at three corners of process, supply, temperature and passive spread.
Resistors and capacitors are ideal with a spread of ±15%, which takes both directions at the slow
and fast corners where a row asks for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - VANODE (V)
     - Temperature (°C)
     - R and C
   * - typical
     - TT
     - 0.700
     - 2.900
     - 25
     - × 1.00
   * - slow
     - SS
     - 0.665
     - 2.755
     - 85
     - × 1.15
   * - fast
     - FF
     - 0.735
     - 3.045
     - 0
     - × 0.85

The four phases must start as a divide-by-two leaves reset. P0 and P90 start low and P180 and P270
start high. On the first edge P0 rises as P180 falls, and a quarter period later P90 rises as P270
falls. From then on every phase keeps its duty. The DCCs correct a pair's duty error of up to
about ±10% at typical, and the logic trains them from the duty detectors at every bring-up.
``pavdrive_tx`` does not hold the duty detectors yet (Limitations). CK2 falls 218.75 ps and rises
468.75 ps after P0 rises, measured at the serializer's pins, so the source of CK2 must follow the
phases by the clock path's delay (about 80 ps at typical). The lane was run with CK2 placed so,
and a CK2 about one UI later loses bits.

Pins
----

The lane's top cell is ``pavdrive_tx``. Its codes and ``idle`` come from the logic's outputs
below, and the benches drive them through 1 kΩ and the data and clocks through 100 Ω with 15 ps
edges.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Pin
     - Dir
     - Use
   * - ``d0`` to ``d7``
     - in
     - one byte every 500 ps from the 16:8 stage's output flops, launched on the CK2 rise. Bit k of
       each byte leaves on ``dk``, and bit 0 goes first on the line.
   * - ``ck2``, ``ck2b``
     - in
     - 2 GHz pair. The retimer takes each byte on the rise of ``ck2b``.
   * - ``p0_in``, ``p90_in``, ``p180_in``, ``p270_in``
     - in
     - the four 4 GHz phases of the bench clock
   * - ``dcci5`` to ``dcci0``, ``dccq5`` to ``dccq0``
     - in
     - DCC codes of the I pair (P0/P180) and the Q pair (P90/P270). Code 32 is no correction.
   * - ``mod5`` to ``mod0``
     - in
     - modulation DAC code, about 11 mA across all 32 segments at code 63
   * - ``bias5`` to ``bias0``
     - in
     - bias DAC code, 0 to 3 mA from each pad in 63 steps
   * - ``tap3`` to ``tap0``
     - in
     - post code, 0 to 10 as the logic clamps it
   * - ``idle``
     - in
     - high from reset until data is enabled. Every segment then sits on pad A and the
       modulation DAC is forced to full scale.
   * - ``iref``
     - in
     - 100 µA reference current
   * - ``pada``, ``padb``
     - out
     - to the laser's cathode and to the replica, each through its trace
   * - ``vanode``
     - supply
     - the laser's anode rail, 2.9 V
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V core and ground

The logic's top module is ``pavdrive_logic``. It divides ``clk_ser`` by two into the 1 GHz word
clock, which it brings out on ``clk_word`` so that the user's data and the register port can be
timed against it.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Port
     - Dir
     - Use
   * - ``clk_ser``
     - in
     - 2 GHz clock (CK2)
   * - ``rst_n``
     - in
     - reset, low active and asynchronous. Each clock domain releases it through its own
       two-flop synchroniser.
   * - ``clk_word``
     - out
     - 1 GHz word clock. ``tx_word`` and the register port are captured on its rising edge.
   * - ``reg_addr[4:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - register write on a rising edge of ``clk_word`` with ``reg_we`` high
   * - ``reg_rdata[15:0]``
     - out
     - the register at ``reg_addr``, one word clock after the address
   * - ``tx_word[15:0]``
     - in
     - user data when PRBS7 is off. Bit 0 goes first on the line.
   * - ``ser_data[7:0]``
     - out
     - to ``d0`` to ``d7``, launched on the rising edge of ``clk_ser``, low byte first
   * - ``mod_code[5:0]``, ``bias_code[5:0]``, ``post_code[3:0]``
     - out
     - to ``mod``, ``bias`` and ``tap``. 63, 0 and the loaded post code while ``tx_idle`` is high.
   * - ``dcc_i[5:0]``, ``dcc_q[5:0]``
     - out
     - to ``dcci`` and ``dccq``
   * - ``tx_idle``
     - out
     - to ``idle``
   * - ``det_clk``, ``det_swap``
     - out
     - comparator clock and input swap, shared by both duty detectors
   * - ``det_i``, ``det_q``
     - in
     - the detectors' decisions, high when a pair's ``ckp`` is high for more than half the period.
       ``pavdrive_tx`` does not hold the detectors yet (Limitations).
   * - ``ready``, ``fault_timeout``
     - out
     - bring-up finished, or stopped by a time-out flag

Registers
---------

Every register is 16 bits wide on the word clock. A write lands on the clock edge, a read comes
one word clock after the address, and a value out of range reads back clamped. Addresses 16 to 31
read as zero.

.. list-table::
   :header-rows: 1
   :widths: 6 16 48 12 18

   * - Addr
     - Name
     - Fields
     - Reset
     - Range
   * - 0
     - control
     - [0] enable (starts the bring-up, low returns to idle), [1] PRBS7 on, [2] DCC override
     - 0x0002
     -
   * - 1
     - status (read only)
     - bits below
     - 0x0040
     -
   * - 2
     - target
     - [9:0] mean laser current, LSB 1/126 mA (7.94 µA)
     - 693 (5.5 mA)
     - 567 to 693
   * - 3
     - mod
     - [5:0] modulation request, reads back the clamped code
     - 63
     - clamped as below
   * - 4
     - post
     - [3:0] post code
     - 3
     - 0 to 10
   * - 5, 6
     - dcc_i, dcc_q
     - [5:0] reads the code on the port. A write is used in override.
     - 32
     -
   * - 7
     - settle_wait
     - [7:0] word clocks from a DCC code change to the comparator clock
     - 64
     - 4 to 255
   * - 8
     - ramp_step
     - [3:0] word clocks that each move of the code walk is held
     - 4
     - 1 to 15
   * - 9
     - ramp_limit
     - [15:0] word clocks allowed for the bias ramp
     - 1024
     -
   * - 10
     - train_limit
     - [15:0] word clocks allowed for the duty training
     - 2000
     -
   * - 11
     - taps_limit
     - [15:0] word clocks allowed for the tap load
     - 64
     -
   * - 12
     - bias (read only)
     - [5:0] bias code derived from the target and the clamped modulation
     - 0
     -
   * - 13, 14
     - result_i, result_q (read only)
     - [5:0] straight search result, [13:8] swapped search result
     - 0
     -
   * - 15
     - train_cycles (read only)
     - [15:0] word clocks of the last duty training
     - 0
     -

.. list-table:: Status register
   :header-rows: 1
   :widths: 12 88

   * - Bit
     - Meaning
   * - 0
     - ready
   * - 1
     - fault_timeout
   * - 2
     - ramp time-out
   * - 3
     - I-pair time-out
   * - 4
     - Q-pair time-out
   * - 5
     - tap-load time-out
   * - 6
     - the codes read back belong to the registers as they stand now
   * - 7
     - the DCC codes were written rather than trained
   * - 10:8
     - sequencer state: 0 off, 1 ramp, 2 train, 3 taps, 4 ready, 5 fault

The laser's mean current is Ibias + Imod/2, so the logic holds a target for the mean and derives
the bias code from it and the modulation code. The modulation code is clamped so that the settled
laser swing at the worst split of current between laser and termination stays at or below
4.0 mA, and so that the laser's nominal low level stays at or above 3.651 mA, 0.15 mA above the
laser's 3.5 mA floor. For example, at the reset target of 5.5 mA post code 3 keeps modulation 63
with bias 0, while post code 0 allows modulation 51 with bias 22.

Power-up and power-down
-----------------------

Every current of the output stage comes from ``iref``, and the stage holds its pads inside the
stack's window only while those currents flow. The supplies must therefore follow these rules:

- VDD, ``iref`` and reset are up before VANODE rises, in any order among themselves.
- VANODE is down before VDD or ``iref`` falls.
- Each supply ramps up and down in 1 µs or longer. Faster ramps overstress the segment cascodes,
  because the cascode bias follows VANODE through a divider with a 50 ns time constant.

With reset held, the logic's outputs follow VDD: ``tx_idle`` high, modulation code 63 and bias
code 0. Every segment then sits on pad A at full modulation, the laser carries its share of the
full modulation current and the termination carries the rest into the replica. This idle floor
holds pad B inside the window at every corner. The outstage testbench ramps every permitted order
with 1 µs supply ramps and finds no pair over 0.77 V (Results, ``stress_output``).

If the order is broken, the DACs sink nothing while VANODE is up, both pads rise to the laser's
dark level of about 2.16 V and the segment cascodes see far more than 0.77 V. At the fast corner
with VANODE at 3.045 V and 0 °C the schematic gives 1.23 V on one pair when ``iref`` comes up
after VANODE, and 1.69 V when VANODE falls after VDD (Output stage, section Power-up). Such an
order must be avoided, because it overstresses the cascodes on every power cycle.

Bring-up
--------

After reset the lane is idle. Writing ``enable`` high starts the sequencer, which runs through its
states and raises ``ready``:

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - State
     - Action
     - Ends
   * - ramp
     - the code walk moves the modulation and bias pins from 63 and 0 to the derived pair, one code
       a move, with the predrivers idle (Code walk, below)
     - the pins at the derived pair and the codes current
   * - train
     - both DCC pairs are trained at once by binary search
     - 12 decisions
   * - taps
     - the post code is loaded and held 8 word clocks under the idle predrivers
     - the codes current
   * - ready
     - ``tx_idle`` falls with the codes already in place. A later register write walks the pins to
       the new pair with data on.
     - ``enable`` low, which walks the pins back to 63 and 0 before ``tx_idle`` rises

Each pair runs two 6-step searches side by side, one with the comparator's inputs straight and one
with them swapped. A step sets a trial code on the DCC, waits ``settle_wait`` word clocks for the
detector's filter, raises ``det_clk`` for 2 word clocks and keeps the bit if the decision is low.
The two searches end about twice the comparator's offset apart, and their rounded mean is loaded,
which cancels the offset to within one DCC step. For example, with a +20 mV offset and a 45/55
bench clock at typical the straight search ends at code 51, the swapped one at 42, and code 47 is
loaded. At the reset values the training takes 12 × (``settle_wait`` + 6) + 1 = 841 word clocks,
and in the logic testbench's normal case ``ready`` rises 860 word clocks (0.86 µs) after the
release of reset. The training trace plot in Results shows one such bring-up.

Code walk
~~~~~~~~~

A bias leg switches in about 0.1 ns, while the modulation DAC's ``vtail`` follows with a time
constant of about 1.4 ns at slow. The logic therefore never steps the code pair at once. It walks
from one pair to the next, one code a move:

- the bias moves along its legs, at most 8 codes a move, and each move only switches legs on or
  only switches them off (a carry of the binary legs takes two moves);
- the modulation moves by at most 4 codes a move;
- the move that raises the laser's low level comes first (toward data the bias goes up before the
  modulation comes down, toward idle the modulation goes up first), and a move that lowers it is
  made only onto a pair that keeps the clamp's floor of 3.651 mA at the walk's post code (at least
  3 while ``tx_idle`` is high);
- each move is chosen over five word clocks and then held for ``ramp_step`` word clocks (4 after
  reset, 1 to 15).

The same walk serves the bring-up with the predrivers idle, a register write in data and the
return to idle, which first raises a post code under 3 to 3, walks to 63 and 0 and only then
raises ``tx_idle``. The longest legal walk, from 63/0 to 17/63, takes 196 word clocks at the reset
hold and 405 at ``ramp_step`` 15, inside the reset ``ramp_limit`` of 1024. The walk testbench runs
the logic's walks on transistors at post code 3, with the data held at ones or at zeros (Results,
the walk rows). With the predrivers idle, the bring-up's first bias leg takes pad A to 0.344 V at
slow and VANODE 2.755 V, under the stack's 0.35 V window (open item ``walk_pad_a_min``). At post
code 10 a walk with data on takes the laser under 3.5 mA.

Time-out flags
~~~~~~~~~~~~~~

A flag stops the bring-up in the fault state with ``tx_idle`` high and raises ``fault_timeout``.
The flags are cleared when ``enable`` is written high again after a low. A time-out's idle keeps
the loaded post code until ``enable`` goes low.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Flag
     - Status bit
     - Cause
   * - ramp
     - 2
     - the bias ramp, with its wait for the codes, runs past ``ramp_limit`` word clocks
   * - I pair
     - 3
     - the training runs past ``train_limit`` (which sets the Q flag too), the pair's two results
       lie more than 16 codes apart (an offset of more than about 38 mV), or either search ends at
       code 0 or 63
   * - Q pair
     - 4
     - as the I pair
   * - taps
     - 5
     - the tap load runs past ``taps_limit`` word clocks, counted from its start or from the last
       restart of the codes

A search that ends at a rail may have been stopped by the DCC's range, and its result then no
longer cancels the offset, so the pair is flagged although its rounded mean is still loaded. A
bench clock of 35/65 is beyond the DCC's range and ends in both pair flags. A stuck comparator
walks both searches to one rail and flags its pair. The reset ``ramp_limit`` of 1024 word clocks
covers the longest walk that any register value gives (474 word clocks at ``ramp_step`` 15 with
the code block's pass).

Register writes in data
~~~~~~~~~~~~~~~~~~~~~~~

A write to ``target``, ``mod`` or ``post`` restarts the logic's code search, and the pins then walk
to the new pair with data on (Code walk). A post code that rises goes to the pins before the walk
and one that falls after it. Status bit 6 is low while the code block works out the new pair,
and the walk starts once it is current. A post code written in data switches the
tap selects with data running. A write during the training or the tap load restarts the tap load's
time-out, and the bring-up ends ready with the new codes. Written DCC codes are used only with the
override bit set, which ends any training in progress and loads them. A limit
written while its own phase runs is compared from the next word clock on. Writing ``enable`` low
returns the lane to idle: the pins walk to 63 and 0 with data on, ``tx_idle`` rises, and the post
code goes to 0 a word clock later.

Output at the laser junction
----------------------------

Every figure of the output is read from the current in the laser's junction, behind its series
resistance and the trace. The lane testbench runs the whole transistor lane with the codes and the
PRBS7 data that the logic produced on the model at the same corner, releases idle after 2 ns and
compares every bit from 3.5 ns on, about 290 bits a run. Such a run proves no low error rate, and
ngspice's devices are noiseless in a transient, so a count of zero errors says only that those
bits arrived intact.

The eye height is the vertical opening in mA at the best sampling phase, and the eye width is the
horizontal opening at the mid-level threshold. The rise and fall times are taken between 20 and
80% of the mean one and zero levels at the sampling instant, over every transition of the compared
bits, and the lane testbench prints both their mean and their slowest.

The energy per bit is the energy that both supplies deliver over the compared bits, with the
laser's and the replica's currents included, divided by the number of UIs. VANODE carries the
modulation and bias currents through the laser and the replica, and VDD carries the clock path,
the serializer, the predrivers and the DACs. The lane testbench prints the energy from each supply
as well as their sum. The 16:8 stage's flops have a supply of their own in the testbench and are
left out.

De-emphasis is measured on the junction current with main and post held at their four static
combinations, as the settled swing after a repeated bit against the peak after a transition, over
12 mismatch seeds at each corner.

Jitter estimate
---------------

The total jitter at a bit error ratio of 1e-12 is an estimate from the model, not a measured error
rate. The duty testbench adds its deterministic terms peak to peak and adds 14.07 times the rms of
the random term. It assumes:

- 0.3 ps rms random jitter on the bench clock, as the only random term,
- the duty residues of both pairs, with their signs, from the worst of 12 mismatch seeds (10 mV
  sigma of threshold for one fin, scaled by 1/sqrt(fins)) trained on transistors,
- the junction ISI as one minus the width of the model eye built from the testbench's own DAC and
  pulse runs at that corner,
- allocations, not measurements, of 0.03 UI for quadrature error after the buffers, 0.04 UI for
  the data-dependent jitter of the muxes and predrivers and 0.02 UI for supply and crosstalk.

The model eye already holds the muxes' and predrivers' data-dependent jitter, so the estimate
errs on the high side. The bathtub in Results draws each corner's estimate as two Gaussian tails
around the deterministic edges, so it opens at 1e-12 as wide as one UI less the estimate.

Limitations
-----------

The 16:8 stage is synthesised logic, and in the lane testbench the PDK's own flops
(DFFHQNx1_ASAP7_75t_R) stand in for its output flops. Their keeper stacks take a node below ground
on every clock edge, and no sequential cell of the PDK holds 0.77 V at the fast corner, so the
whole lane's stress row is recorded as out of reach. The IP's own cells hold 0.77 V at every
corner (Results, ``stress_lane`` and ``stress_lane_ip``).

The duty detectors (``dutyfilt`` and ``dutycmp``, one of each for every pair) are verified in
their own two-block testbench and are not yet placed in ``pavdrive_tx``, which brings out no DCC
output. ``det_i`` and ``det_q`` therefore have no source in the delivered lane, and only written
codes (DCC override) can be loaded (open item ``duty_detectors_lane``). The analog blocks have no
layout, so no figure comes from an extracted netlist. A second post-cursor tap and the skew
between eight lanes are not part of this release.

.. include:: datasheet_results.rst
