Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``pavdrive_logic`` on
top. It divides the 2 GHz ``clk_ser`` by two into the 1 GHz word clock, which leaves the block on
``clk_word`` so that the user's data and the register port can be timed against it. On the word
clock it holds the registers, the PRBS7 generator, the rule that turns the mean-current target and
the modulation request into DAC codes, the code walk that takes the DAC ports to those codes, and
the bring-up sequencer. A 16:8 stage on ``clk_ser``
sends each word to the 8:4 retimer as two bytes, low byte first.

Reset is asserted asynchronously everywhere at once, and each clock releases its own flops through
a two-flop synchroniser. The ``clk_ser`` synchroniser releases ``rst_ser_n`` for the divider and the
16:8 stage on the second ``clk_ser`` edge after ``rst_n`` rises. The word clock is held low while
``rst_ser_n`` is low, so its first rising edge comes one ``clk_ser`` period after that release. The
word-clock synchroniser is reset by ``rst_ser_n`` and releases every other flop on the second rising
edge of ``clk_word``. Recovery and removal are then timed within one clock for every flop except the
word-clock synchroniser's own two, which always leave reset while their clock is stopped. Every
output has a reset value, and the predrivers stay idle (``tx_idle`` high) until the sequencer has
finished.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 8 67

   * - Port
     - Dir
     - Use
   * - ``clk_ser``
     - in
     - 2 GHz clock
   * - ``rst_n``
     - in
     - reset, low active and asynchronous; released in each clock domain through its own
       synchroniser
   * - ``clk_word``
     - out
     - 1 GHz word clock; ``tx_word`` and the register port are captured on its rising edge
   * - ``reg_addr[4:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - register write on a rising edge of ``clk_word`` with ``reg_we`` high
   * - ``reg_rdata[15:0]``
     - out
     - the register at ``reg_addr``, one word clock after the address
   * - ``tx_word[15:0]``
     - in
     - user data when PRBS7 is off; bit 0 goes first on the line
   * - ``ser_data[7:0]``
     - out
     - to the retimer, launched on the rising edge of ``clk_ser``; bit k of byte j is line bit 8j + k
   * - ``bias_code[5:0]``, ``mod_code[5:0]``, ``post_code[3:0]``
     - out
     - output stage DAC and tap codes (modulation 63 and bias 0 in reset, moved one code at a time
       by the code walk)
   * - ``dcc_i[5:0]``, ``dcc_q[5:0]``
     - out
     - DCC codes of the I and Q pairs (32 is no correction)
   * - ``tx_idle``
     - out
     - predriver idle, high from reset until data is enabled
   * - ``det_clk``, ``det_swap``
     - out
     - comparator clock and input swap, shared by both duty detectors
   * - ``det_i``, ``det_q``
     - in
     - comparator decisions (high when ``ckp`` is high for more than half the period), synchronised
       by two flops
   * - ``ready``, ``fault_timeout``
     - out
     - bring-up finished, or stopped by a time-out flag

The 16:8 stage takes the word on the ``clk_ser`` edge that launches the next word, a whole word
after the word register changed, and sends the high byte one ``clk_ser`` cycle later. The low byte
of a word leaves on the second ``clk_ser`` edge after the word clock's rising edge that launched it,
and the high byte on the third. The stage's select (``word_high``) is a copy of the divider flop, so
no clock net drives data. The word register's clock comes through the divider flop and the word
clock's tree. In the trial of the stock flow in the design review (finding 29) that clock arrived
455 ps late at slow against 60 ps for ``clk_ser``, so a capture one ``clk_ser`` period after the
launch failed setup by 55 ps. The edge we use keeps a word period less that skew for setup and the
skew itself for hold (see Timing constraints below).

Registers
---------

Reads come one word clock after the address. A write of a value outside its range reads back
clamped. Addresses 16 to 31 read as zero.

.. list-table::
   :header-rows: 1
   :widths: 6 16 48 10 20

   * - Addr
     - Name
     - Fields
     - Reset
     - Clamping
   * - 0
     - control
     - [0] enable (starts the bring-up; low returns to idle), [1] PRBS7 on, [2] DCC override
     - 0x0002
     -
   * - 1
     - status (read only)
     - [0] ready, [1] fault_timeout, [2] ramp time-out, [3] I-pair time-out, [4] Q-pair
       time-out, [5] tap-load time-out, [6] codes current, [7] DCC codes written rather than
       trained, [10:8] sequencer state (below)
     - 0x0040
     -
   * - 2
     - target
     - [9:0] laser mean current, LSB 1/126 mA (7.94 µA)
     - 693 (5.5 mA)
     - 567 to 693
   * - 3
     - mod
     - [5:0] modulation request; reads back the clamped code
     - 63
     - see below
   * - 4
     - post
     - [3:0] post-cursor code
     - 3
     - 0 to 10
   * - 5, 6
     - dcc_i, dcc_q
     - [5:0] reads the code on the port; a write is used in override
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
   * - 9, 10, 11
     - ramp_limit, train_limit, taps_limit
     - [15:0] word clocks allowed for the ramp (the code block's wait and the walk), the duty
       training and the tap load
     - 1024, 2000, 64
     -
   * - 12
     - bias (read only)
     - [5:0] bias code derived from the target and the clamped modulation, where the walk ends
     -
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

Modulation clamp and bias code
------------------------------

The laser's mean current is Ibias + Imod/2 with a balanced replica, so the logic holds a target for
the mean and derives the bias code from it and the modulation code. It counts current in units of
1/126 mA, in which half a modulation LSB (11/126 mA) is 11 units and a bias LSB (3/63 mA) is 6, so
the rule is exact in integers. With a target T and a post code k, the modulation code m is clamped
to the largest code for which

* the settled laser swing at the worst split, Imod (1 − k/16) · 0.405, is at most 4.0 mA, which is
  m (16 − k) ≤ 905,
* the laser's low level, the mean less half that swing, stays at or above 460 units (3.651 mA)
  after rounding of the bias code, which is 446 m (16 − k) ≤ 1600 (T − 463),
* and the bias code is not negative (11 m ≤ T + 3).

It is raised to the smallest code whose bias code does not pass 63. The bias code is then
floor((T − 11 m + 3) / 6). Both codes are found by 6-step binary searches in a pass of 56 word clocks that
repeats all the time, and both change at the end of a pass. The code walk then takes the DAC ports
to them. A search step takes four clocks. The first registers the trial codes, the second forms
their products, the third scales the swing product and the fourth compares. Every multiplier
therefore starts from registers and has a whole word clock to itself, with no step decode, other
multiplier or comparator in series on that clock. A write that changes a request restarts the pass,
so the codes follow 58 word clocks after the last such write, and the walk's first turn starts one
clock later. The comparison of the requests is registered, which puts the restart one clock after
the write. Status bit 6 is high when the codes read back belong to the registers as they stand now.
``pavdrive/codes.py`` holds the same rule for the benches.

We put the floor 0.15 mA above the 3.5 mA limit because the modulation and bias DACs run low at
slow. With the first rule (floor 3.5 mA, post code 0 giving mod 61 and bias 4) the outstage bench
measured the laser's low level at 3.455 mA at slow, 0 °C and VANODE 2.755 V. With this rule the same
corner gets mod 51 and bias 22, while the bench's own search puts the laser's low level at 3.5 mA
at mod 51 with bias 19, three codes lower (schematic, ``python3 benches/outstage.py --corner slow
--vanode 2.755 --temp 0``, commit 079e0e2). At 85 °C the search ends at bias 17.

The split of 0.405 is the laser's share of the segment current at DC with RT 15% high (201 Ω
against the laser and trace, 0.403), rounded up. It was 0.37 while RT was 150 Ω.

Some examples at a 5.5 mA target: post code 3 (the lane's default) keeps mod 63 and bias 0, post 1
allows mod 55, and post 0 allows mod 51 with bias 22. A write of a 2 mA target with 4 mA of
modulation reads back 4.5 mA (567) with mod 23 and bias 52, and so does a 4.5 mA target with full
modulation at post 0. The largest bias code the rule gives is 63, at
a 4.5 mA target with a modulation request of 17 or less (mod 17). At 5.5 mA a request of 29 or less
gives mod 29 and bias 62.

Code walk
---------

The DAC ports never change both codes on one word clock. ``code_walk`` moves them from where they
stand to a target pair one code per move, because the two DACs answer at very different speeds. A
bias leg switches in about 0.1 ns, while the modulation DAC follows ``vtail`` with a time constant
of about 1.4 ns at slow, so a pair stepped at once left the laser for nanoseconds at the new bias
with the old modulation (2.980 mA at slow on a write from 29/62 to 63/0 in data). A move takes
one of:

* the bias along ``bias_path`` (one unary leg of 8 LSB at a time, and a carry of the binary legs
  in two moves, so every move only switches legs on or only switches them off),
* the modulation by at most 4 codes. Four codes carry 44 units of mean current, close to the 48
  of a unary bias leg, so a step of each keeps the mean near the target.

The walk goes in turns. A lead turn moves the code that raises the laser's low level (the
modulation if it rises, otherwise the bias), and the follow turn after it moves the other code.
Toward data the bias therefore goes up before the modulation comes down, and toward idle the
modulation goes up before the bias comes down. A move that raises the low level is always made.
A move that lowers it is made only if the pair after it keeps the nominal low level at the worst
split at or over 460 units (3.651 mA), the clamp's own floor, at the walk's post code:

  1600 (6 bias + 11 mod − 460) ≥ 446 mod (16 − post)

Otherwise the turn passes and the other code moves first. A turn takes five word clocks: the
first chooses the move, the next three work out the check with one multiplier or adder a clock,
and the fifth makes the move or not. Each move is then held for ``ramp_step`` word clocks, so two
moves are at least ``ramp_step`` + 5 word clocks apart. At the reset value of 4 that is 9 word
clocks, 6.4 time constants of the modulation DAC at slow, which leaves it within 0.2% of its step
before the bias moves on top of it. The shortest setting (1) still gives 6 word clocks, 4.3 time
constants. A turn that finds its code already at the target costs its five word clocks and moves
nothing. A turn under way when the target changes still makes its move, which is safe because
the move was checked on its own, and the next turn heads for the new target.

For example, the bring-up at the default target with a modulation request of 29 (post code 3)
walks from 63/0 to 29/62 in 17 moves and 154 word clocks:

  63/0, 63/8, 59/8, 59/16, 55/16, 55/24, 51/24, 51/32, 47/32, 47/40, 43/40, 43/48, 39/48, 39/56,
  35/56, 35/62, 31/62, 29/62

and the return from 29/62 goes 33/62, 33/54, 37/54, and so on to 61/6, 63/6, 63/0. A walk across
a carry with the modulation fixed goes 31, 39, 32 and 32, 39, 31, or 7, 15, 8 and 8, 15, 7.

The idle pair keeps the floor with data on only from post code 3 up (3.690 mA at post 3, 3.551 mA
at post 2 and 3.273 mA at post 0). Three rules follow from it:

* A walk with ``tx_idle`` high checks the floor at the loaded post code or 3, whichever is higher.
  In idle every segment sits on pad A, so the laser carries the high level and the floor is only
  a guide there. Checked at post 0, the walk out of 63/0 could not lower the modulation before
  the bias was two legs up (63/16), which puts 0.76 mA more through the laser than the idle pair.
  Checked at post 3, the bring-up walk is never more than one leg (0.381 mA) over the idle pair's
  level, and a walk back at most 12 bias codes (0.571 mA). Note that the modulation DAC's own
  ``idle`` input still forces its full code, so until that changes the DAC does not see the
  walk's lowered modulation in idle (Design review, row 52).
* With data on, a post code that rises goes on first and one that falls goes on once the walk is
  home, so the walk runs at the higher of the two and every pair on the ports keeps the floor at
  the post code beside it.
* A return to idle from data first raises a post code under 3 to 3, then walks to 63/0, and only
  then raises ``tx_idle``. The post code goes to 0 on the next word clock.

The walk cannot stall. Toward a pair that keeps the floor, a move that raises the low level is
always allowed, and once the code that leads has arrived every move of the other code ends on a
pair between the target and a pair that is already checked. ``pavdrive/codes.py`` holds the same
rule (``walk_clocks``, ``walk_moves``, ``data_walk`` and ``leave_walk``), and its tests walk from
the idle pair to every pair that a register value gives and back, and between a spread of them,
checking the floor on every pair.

Bring-up sequencer
------------------

The sequencer starts when ``enable`` is written high and runs through these states:

.. list-table::
   :header-rows: 1
   :widths: 12 6 60 22

   * - State
     - Code
     - Action
     - Ends
   * - off
     - 0
     - ``tx_idle`` high, post code zero, the walk heading for 63/0
     - ``enable`` high
   * - ramp
     - 1
     - the walk from where the codes stand to the derived pair, with the predrivers idle
     - the walk at the derived pair and the codes current
   * - train
     - 2
     - both DCC pairs trained at once (below)
     - 12 decisions
   * - taps
     - 3
     - ``post_code`` loaded and held 8 word clocks
     - the codes current and the walk at them; ``tx_idle`` released with the codes in place
   * - ready
     - 4
     - ``ready`` high; the walk follows the registers
     - ``enable`` low
   * - fault
     - 5
     - ``tx_idle`` high, ``fault_timeout`` high, flags readable, the walk back to 63/0
     - ``enable`` low
   * - leave
     - 6
     - data still on, post code 3 at the least, the walk back to 63/0
     - the walk at 63/0: ``tx_idle`` high and off

A write made in the training or the tap load is walked to with the predrivers idle, and the tap
load waits for the walk. Enable low in the ramp, the training or the tap load leaves for off at
once, and the walk heads back to 63/0 in idle.

Each pair runs two 6-step binary searches side by side, one with the comparator's inputs straight
and one with them swapped. A step sets the straight search's trial code (its result so far with the
next bit set) on both DCCs, waits ``settle_wait`` word clocks, raises ``det_clk`` for 2 word clocks,
waits 2 more for the synchroniser and keeps the bit if the decision is low (duty under half).
Then it does the same for the swapped search with ``det_swap`` high. ``det_swap`` only moves in the
first clock of a step, while ``det_clk`` has been low for at least three word clocks. A straight
decision reads the duty error against +Vos and a swapped one against −Vos, so the two results lie
2 Vos apart and their rounded mean, which is loaded, is within one LSB of zero duty error. Each
search ends on the code just under its crossing, so the mean of the two results lies up to one LSB
under the point of zero error. When the results are an odd number of codes apart the rounding up
brings the loaded code within half an LSB. When they end on the same code (as with no offset) or
an even number apart, up to one LSB remains. For example, with no offset and zero error at code 30.9 both
searches end at 30 and code 30 is loaded, 0.9 LSB under. A comparator offset of +20 mV at a 45/55
bench clock with the typical DCC transfer ends the straight search at code 51 and the swapped one
at 42, and code 47 is loaded.

