Logic
=====

The logic is synthesisable SystemVerilog, one module a file, with ``pavdrive_logic`` on top. It
divides the 2 GHz ``clk_ser`` by two into the 1 GHz word clock and brings that clock out on
``clk_word``, so that the user's data and the register port are timed against it. On the word
clock it holds the register block, the PRBS7 generator, the code block that clamps the modulation
request and derives the bias code, the code walk that moves the DAC ports, and the bring-up
sequencer. A 16:8 stage on ``clk_ser`` feeds the 8:4 retimer.

Data path and reset
-------------------

On every word clock the word register takes a PRBS7 word (x^7 + x^6 + 1, bit 0 first on the line),
or ``tx_word`` when PRBS7 is off. The 16:8 stage sends the low byte and then the high byte, and bit
k of byte j is line bit 8j + k. The stage loads a word on the ``clk_ser`` edge that launches the
next word, so the low byte leaves on the second ``clk_ser`` edge after the word-clock edge that
launched it and the high byte on the third. We use that edge because the word register's clock
comes through the divider and the word-clock tree and arrives some hundreds of picoseconds late.
It leaves a word period less that skew for setup, and the skew itself for hold. The stage's select
(``word_high``) is a copy of the divider flop, so no clock net drives data.

Reset is asserted asynchronously everywhere at once. The ``clk_ser`` synchroniser releases the
divider and the 16:8 stage on the second ``clk_ser`` edge after ``rst_n`` rises. The word clock is
held low until then, and the word-clock synchroniser releases every other flop on the second rising
edge of ``clk_word``.

Bring-up sequencer
------------------

After reset the lane is idle, with ``tx_idle`` high, the idle pair on the DAC ports (modulation 63,
bias 0) and post code 0. Writing ``enable`` high starts the sequencer, which steps through these
states (status bits 10:8):

===== ====== ====================================================== =============================
Code  State  Action                                                 Ends when
===== ====== ====================================================== =============================
0     off    ``tx_idle`` high, post code 0, walk heading for 63/0   ``enable`` is high
1     ramp   walk to the derived pair with the predrivers idle      the walk has arrived and the
                                                                    codes are current
2     train  both DCC pairs trained at once                         12 decisions are made
3     taps   post code loaded and held 8 word clocks                the codes are current and the
                                                                    walk has arrived
4     ready  ``tx_idle`` low, the walk follows the registers        ``enable`` is low
5     fault  ``tx_idle`` high, flags readable, walk back to 63/0    ``enable`` is low
6     leave  data still on, post code 3 at least, walk to 63/0      the walk reaches 63/0
===== ====== ====================================================== =============================

The ramp walks the modulation and bias codes from the idle pair to the pair that the code block
derives from the registers, one code at a time (Code walk below).

The training runs two 6-step binary searches for each pair, one with the comparator's inputs
straight and one with them swapped, in alternate steps. A step puts the search's trial code on
both DCCs, waits ``settle_wait`` word clocks for the detector's filter, raises ``det_clk`` for 2
word clocks, waits 2 more for the synchroniser and keeps the bit if the decision is low (``ckp``
high for less than half the period). ``det_swap`` changes only in the first clock of a step, after
``det_clk`` has been low for three word clocks. A straight decision reads the duty error against
+Vos and a swapped one against −Vos, so the two results lie about 2 Vos apart and their mean,
rounded up, is loaded. Each search ends on the code just under its crossing, so the loaded code
lies up to one LSB under zero error. For example, a +20 mV offset at a 45/55 bench clock ends the
straight search at 51 and the swapped one at 42, and code 47 is loaded. The training takes
12 × (``settle_wait`` + 6) + 1 word clocks, 841 at the reset wait of 64. That wait covers the
filter's settling to 1/32 at slow (56.31 ns, schematic, clean-clone sign-off run of commit ebd0adb
in the Duty detector document, section Results). Note that the longest wait, 255, makes a training
of 3,133 word clocks, which the reset ``train_limit`` stops.

The tap load puts the post code on its port and holds it for 8 word clocks. ``tx_idle`` then falls
with every code already in place, and ``ready`` rises. In the logic bench's normal case this
happens 860 word clocks after the reset is released.