Flags
-----

A flag stops the bring-up in the fault state with ``tx_idle`` high and raises ``fault_timeout``.
The flags are cleared when ``enable`` is written high again after a low.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Flag
     - Status bit
     - Set when
   * - ramp
     - 2
     - the ramp, with its wait for the code block and the walk, runs past ``ramp_limit`` word
       clocks
   * - I pair
     - 3
     - the training runs past ``train_limit`` (which sets the Q flag too), the pair's two results
       differ by more than 16 LSB, or either of its searches ends at code 0 or 63
   * - Q pair
     - 4
     - as the I pair
   * - taps
     - 5
     - the tap load runs past ``taps_limit`` word clocks, counted from entering it, from the last
       word clock in which the code block worked, or from the walk's last move

Two results more than 16 LSB apart mean an offset of more than about 38 mV, far beyond the
comparator's ±20 mV. A search that ends at a rail may have been stopped by the DCC's range. Its result
then no longer lies Vos from the point of zero error, so the offset no longer cancels and the
loaded code can be more than 1% off with nothing else to show it. A stuck comparator walks both
searches to the same rail. A 35/65 bench clock is 15% off, beyond the DCC's ±10% at typical, so both
searches reach code 63. Note that the pair's rounded mean is still loaded on the DCC when it is
flagged.

A search can end at a rail with the duty error inside the DCC's range when the offset pushes it
there, so a large offset narrows the range of bench clocks that can be trained. At a 40/60 bench
clock the typical DCC reaches a duty error of +0.33% at code 63, and an offset of 20 mV, 1.43% of
duty, ends one search at 63 and the other at 57. Rounded, their mean of code 60 would leave −0.68%.

A register write that changes the codes during the training or the tap load restarts the code
block's pass. The tap load's time-out stays cleared while the block works and restarts on every
move of the walk, because the block's pass (59 word clocks) and a whole walk (up to 196 word clocks
at the reset hold) may still lie ahead. The longest pause between two moves is 14 word clocks at
the reset hold and 25 at a ``ramp_step`` of 15, well inside the reset ``taps_limit`` of 64.

Each phase counts its word clocks in ``phase_cycles``, a 16-bit counter that stops at 65,535 and
is cleared when a phase begins (and in the tap load on each restart of the code block). Its
compares with the limits are registered a clock ahead. A second counter, ``phase_ahead``, always
holds ``phase_cycles`` + 1 (modulo 65,536), and every edge that steps the count loads four flags
with the compares
of ``phase_ahead``, the value that ``phase_cycles`` takes on that edge. An edge that clears the
count loads the compares of zero instead.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Flag
     - Holds
     - Read by
   * - ``ramp_over``
     - ``phase_cycles`` ≥ ``ramp_limit``
     - the ramp's time-out
   * - ``train_over``
     - ``phase_cycles`` ≥ ``train_limit``
     - the training's time-out
   * - ``taps_over``
     - ``phase_cycles`` ≥ ``taps_limit``
     - the tap load's time-out
   * - ``phase_full``
     - ``phase_cycles`` = 65,535
     - the counter's stop