With data on, a write to ``target``, ``mod`` or ``post`` restarts the code block, and the walk
takes the ports to the new pair. A post code that rises goes on before the walk and one that falls
goes on after it, so the walk runs at the higher of the two. Note that a post code written in data
switches the tap selects with data running.

Writing ``enable`` low in ready starts the return to idle. The sequencer raises a post code under
3 to 3, walks the codes back to 63/0 with data still on, and raises ``tx_idle`` only there. The
post code goes to 0 on the next word clock. Enable low in the ramp, the training, the tap load or
the fault state goes to off at once, and the walk heads back to 63/0 in idle.

A write that changes the codes during the training or the tap load is walked to in idle, and the
tap load waits for it. The DCC override (control bit 2) loads the written ``dcc_i`` and ``dcc_q``
and ends a training in progress. If ``det_clk`` is high at that moment, it is lowered first and
``det_swap`` a word clock later, because the comparator must not see its inputs swapped under a
high clock. Status bit 7 is set whenever written codes are loaded and cleared only when a training
loads its own.

Time-outs
---------

A flag stops the bring-up in the fault state with ``tx_idle`` high and raises ``fault_timeout``.
The flags are cleared when ``enable`` is written high again after a low.

====== ========== ==============================================================================
Flag   Status bit Set when
====== ========== ==============================================================================
ramp   2          the ramp (the code block's pass and the walk) reaches ``ramp_limit`` word clocks
I pair 3          the training reaches ``train_limit`` (which sets the Q flag too), the pair's
                  results lie more than 16 LSB apart, or either search ends at code 0 or 63
Q pair 4          as the I pair
taps   5          the tap load reaches ``taps_limit`` word clocks, counted from entering it, from
                  the last word clock in which the code block worked, or from the walk's last move
====== ========== ==============================================================================

Results more than 16 LSB apart mean an offset of more than about 38 mV, far beyond the
comparator's. A search that ends at a rail may have been stopped by the DCC's range, and then the
offset no longer cancels and the loaded code can be more than 1% off, although it stays loaded. A
stuck comparator walks both of its searches to one rail, and a 35/65 bench clock, beyond the DCC's
range of about ±10% at typical, ends in both pair flags. A large offset also narrows the range of
clocks that can be trained. At 40/60 a 20 mV offset ends one search at 63 and the other at 57.

Each phase counts word clocks in a 16-bit counter that stops at 65,535. The compares with the
limits are loaded into flops a clock ahead, from a second counter kept one count ahead, so no
compare sits behind the carry chain. Note that a limit written during its own phase is compared
from the next word clock on. Every compare is ≥, so a limit of 0 is reached at once. The tap
load's count restarts while the code block works and on every move of the walk. The longest pause
between moves is 14 word clocks at the reset hold and 25 at a ``ramp_step`` of 15.

Ports
-----

================================ === ===== ========================================================
Port                             Dir Reset Use
================================ === ===== ========================================================
``clk_ser``                      in        2 GHz clock
``rst_n``                        in        reset, active low and asynchronous
``clk_word``                     out 0     1 GHz word clock, whose rising edge captures ``tx_word``
                                           and the register port
``reg_addr[4:0]``                in        register address
``reg_wdata[15:0]``, ``reg_we``  in        register write on a rising edge of ``clk_word`` with
                                           ``reg_we`` high
``reg_rdata[15:0]``              out 0     the register at ``reg_addr``, one word clock later
``tx_word[15:0]``                in        user data when PRBS7 is off, bit 0 first
``ser_data[7:0]``                out 0     to the retimer, launched on the rising edge of
                                           ``clk_ser``, low byte first
``mod_code[5:0]``                out 63    modulation DAC code, moved by the walk
``bias_code[5:0]``               out 0     bias DAC code, moved by the walk
``post_code[3:0]``               out 0     tap code, loaded in the tap load
``dcc_i[5:0]``, ``dcc_q[5:0]``   out 32    DCC codes of the I and Q pairs (32 is no correction)
``tx_idle``                      out 1     predriver idle, low only with data on
``det_clk``, ``det_swap``        out 0     comparator clock and input swap, shared by both
                                           detectors
``det_i``, ``det_q``             in        decisions, high when ``ckp`` is high for more than half
                                           the period, synchronised by two flops
``ready``, ``fault_timeout``     out 0     bring-up finished, or stopped by a flag
================================ === ===== ========================================================

Registers
---------

Every register is 16 bits on the word clock. A write lands on the clock edge, a read comes one word
clock after the address, and a value out of range reads back clamped. Addresses 16 to 31 read as
zero. Status bit 6 (codes current) is high when the codes read back belong to the registers as
they stand. The reset ``train_limit`` is the specification's 2,000 word clocks for the training.

====== ================ ===================================================== ====== ==========
Addr   Name             Fields                                                Reset  Range
====== ================ ===================================================== ====== ==========
0      control          [0] enable, [1] PRBS7 on, [2] DCC override            0x0002
1      status           read only, [0] ready, [1] fault_timeout, [5:2] flags  0x0040
                        (Time-outs above), [6] codes current, [7] DCC codes
                        written, [10:8] state
2      target           [9:0] mean laser current, LSB 1/126 mA (693 is        693    567 to 693
                        5.5 mA)
3      mod              [5:0] modulation request, reads back the clamped code 63     Code rules
4      post             [3:0] post code                                       3      0 to 10
5, 6   dcc_i, dcc_q     [5:0] reads the port, a write is used in override     32
7      settle_wait      [7:0] word clocks from a DCC code change to the       64     4 to 255
                        comparator clock
8      ramp_step        [3:0] word clocks that each move of the walk is held  4      1 to 15
9      ramp_limit       [15:0] word clocks allowed for the ramp               1024
10     train_limit      [15:0] word clocks allowed for the training           2000
11     taps_limit       [15:0] word clocks allowed for the tap load           64
12     bias             read only, [5:0] derived bias code                    0
13, 14 result_i,        read only, [5:0] straight search result, [13:8]       0
       result_q         swapped search result
15     train_cycles     read only, [15:0] word clocks of the last training    0
====== ================ ===================================================== ====== ==========

Code rules
----------

The laser's mean current is Ibias + Imod/2 with a balanced replica, so the logic holds a target for
the mean and derives the bias code from it and the modulation code. It counts current in units of
1/126 mA, in which half a modulation LSB is 11 units and a bias LSB is 6, so the rule is exact in
integers. With a target T and a post code k, the modulation code m is clamped to the largest code
for which

* the settled laser swing at the worst split, Imod (1 − k/16) · 0.405, is at most 4.0 mA, which
  is m (16 − k) ≤ 905,
* the laser's nominal low level stays at or above 460 units (3.651 mA) after rounding of the bias
  code, which is 446 m (16 − k) ≤ 1600 (T − 463),
* and the bias code is not negative (11 m ≤ T + 3).

It is raised to the smallest code whose bias code does not pass 63, and the bias code is then
floor((T − 11 m + 3) / 6). The split of 0.405 is the laser's share of the segment current at DC
with RT 15% high (0.403), rounded up. The floor lies 0.15 mA over the laser's 3.5 mA because both
DACs run a few percent low at slow.

At the reset target of 5.5 mA, post code 3 (the lane's) keeps modulation 63 with bias 0, post 1
allows 55 with bias 15, and post 0 allows 51 with bias 22. A request of 29 or less gives 29 with
bias 62. A target of 2 mA with 4 mA of modulation reads back 4.5 mA (567) with modulation 23 and
bias 52. The largest bias code, 63, comes at a 4.5 mA target with a request of 17 or less.

The code block finds both codes by binary searches in a pass of 56 word clocks that repeats all the
time, and both codes change at the end of a pass. A search step takes four word clocks (the trial
codes, their products, the scaled swing product and the compare), so every multiplier starts from
registers and has a word clock to itself. A write that changes a request restarts the pass, the
new codes appear 58 word clocks after the last such write, and the walk's first turn starts on the
next clock. The Python model of the rule (``pavdrive.codes``) does the same arithmetic for the
benches and tests.

Code walk
---------

The DAC ports never change both codes on one word clock, because the two DACs answer at very
different speeds. A bias leg switches in about 0.1 ns, while the modulation DAC follows with a time
constant of about 1.4 ns at slow. ``code_walk`` therefore moves the ports from where they stand to
a target pair one code per move. A move takes either

* the bias one step along its leg path. The bias DAC has seven unary legs of 8 LSB and binary legs
  of 1, 2 and 4 LSB. Unary legs go one at a time, and a carry of the binary legs takes two moves,
  so every move only switches legs on or only switches them off,
* or the modulation by at most 4 codes, whose 44 units of mean current are close to the 48 of a
  unary bias leg.

The walk goes in turns. A first turn moves the code that raises the laser's low level (the
modulation if it rises, otherwise the bias), and the second turn after it moves the other code.
Toward data the bias therefore goes up before the modulation comes down, and toward idle the
modulation goes up before the bias comes down. A move that raises the low level is always made. A
move that lowers it is made only if the pair after it keeps the clamp's floor of 460 units at the
walk's post code, 1600 (6 bias + 11 mod − 460) ≥ 446 mod (16 − post). Otherwise the turn
passes and the other code moves first.

A turn takes five word clocks. The first chooses the move, the next three work out the floor check
with one multiplier or adder a clock, and the fifth makes the move or not. A move is then held for
``ramp_step`` word clocks, so moves are at least ``ramp_step`` + 5 word clocks apart, 9 at the
reset hold, or 6.4 time constants of the modulation DAC at slow. A turn under way when the target
changes still makes its move, which is safe because the move was checked on its own.

For example, the bring-up at the reset target with a modulation request of 29 walks from 63/0 to
29/62 in 17 moves and 154 word clocks at the reset hold:

  63/0, 63/8, 59/8, 59/16, 55/16, 55/24, 51/24, 51/32, 47/32, 47/40, 43/40, 43/48, 39/48, 39/56,
  35/56, 35/62, 31/62, 29/62

The return goes 33/62, 33/54, 37/54 and so on to 61/6, 63/6, 63/0. Across the carries with the
modulation fixed the bias goes 31, 39, 32 and back 32, 39, 31, or 7, 15, 8 and back 8, 15, 7.

With data on, the walk checks the floor at the post code on the port. The idle pair itself keeps
the floor with data on only from post code 3 up (3.690 mA nominal at post 3, 3.551 mA at post 2
and 3.273 mA at post 0), which is why the return to idle raises the post code to 3 first. With
``tx_idle`` high the walk checks at the loaded post code or 3, whichever is higher. Every segment
then sits on pad A, so the laser carries the high level and the floor is only a guide. Checked at
3, a bring-up walk is never more than one unary leg (0.381 mA) over the idle pair's laser current,
and a walk back at most 12 bias codes (0.571 mA), as the rule gives them.

The walk cannot stall. Toward a pair that keeps the floor, a move that raises the low level is
always allowed, and once the leading code has arrived every move of the other code ends between
the target and a pair already checked. At the reset hold the walk from 63/0 takes 50 word clocks to
51/22, 154 to 29/62 and 196 to 17/63. The longest walk of any register value is to 17/63 (target
567, request 17 or less, post 0), 405 word clocks at a ``ramp_step`` of 15. With the code block's
pass the logic bench measures that ramp at 474 word clocks, so the reset ``ramp_limit`` of 1024
covers every legal ramp.

Timing constraints
------------------

Every path within one clock is a single-cycle path, the code block's products included. The only
exceptions are a multicycle path (setup 2, hold 1) from the word clock into the 16:8 stage, a false
path from ``clk_ser`` into the word-clock reset synchroniser, whose clock is stopped while it
leaves reset, and maximum delays without a hold check on ``rst_n``, ``det_i`` and ``det_q``, which
enter through synchronisers. The SDC and the routed layout's timing are in the Logic flow document
(sections Constraints and Results).

Logic bench
-----------

``python3 benches/logic.py`` runs the logic in Icarus around the DCC and duty detector models
(Model document, section Models and their runs) with figures typed in at typical, so its results
are model figures. The DCC's duty is 39.146% at code 0, 49.907% at code 32 and 60.331% at code 63
from its typical schematic run, linear between and shifted by the bench clock's own error. The
detector has two 7.2 ns poles, 0.0268 mV of ripple, a 0.113 ns decision and the offsets of
mismatch seeds 1 and 5 (−2.305 and +8.633 mV) unless a case sets its own.

Every bring-up case checks each move in idle against the walk that the Python rule gives, with the
word clocks between moves, and after a fault the walk back. Each move is also checked on its own
for one code at a time, the step sizes, bias legs switching one way, the code that moves first and the floor.
The cases in data read the ports on every word clock. For clocks near the edge of the DCC's range
the bench works out the searches from the same duty table and offsets, and the logic must match
them and flag exactly the pairs whose search ends at a rail. The logic bench at commit 39b4517 ran
38 cases with 0 failures in about 4 CPU seconds, and the results below are from that run.

============================ ======================= ========================= ===================
Case                         Drives                  Passes when               Result
============================ ======================= ========================= ===================
normal_bringup               45/55 clock             ready, residuals within   codes 47 and 47,
                                                     0.5%, training within     −0.049%, 841 word
                                                     2,000 word clocks, 254    clocks, ready at
                                                     line bits of PRBS7        860
clock_35_65                  35/65 clock             both pair flags only      both searches at 63
offset_* (2)                 ±20 mV on I, ∓20 mV     as normal_bringup         51 and 42, code 47
                             on Q
clock_39p2_i+11p5mv_q+11p5mv 39.2/60.8, +11.5 mV     searches and flags as the 63 and 61, flagged
                                                     model gives them
clock_38p8_*, clock_40_* (4) 38.8/61.2 and 40/60,    as above                  63 and 61, 63 and
                             ±20 mV                                            57, flagged
stuck_at_0_i, stuck_at_1_q   one comparator held     its own pair's flag only  searches at 63 and
                                                                               at 0
ramp, train and taps_limit   limits of 100 (request  only that phase's flags,  flagged
                             29), 500 and 4          then the walk back
ramp_step_15                 hold 15, target 567,    ready at bias 63          ready
                             request 17
override_in_training         override written with   ready on the written 40   ready, bit 7 set
                             ``det_clk`` high,       and 24, ``det_clk`` and
                             cleared in ready        ``det_swap`` low
idle_largest_bias            target 567, request 0,  ready at 17/63, idle      0.381 mA over
                             post 0                  current at most one leg
                                                     over the idle pair's
write_in_* (2)               mod 40 late in training ready with the new codes, ready 153 and 107
                             and post 0 in tap load  walked to in idle         word clocks later
walk_bringup, longest_walk   request 29, and the     the rule's walk, the ramp walks of 154 and
                             longest walk at hold 15 under ``ramp_limit``      405 word clocks,
                                                                               ramp of 474
walk_in_data_* (4)           requests 29 and 63,     each change as the rule   17, 17, 6 and 6
                             then post 0 and 3       gives it                  moves
walk_bias_* (4)              carries 31/32 and 7/8,  the bias path as the rule 31, 39, 32 and back
                             both ways, data on      gives it
leave_29_62_3, leave_51_22_0 enable low at post 3    post 3 first, walk to     ``tx_idle`` after
                             and at post 0           63/0, then ``tx_idle``    159 and 55
mod_clamp, low_level_clamp   requests past the clamp read back as the rule     low level 3.671 mA
                             at post 0, a 2 mA       gives, low level ≥ 3.5 mA
                             target
clamp_in_data                the same writes with    every state keeps 3.5 mA  24 states, swing at
                             data on                 and a 4.0 mA swing        most 3.620 mA
registers                    every register          reset values and writes   16 reset values, 12
                                                                               writes
reset                        reset, asynchronous     no unknown output,        0 unknown outputs
                             reset                   outputs cleared at once
user_data_* (2)              release on each         976 user bits in order,   0 wrong
                             ``clk_ser`` edge        bit 0 first
============================ ======================= ========================= ===================

The logic's planted fault ``swap_never_raised`` keeps ``det_swap`` low, so both searches end on
the same code. With it applied at the same commit the bench missed 7 cases, the two offset cases
(residuals of +1.296% and −1.730%) and the five near the edge of the range.

The unit tests check the code block against the Python rule for every post code, the ports word
clock by word clock against the rule at holds of 1, 4 and 15, the PRBS7 words, Verilator lint and
Yosys synthesis with no latch. They also put the word register behind a word-clock tree of 0.05,
0.45 and 0.8 ns, where the low byte must leave on the second ``clk_ser`` edge and the high byte on
the third, and of 1.1 ns, where both move a word later.