Every phase compares with ≥, so a limit of 65,535 is reached when the counter stops there, and
an edge that clears the count takes a limit of zero as reached at once. The reset ``ramp_limit``
of 1024 word clocks is above the longest ramp that any register value gives. The longest walk is
from 63/0 to 17/63 (target 567, a modulation request of 17 or less), 405 word clocks at a
``ramp_step`` of 15, and the code block's pass after the register writes adds up to 59. The logic
bench measures that ramp at 474 word clocks (``longest_walk``). ``longest_walk`` in
``pavdrive/codes.py`` finds it over every register value.

The state machine therefore reads every compare from a flop, and neither the counter's carry
chain nor a compare lies on a path into the state. Each time-out comes on the same word clock,
at the same limit, as it did when the state machine compared the counter itself. The routed
logic's slow setup margin had been 2.1 ps on that path (Design review, finding 36). Note that the
flags take each limit a clock early, so a limit written while its own phase runs is compared
from the next word clock on. The logic bench prints the same lines to the last character with
the registered flags as with the compares on the counter.

DCC override
------------

With the override bit set, the DCC codes follow ``dcc_i`` and ``dcc_q`` as written, and the
training ends. An override written while ``det_clk`` is high lowers ``det_clk`` first and
``det_swap`` a word clock later, then leaves for the tap load, so the comparator never sees its
inputs swapped under a high clock and neither signal is left high. Status bit 7 is set whenever
written codes are loaded and cleared only when a training loads its own, so it stays set if the
override is cleared in ready, where the written codes stay in use.

Bring-up timing
---------------

At the lane's default codes (63/0 at post code 3) the walk has nothing to do. At the reset hold the
walk to 51/22 (post code 0) takes 50 word clocks, to 29/62 154 and to the largest bias code (17/63)
196. The training takes 12 × (``settle_wait`` + 6) + 1 = 841 word clocks, and the tap load about 10
word clocks. In the logic bench's normal case, whose testbench writes the settling wait and
``enable`` a few word clocks after the reset, ``ready`` rises 860 word clocks after the release of
the reset. A write that changes the codes late in the bring-up adds the code block's pass and the
walk (mod 40 written 6 word clocks before the end of the training releases 153 word clocks later).
The settling wait of 64 word clocks covers the filter's settling to 1/32 at slow (54.8 ns). The
longest wait, 255 word clocks, would take 3,133 word clocks and end in the flags at the default
``train_limit`` of 2,000.

Timing constraints
------------------

``clk_ser`` is defined on its port at 2 GHz, and the word clock as a clock generated from it,
divided by two, on the inverter after the divider flop (the tree builder crashes on a clock that
starts at a flop's own output). It reaches the ``clk_word`` port and every word-clock flop. Every
path within one clock is a single-cycle path with no exception, the code block's products
included. The logic needs exactly the exceptions below, and each of them is held by the RTL.

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - Paths
     - Constraint
     - Why it holds
   * - word clock to the 16:8 stage (the only word-clock to ``clk_ser`` paths)
     - multicycle, setup 2 and hold 1, counted in ``clk_ser`` cycles at the capture
     - the stage loads the word only on the ``clk_ser`` edge that launches the next word
       (``word_high`` low)
   * - ``clk_ser`` to the word-clock reset synchroniser (the only ``clk_ser`` to word-clock
       paths)
     - false path
     - ``rst_ser_n`` stops the word clock, which restarts one ``clk_ser`` period after the release
   * - the ``rst_n`` port
     - at most 500 ps, no hold check
     - asynchronous input, released through the two-flop ``clk_ser`` synchroniser
   * - the ``det_i`` and ``det_q`` ports
     - at most 1,000 ps, no hold check
     - asynchronous inputs, each synchronised by two flops and read two word clocks after
       ``det_clk`` falls

``clk_ser`` also carries 25 ps of inter-clock uncertainty, for setup and for hold, from its
rising to its falling edge. It stands for the 45/55 duty that the retimer's clock may have, which
moves the falling edge at which the retimer takes ``ser_data`` by 25 ps either way (the Logic
flow document).

The multicycle pair moves the setup check to the second ``clk_ser`` edge after the launch and
leaves the hold check on the launching edge, so the word register has a word period less the word
clock's skew for setup, and that skew for hold. ``flow/constraints.sdc`` holds these with the port
delays, and the Logic flow document gives the routed layout's timing.

Layout
------

The logic goes through the kit's stock OpenROAD flow by ``flow/run.sh`` (the Logic flow
document), which checks the clocks, the derate and the port delays on the floorplan before it
places anything. ``python3 benches/flow.py`` at commit ec0117b printed these figures, from the
routed layout timed in OpenSTA with its extracted parasitics and the 5% derate, one session a
corner:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - worst setup slack, recovery included (ps)
     - 29.6
     - 107.5
   * - worst hold slack, removal included (ps)
     - 55.0
     - 24.6
   * - router violations
     - 0
     -
   * - derate applied (%)
     - 5.00
     - 5.00
   * - standard cells, area
     - 6,463, 788.7 µm²
     -

Both setup figures are ``ser_data`` against the retimer's falling edge with the 25 ps of duty
tolerance. The worst word-clock paths at slow are the phase counter (54.8 ps) and the code walk's
scaled product (``sequencer.walk.half_swing[17]``, 56.0 ps). The walk added about 1,600 cells.

.. image:: plots/flow_layout.png
   :width: 300

``doc/plots/flow_layout.png`` is drawn by ``python3 tools/flow_layout.py`` from the flow's
``6_final.gds`` of the sign-off run named in the Datasheet, section Results (routed layout).

Models
------

``model/dcc.sv`` gives the duty of ``ckp`` at each code from a table of 64 fractions, read from a
file that the caller writes at its corner. ``model/duty_detector.sv`` is the detector. The filter is
two real poles acting on u = VDD (2D − 1), stepped exactly from one event to the next (a change of
duty or a comparator clock), so no 4 GHz waveform is simulated and a whole bring-up runs in about
0.2 s. At the rising edge of ``det_clk`` the comparator reads the filter output plus the ripple at
that instant (half the differential peak-to-peak, times the cosine of the 4 GHz phase, which is at
its crest on every word-clock edge) against its offset, whose sign follows ``det_swap``, and its
output changes ``decision_ns`` later. Both models check their parameters and invariants with
immediate assertions, among them the comparator contract (``det_clk`` high at least 1 ns,
``det_swap`` still while ``det_clk`` is high). ``pavdrive/logicsim.py`` runs the bring-up in Icarus
around these models, or around a table of decisions made elsewhere.

Verification
------------

``benches/logic.py`` (bench ``logic``) runs the logic around the models with figures typed in from
typical runs: the DCC transfer at typical from ``benches/blocks/dcc_transfer.sp`` (schematic, duty
of 39.146% at code 0, 49.907% at code 32 and 60.331% at code 63, linear between), shifted by the
bench clock's own error, and the detector figures of the Duty detector document (two 7.2 ns poles,
0.0268 mV ripple, 0.113 ns decision, offsets of its seeds 1 and 5, −2.305 and +8.633 mV).

The testbench logs every change of the code ports, ``tx_idle`` and the sequencer's state with its
word clock. Every bring-up case checks each move of the code pair in idle against the walk that
``pavdrive/codes.py`` gives, pair by pair and in the word clocks between moves, and after a fault
the walk back to 63/0. Each move is also checked on its own: one code at a time, the modulation by
at most 4 codes, the bias by at most 8 LSB with its legs switching one way, the lead code first and
the floor of 460 units at the walk's post code on every pair but the last. A release must leave the
codes where they are. The walk cases with data on read the ports on every word clock through the
register testbench and check the post code's place in the walk the same way. For the bench clocks
near the edge of the DCC's range the bench works out the expected searches itself, from the same
duty table and offsets with the filters settled, and the case passes when the logic's searches
match them and the pair is flagged exactly where a search ends at a rail. Every one of these cases
is flagged, because in each a 20 mV offset (or 11.5 mV at 39.2/60.8) pushes one search past code
63. The results below are from ``python3 benches/logic.py`` at commit ec0117b (model, 38 cases, 0
failures).

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - Passes when
     - Result
   * - normal bring-up
     - 45/55 bench clock: ready, no flag, both residuals within 0.5%, training within 2,000 word
       clocks, 254 line bits follow PRBS7
     - ready, codes 47 and 47, residual −0.049%, 841 word clocks, ready 860 word clocks after
       the reset
   * - 35/65 clock
     - both pair flags and ``fault_timeout`` only, not ready
     - flagged, both searches at 63
   * - offsets I +20 mV, Q −20 mV, and reversed
     - as the normal bring-up
     - straight 51 / swapped 42 and the reverse, code 47, residual −0.049%
   * - 39.2/60.8, +11.5 mV on both pairs
     - the flags the model expects, searches as the model gives
     - 63 / 61 on both pairs, both flagged (the mean, 62, would leave −0.805%)
   * - 38.8/61.2, I +20 mV and Q −20 mV, and reversed
     - as above
     - 63 / 61 and 61 / 63, both flagged (−1.205% at 62)
   * - 40/60, I +20 mV and Q −20 mV, and reversed
     - as above
     - 63 / 57 and 57 / 63, both flagged (−0.678% at 60)
   * - stuck at 0 (I), stuck at 1 (Q)
     - the stuck pair's flag only, not ready
     - flagged at 63 and at 0
   * - ramp limit of 100
     - the walk to 29/62 (154 word clocks) after the code block's pass: the ramp flag only, the
       walk back to 63/0 after it
     - flagged after 12 moves
   * - ramp step 15 with the reset limits
     - target 567 and mod request 17 (bias 63) at a hold of 15 word clocks against the reset
       ``ramp_limit`` of 1024: ready, no flag
     - as expected, bias 63
   * - training limit of 500
     - both pair flags only (the limit is shared), not ready
     - flagged at 500 word clocks
   * - tap-load limit of 4
     - a hold of 8 word clocks: the tap flag only
     - flagged
   * - override written in the training
     - control 7 written 135 word clocks into the training, with ``det_clk`` and ``det_swap``
       high, and cleared in ready: ready with the written codes 40 and 24, ``det_clk`` and
       ``det_swap`` low, status bit 7 set
     - as expected
   * - idle at the largest bias code
     - target 567, mod request 0, post 0: ready with mod 17 and bias 63, the laser's idle level
       (bias + mod (1 + 0.405) / 2) never more than one leg (0.381 mA) over the idle pair's
     - 20 moves, at most 0.381 mA over
   * - write in the training
     - mod 40 written 835 word clocks into the training (6 before its end): ready with mod 40,
       bias 42, post 3, walked to in idle
     - as expected, 12 moves, released 153 word clocks later than the normal case
   * - write in the tap load
     - post 0 written 2 word clocks into the tap load: ready with mod 51, bias 22, post 0,
       walked to in idle at post 3
     - as expected, 6 moves, released 107 word clocks later than the normal case
   * - modulation clamp
     - mod 63 and 100 at post 0 read back the clamped 51, bias 22
     - as expected
   * - low-level clamp
     - 2 mA with 4 mA of modulation, and 4.5 mA with full modulation, read back as the rule gives,
       with nominal low levels at or above 3.5 mA
     - 3.671 and 3.671 mA (1.195 and 3.272 mA unclamped)
   * - clamp in data
     - post 0, then a 2 mA target, then 3.5 mA of modulation written one at a time with data running:
       each change is the rule's walk, and every state on the ports keeps the nominal low level at
       or above 3.5 mA and the swing within 4.0 mA at its own post code
     - (63, 0, 3) to (51, 22, 0), (23, 52, 0) and (20, 58, 0) as (mod, bias, post) in 24 states;
       lowest 3.671 mA, largest swing 3.620 mA
   * - walk at bring-up
     - mod request 29: the walk from 63/0 to 29/62 in idle, then the release
     - 17 moves, released at 29/62
   * - longest walk
     - the longest walk of any register value (target 567, mod request 17, post 0) at a hold of 15
       against the reset ``ramp_limit``: ready, no flag
     - a walk of 405 word clocks, the ramp 474 word clocks
   * - walks in data
     - with data on: mod 29, mod 63, post 0 and post 3 written in turn, each change as the rule
       gives it (a falling post code last, a rising one first)
     - 17, 17, 6 and 6 moves
   * - bias carries
     - with data on, bias 31 to 32 and back at mod 45 (targets 683 and 684), and 7 to 8 and back
       at mod 57 (targets 671 and 672)
     - 31, 39, 32 and 32, 39, 31; 7, 15, 8 and 8, 15, 7
   * - return to idle
     - enable low in data at 29/62 (post 3) and at 51/22 (post 0): post code raised to 3 first
       where it is lower, the walk to 63/0 with data on, ``tx_idle`` up with no code moving, then
       post code 0
     - 17 moves and ``tx_idle`` up 159 word clocks after the write; 6 moves and 55
   * - registers
     - 16 reset values and every write read back, clamps included
     - as expected
   * - reset
     - no output unknown from the first reset on, and an asynchronous reset clears the outputs at
       once
     - 0 unknown outputs
   * - user data after a release on a rising and on a falling ``clk_ser`` edge
     - 976 user bits launched from ``clk_word`` come out in order, bit 0 first
     - 0 wrong on both

The bench prints ``failures`` (38 cases, none missed), ``cases``, ``timeout_flagged`` (1, from the
35/65 case) and ``reset_unknown_outputs`` (0). It takes about 4 CPU seconds. The test bug
``tests/faults/swap_never_raised.patch`` keeps ``det_swap`` low, so both searches end on the same
code. It fails the two offset cases (residuals of +1.296% and −1.730%) and the five cases near the
edge of the range, and is caught by ``logic_failures``.

The unit tests check the register block's clamp in Icarus against ``pavdrive/codes.py`` for every
post code and a spread of targets and requests, the PRBS7 words against ``pavdrive/stimulus.py``,
the detector model's step response, ripple and swap against their equations, known codes of the
bring-up from a decision table, a search at either rail flagging its own pair (and codes 1 and 62
flagging none), the ports word clock by word clock against ``walk_clocks`` at holds of 1, 4 and 15
for a bring-up and a write in data, the walk out and back through a fault and a return to idle at
post code 0, the code block's restart (the walk's first turn starts exactly 59 word clocks after a
write, and the codes of a request overwritten within a pass are never walked to), writes late in
the training and the tap load, and that ``verilator --lint-only -Wall`` is clean and Yosys (``read_slang``,
``synth -top pavdrive_logic``) infers no latch. The 16:8 stage's capture edge is tested with the
word register behind a word clock tree of 0.05, 0.45 and 0.8 ns. In each the low byte of a word
leaves on the second ``clk_ser`` edge after the word clock edge that launched it and the high byte
on the third, and a tree of 1.1 ns, longer than a word, moves both by a word. A stage that
captured one ``clk_ser`` period after the launch would fail the first of these tests.

The rule's own tests give known walks in both directions and across the carries, walk from the
idle pair to every pair that a register value gives and back with the floor checked on every pair,
walk between a spread of those pairs with data on, and refuse a garbled or out-of-range pair, post
code or hold, and a walk to a pair that misses the floor at its post code.
