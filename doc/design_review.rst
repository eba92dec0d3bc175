Design review
=============

The plan was reviewed before any design work by readers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it and reported faults they could
show. A second reading of the plan and the specification added the cases 11 to 14. Each row below
gives the failing case, its severity, the fix that the design carries, and the test or run that
covers it. A row whose cover is marked "not yet built" is listed in signoff/pending until that part
lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Swapping the comparator's inputs and taking the sign of a count difference leaves a dead
       zone of the comparator offset, because ngspice and the model are noiseless. A 4-fin pair
       has about 7 mV sigma, and the worst of 12 seeds (about 14 mV) is 1.0% of duty.
     - high
     - Two 6-step binary searches run side by side, one straight and one swapped, and the code
       loaded is their rounded mean, which leaves the duty within one LSB of zero error.
     - duty bench over 12 seeds at every corner (residual_worst_pct); logic-bench cases
       offset_i+20mv_q-20mv and offset_i-20mv_q+20mv, each ending within 0.05% duty in the model
   * - 2
     - A stuck or dead comparator walks the code to a rail and ready rises with 8% duty error.
     - medium
     - The time-out flag is also set when the two searches differ by more than 16 LSB or their
       mean lies at a rail.
     - logic-bench cases stuck_at_0_i and stuck_at_1_q, each ending in the time-out flag with
       ready low
   * - 3
     - The reset floor sat on the stress limit. At VANODE 3.045 V a split 6.8 mA floor leaves the
       cathode at 1.29 V, and static reset data steering 32:0 leaves it at 1.51 V.
     - high
     - In reset and idle the modulation DAC is forced to its full code and the predriver's idle
       input steers every segment to the laser side. The laser then carries about 7.2 to 7.8 mA,
       and RT carries 3.4 to 4.2 mA of DC into the replica, which holds pad B between 1.05 V and
       1.26 V. A 7.6 mA floor was tried first and fails (row 19).
     - lane bench stress_max_v, which runs from reset and idle into data at every corner; the
       outstage bench at both rails and both temperatures (stress_output)
   * - 4
     - The stress window had no margin. RT 15% high at slow with post code 0 and full modulation
       puts the cathode at 1.35 V and the cascode at 0.84 V, and free bias and modulation codes
       can pull the pad near 0 V.
     - high
     - RT is 175 ohm. The stack is designed for a pad window of 0.35 V to 1.35 V with the cascode
       gate at about 1.0 V, ratiometric to VANODE. The logic derives the bias code from the
       modulation code and clamps the modulation by the post code.
     - lane bench stress_max_v at every corner on the codes that the logic found; the outstage
       bench at post code 0 with the modulation at its clamp; the logic-bench case mod_clamp
   * - 5
     - A one-pole detector filter leaves 2 to 6 mV of ripple, read by a comparator clocked in step
       with the phases as a fixed 0.16% to 0.45% duty error.
     - medium
     - Two RC sections of about 7 ns each, with ripple under 0.1 mV, and a second-order detector
       in the model.
     - duty bench residual; the model bench's filter line (poles, settling and ripple from a
       transistor run at each corner)
   * - 6
     - A whole duty search on transistors takes 10 to 25 minutes a seed, so 36 such runs do not
       fit the CI budget.
     - medium
     - Each seed is measured in short transistor runs at the codes the search visits, and one last
       short run reads the residual. The whole closed loop is a recorded make target.
     - CI wall time printed by .ci/run; the duty bench's short runs; the closed-loop make target
       and its record in the duty detector document
   * - 7
     - The jitter budget counted one pair's duty residue. I at +1% and Q at -1% cost 0.08 UI and
       the total reaches 0.37 UI.
     - medium
     - Both pairs are budgeted with their signs, and each is trained to 0.5%.
     - model bench tj_1e12_ui, which sums both pairs' trained residues with their signs
   * - 8
     - CK2 was used on both edges without a DCC, so a 55/45 CK2 left 6 ps before a capture.
     - medium
     - The retimer uses CK2's falling edge for the byte register and its rising edge only for the
       upper half, each with about 100 ps of margin, and samples CK2 for the half select on P90
       and P180 only, 94 ps from its edges.
     - serializer block bench with CK2 at 45/55 and 55/45; lane bench at every corner
   * - 9
     - Fixing the diode rather than the whole laser at 2.05 V made the laser drop 2.77 V at
       5.5 mA and put the cathode near 0.1 V.
     - medium
     - The whole laser drops 2.05 V at 5.5 mA. The diode drops 1.335 V.
     - far-end test: V(laser) = 2.05 V within 5 mV at 5.5 mA, and the trace's pulse against an
       inverse FFT of its S21
   * - 10
     - With a 10 mm trace the near-end echo lands about 2 UI late, where a one-UI tap cannot
       reach it, and the slow eye falls to about 2.0 mA.
     - medium
     - The trace is fixed at 7 mm (echo at about 1.5 UI) with RT 175 ohm. The second post tap is
       the planned answer if three recorded attempts miss the eye height.
     - lane bench eye_height_ma at slow
   * - 11
     - With data running, a register write of a 2 mA mean-current target and 4 mA modulation
       passes the swing clamp but leaves the laser at 1.3 mA on its low level, which puts the pad
       near 1.6 V and overstresses the cascode.
     - high
     - The logic must clamp the target and the modulation together so that the laser's low level,
       Ibias + Imod/2 minus half the swing, stays at or above 3.5 mA whenever VANODE is up, and the
       outstage bench must run at that limit as well as at the modulation clamp.
     - logic-bench cases low_level_clamp and clamp_in_data; the outstage bench at post code 0
       with the modulation at its clamp (laser low level 3.607 mA at slow, 0 C, VANODE 2.755 V)
   * - 12
     - A half select made by a divider on the 4 GHz phases starts in a random state, so half of
       all power-ups swap b_k with b_(k+4). ngspice always starts the same way and cannot show it.
     - high
     - The half select is CK2 itself, sampled on P90 and P180 (94 ps from its edges) and copied
       on P270 and P0, so it has a defined phase from the first CK2 cycle.
     - serializer block bench (bit order checked against the PRBS, CK2 at 45/55 and 55/45)
   * - 13
     - A CK2 falling edge inside the byte's retiming window sends b1 to b7 and then b0, while a
       lane bench that drives the lanes itself can be reordered until PRBS7 passes.
     - high
     - The upper half is re-registered on CK2's rise, so the byte register's capture has about
       100 ps of margin either side. The lane bench checks the bits against the sent order with
       b0 first, on ser_data recorded from the real logic.
     - serializer block bench; the lane bench, which runs on ser_data recorded from the real
       logic's PRBS7 and compares bit 0 first
   * - 14
     - The logic divides its 1 GHz word clock inside and brings none out, so after some resets
       tx_word and register writes are captured as they change.
     - medium
     - The logic must bring its word clock out as a port, and the flow must time tx_word and the
       register port against it. Its bench must launch user data from that port after resets
       released on either 2 GHz edge.
     - logic-bench cases user_data_rising and user_data_falling; the flow bench, which times
       the word-clock ports

Review of the first lane
------------------------

The landed lane was reviewed by reading its netlists, benches and measurements, by short block
simulations and by running a clean clone through CI. Its findings and the repairs follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The parallel build lost a cell's transistors and the sign-off still accepted the lane.
       ``make -j8 cells`` wrote out_tapsel17 with "IS MISSING" for all 14 devices, and the lane
       ran with its main group dead (eye 0.83 / 0.78 / 0.86 mA at typical / slow / fast) while
       the pending rows took any value.
     - high
     - Each xschem call has a home and rc file of its own. The netlister fails, writing nothing,
       on a non-zero status, any complaint or "IS MISSING" line, and a device count below the
       schematic's.
     - tests/test_netlist.py (a schematic with a missing symbol, a count mismatch, every cell's
       device count against its schematic); three ``make -j8 cells`` builds with identical
       netlists in CI
   * - 16
     - Floating middle nodes in the dff and mux2 stacks overshoot the rails on every clock edge.
       At fast, xs1.n5pc reached 0.7875 V every 500 ps, with 80 device-and-pair cases above
       0.77 V after the first nanosecond.
     - high
     - The flop is inverters and transmission gates with an always-on 1-fin keeper on each
       storage node, and the mux2 is a transmission-gate mux, so no stack has an undriven middle
       node. The flop and mux2 now reach 0.766 V at fast.
     - ser_stress block bench at three corners; lane stress_max_v at every corner
   * - 17
     - The lane's stress figure left out the 192 FinFETs of the kit flops of the 16:8 stage,
       which reached 0.860 V at typical and 0.902 V at fast.
     - high
     - The judged figure covers every FinFET of the run. The kit flops are simulated with
       junction areas estimated per fin, as the project's own cells carry them. No ASAP7 flop
       holds 0.77 V at fast, so the row stays open with its attempts.
     - lane stress_max_v at every corner (open in signoff/pending)
   * - 18
     - The output stage's cascodes added 272 fF to each pad, more than the pad allowance, and
       held the slow eye at 1.96 mA.
     - high
     - Segment cascodes of 24 slvt fins and bias-DAC pad cascodes of 256 slvt fins, which add
       53 to 59 fF to pad A at slow. Three recorded lane attempts still miss 2.0 mA.
     - lane eye_height_ma at slow (open in signoff/pending)
   * - 19
     - The documented 7.6 mA idle floor puts pad B at 1.407 V at SS, 0 C and VANODE 3.045 V,
       outside the stack window.
     - medium
     - The idle forces the full modulation code, which holds pad B at about 1.26 V there. The
       stand-in and the documents now describe that floor.
     - outstage bench in idle at every corner, both rails and both temperatures
   * - 20
     - A missing lane file made the bench take a behavioural stand-in and print its figures as
       the lane's.
     - medium
     - Under the sign-off the bench refuses any stand-in, missing block, missing far end or lost
       device, and prints no figure.
     - tests/test_lane_refusals.py
   * - 21
     - The modulation DAC's full scale spread from 10.73 mA to 12.03 mA over corners, so the
       laser's mean in data reached 6.01 mA at fast.
     - low
     - Wider switches and a replica of an on switch over the vtail diode give 10.99 / 11.02 /
       11.46 mA at slow / typical / fast.
     - out_fullscale block bench at three corners
   * - 22
     - The headroom bench counted the termination's current as the stack's and printed 0.589 at
       a 0.35 V pad where the stack keeps 0.94.
     - low
     - The bench reads the stack's own current.
     - out_headroom block bench

Review of the trained lane
--------------------------

The trained lane was reviewed by running a clean clone through CI, by reading the logic, the
benches and the output stage, and by running the benches at crossings of supply, rail,
temperature and passive spread that the locked corners leave out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - No ASAP7 sequential cell holds 0.77 V at fast. DFFHQNx1 reaches 0.828 V on its master
       keeper's stack node, which the clock edge kicks below ground, so the lane's stress row
       cannot be met while the 16:8 stage is kit logic.
     - high
     - stress_lane is recorded as out of reach with three attempt records (junction areas x1, x2
       and x4, every sequential cell of the R, L and SL netlists, and clock edges). The row
       stress_lane_ip holds the IP's own cells to 0.77 V.
     - the records under signoff/attempts (``make kit-flop-stress``, ``make kit-flop-junctions``,
       ``make kit-flop-clock-edges``); lane stress_ip_max_v at every corner
   * - 24
     - The IP's 0.7726 V at fast came from a bench start that no quadrature source makes: all four
       phases started low, and P90's first edge kicked a NOR node of the post mux4.
     - medium
     - The lane's and the serializer benches' phases start as a divide-by-two leaves reset (P0 and
       P90 low, P180 and P270 high), through the bench's source impedance.
     - lane stress_ip_max_v at every corner; serializer stress bench over 12 seeds at fast
   * - 25
     - The bias ramp in idle took pad A out of its window. A low modulation request at a high
       target gives a bias code up to 63, and idle forces full modulation, so at FF, VANODE
       2.755 V and 0 C pad A fell to 0.217 V at bias 62.
     - high
     - The logic drives the bias code to 0 and the modulation code to 63 whenever tx_idle is
       high. The ramp runs on an internal register, and both codes step at the release.
     - logic-bench case at the largest bias code (bias 0 in every idle clock) and its RTL test;
       outstage bench in idle at that code, both rails, 0 and 85 C
   * - 26
     - A bias code step disturbed the modulation current. Each bias leg's gate joined the iref
       diode node through a pass device, so a step from 13 to 32 cut the laser by 0.5 mA for
       about 2 ns.
     - low
     - Bias legs switch onto the bias DAC's own gate node, fed from a copy of iref, so iref
       carries a fixed load.
     - bias step block bench (benches/blocks/bias_step.py) at three corners; outstage bench's
       register write in data
   * - 27
     - In reset and idle the B-side switch's drain floated to about vcasc while its gate sat at
       the predriver's idle low level, which falls with VDD and rises with R. FF, 0.665 V,
       3.045 V, R x1.15 and 85 C gave 0.8606 V.
     - high
     - A switched bleed under each segment cascode, drawing only while its switch is off, and a
       smaller idle tail in the predriver. The crossing is the locked row
       stress_output_crossed.
     - stress_output_crossed at every corner; outstage bench over 12 seeds at fast; the planted
       fault bleed_lost
   * - 28
     - With VANODE up before iref the driver sinks nothing, the pads rise to about 2.1 V and the
       segment cascode sees about 1.1 V.
     - medium
     - The power-up rule puts VDD, iref and reset up before VANODE, and VANODE down before VDD
       and iref. Runs of the forbidden orders show why (2.16 V on the pads, 1.23 V on a pair).
     - outstage bench's supply transient in every permitted order (stress_powerup_v), and its
       ``--forbidden`` runs
   * - 29
     - A duty search clipped at a rail was not flagged. 38.8/61.2 with a +20 mV offset loaded a
       -1.21% residual and raised ready.
     - medium
     - A pair sets its time-out flag when either search ends at 0 or 63.
     - logic-bench cases at 38.8/61.2, 39.2/60.8 and 40/60 with +20 and -20 mV
   * - 30
     - The tap load timed out before the code block refreshed. New codes could come 84 word
       clocks after a write, against a tap-load limit of 64.
     - medium
     - The code block restarts its pass on a changed request, and the sequencer restarts the
       tap-load wait with it.
     - logic-bench cases with a register write during training and during the tap load
   * - 31
     - The jitter estimate's duty term came from runs with no mismatch (about 0.004 UI), while the
       duty bench measured residues of opposite signs up to 0.47% (about 0.025 UI).
     - low
     - The model bench trains both pairs over the duty bench's 12 mismatch seeds at its corner,
       on transistor duty runs and each pair's own comparator with the offsets it drew, and
       takes the seed whose two residues, with their signs, move the slot edges most.
     - model bench tj_1e12_ui at every corner
   * - 32
     - CI took 80 minutes against the specification's 30, before the flow.
     - medium
     - The lock lists the longest benches' rows first. The de-emphasis bench runs one transient
       a seed. The duty bench runs its seeds side by side in pipe-mode ngspice processes and
       decides on a small deck of each pair's comparator, checked on the whole deck at the
       loaded codes. The lane and pulse runs take sources without breakpoints and the
       trapezoidal rule at 1.95 ps. The output-stage bench runs one data transient and solves
       sparse first. Runs that several jobs share (the block, pulse and duty runs of the lane,
       model and duty benches at one corner) are made once and kept by a hash of their decks and
       inputs. CI prints its wall time and CPU time (see the README).
     - the wall and CPU time printed by .ci/run on a clean clone
   * - 33
     - The logic does not close timing at the slow corner in the stock flow.
     - high
     - The code block's search steps take four word clocks, so every multiplier starts from
       registers. The 16:8 stage loads the word on the clk_ser edge that launches the next one, a
       multicycle path that the RTL holds. The word-clock flops have their own reset
       synchroniser on clk_word. Each corner is timed in its own session on the routed layout.
     - the flow bench's six rows (flow_setup_slow, flow_hold_slow, flow_setup_fast,
       flow_hold_fast, flow_violations, flow_derate) and the layout fault

Review of the flow-closed lane
------------------------------

The lane with its logic through the stock flow was reviewed by running a clean clone through CI
on a second machine, by reading the netlists, RTL, SDC and benches, by output-stage runs at four
crossings and through the logic's code steps, and by a lane window of PRBS15 at slow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Benches shared results through a store of runs, so a figure could come from another
       bench's run. In the clean-clone run the model bench took its DCC, filter, comparator, DAC
       and pulse runs from the store at every corner after the lane bench wrote them, and its
       duty term took command groups that the duty bench had stored, the two racing for them.
     - high
     - No store and no cache. Each bench runs every simulation that its own figures use. The
       jitter estimate moved to the duty bench, which trains the 12 seeds of both pairs once a
       corner and builds the model eye from its own DAC and pulse runs. The model bench runs only
       the block runs that its training needs.
     - the clean-clone sign-off run, which leaves nothing under build/ but the build products
       and the sign-off's own run folders; duty.tj_1e12_ui at every corner
   * - 35
     - A code pair stepped in one word clock takes the laser under its 3.5 mA floor for
       nanoseconds, because a bias leg switches in about 0.1 ns while the modulation DAC follows
       vtail with about 1.4 ns at slow. At slow a write from 29/62 to 63/0 in data gave 3.094 mA,
       the return to idle from 17/63 3.228 mA, and a release onto a run of ones at 29/62 took pad A
       to 0.3555 V.
     - medium
     - The logic walks every code change one code a move (row 49).
     - the walk bench's rows walk_laser_min, walk_pad_a_min/max and walk_pad_b_min/max at three
       corners and two crossings; walk_pad_a_min and walk_pad_a_min_crossed_low are open items
   * - 36
     - The bias ramp never reaches the DAC: it runs on an internal register while the DAC sees 0,
       and the DAC steps to its code in the release's word clock.
     - medium
     - The ramp walks the pair from the idle pair with the predrivers idle, the DAC seeing each
       step.
     - logic-bench case walk_bringup; the walk bench's bring-up walks
   * - 37
     - The ramp time-out fires at legal register values: ramp step 15 at target 567 and a
       modulation request of 17 needs 945 word clocks against the reset limit of 512, and Ramp
       and Taps compare with > against a counter that saturates at 0xFFFF.
     - low
     - A reset limit of 1024 word clocks above the longest legal ramp (about 1,003), and >= in
       every phase.
     - logic-bench case ramp_step_15
   * - 38
     - A DCC override written during training leaves det_clk and det_swap high, and an override
       cleared in Ready keeps the written codes with no sign that training was skipped.
     - low
     - det_clk and det_swap low on leaving Train, det_swap a word clock after det_clk, and status
       bit 7 for written codes.
     - logic-bench case override_in_training
   * - 39
     - The layout fault runs the whole flow again to catch a one-line constraint slip.
       flow_derate_left_out reruns synthesis, placement and routing, 922 CPU s on one machine
       and 2,484 on another, to print derate_pct = 0.00.
     - low
     - The flow script times the floorplan in OpenSTA with the SDC before placement and stops
       there when a clock, the derate or a port delay is missing. The fault is now caught in
       42 s.
     - the layout fault's time in the faults phase
   * - 40
     - The logic's slow setup margin is 2.1 ps, and clk_ser's duty error is not in the SDC. The
       margin is on sequencer.phase_cycles[0] to [7] at slow. ser_data is timed to the
       retimer's falling edge of a 50% clk_ser, where a 45/55 clock moves that edge by 25 ps.
     - low
     - The limit compares are registered a clock ahead, and clk_ser's duty tolerance is in the
       SDC as 25 ps of inter-clock uncertainty from its rising to its falling edge. The code
       block's scaled product, which then bound, gets lookahead adders in place of the
       platform's full-adder chains. The slow setup slack is 34.7 ps, on ser_data.
     - the flow bench's slow setup row (flow_setup_slow)
   * - 41
     - The slow eye misses 2.0 mA when the resistors spread low, which the slow corner of the
       first sign-off never ran: 1.9649 mA with every resistor 15% low against 2.1222 mA with them
       15% high, because the back termination then keeps more of the segment current on chip.
     - high
     - eye_height judged at slow with every resistor 15% low and 15% high. RT is 175 Ω and the
       predriver's loads 6.25 kΩ, which takes the low point to 2.069 mA, and the code clamp takes
       the larger RT's 0.405 split.
     - eye_height at slow at both resistor points; make lane-crossings at five crossings; make
       eye-budget

Review of the code-walk trial and the slow-eye repair
-----------------------------------------------------

Held on a trial of the code walk (RTL, output-stage bench and bias DAC), which did not land, and
on the lane after the 175 Ω termination and the 6.25 kΩ predriver loads, by a clean-clone
sign-off run, by lanes and output-stage runs at fast with every resistor 15% high, and by the
output-stage deck with the post code loaded as the logic loads it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The binary bias DAC leaves a gap at its carries. Through bias 31 to 32 at slow the 32-LSB
       leg turns on about 0.1 ns after the five legs below turn off, so 1.2 to 1.4 mA a pad is
       missing and the laser falls to 3.32 mA.
     - high
     - The upper three bits drive seven unary legs of 8 LSB through a thermometer decoder, and
       the walk crosses a carry of the binary legs in two steps that only add or only remove legs.
     - the bias-step bench's row bias_glitch at three corners (at most 95 µA)
   * - 43
     - The walk's new idle and load phases raise tap-select and predriver stress to 0.770 to
       0.778 V at fast.
     - medium
     - The predriver's idle is a lower pair under one tail whose gates are filtered, and the tap
       select's input inverters are 2 fins, so the post-code load and the release hold
       0.77 V.
     - stress_output, stress_output_crossed and stress_output_r_high with post codes 3 and 10
       loaded in idle; walk_stress at three corners and two crossings
   * - 44
     - Output-stage data runs at 0 °C ended in a time step too small at the post-code load
       under every solver setting.
     - medium
     - Not reproduced: with the post code loaded as the logic loads it, every 0 °C point of the
       sign-off converges on the first solver setting, with 18 to 22 tap-code edges a run and
       no step below ordinary breakpoint cuts. The bench refuses two changes of one pin closer
       than the code edge.
     - stress_output, stress_output_crossed and stress_output_r_high at 0 °C
   * - 45
     - The walk schedule doubles an output-stage point's cost (95 CPU s against 41).
     - low
     - Not built yet: the walk runs in a bench of its own. The slow eye's resistors-high point
       is judged on the slow corner's own lane run, which saves one lane.
     - the ratio that .ci/run prints
   * - 46
     - The output stage passes 0.77 V at fast with every resistor 15% high: 0.7813 V at VANODE
       2.755 V and 0 °C (``outn`` over VDD in the idle after data), and the lane's IP cells
       0.7784 V at the release.
     - high
     - The predriver's tail holds I·R at 0.67 VDD from a quarter-slice replica, and idle steers
       the same tail into ``outn`` through a lower pair, so no state leaves both outputs at VDD.
     - stress_output_r_high and stress_lane_ip_r_high
   * - 47
     - The output-stage bench never loaded the post code that the logic loads (the lane runs
       post code 3), and with it loaded the stage read 0.7697 V in idle and 0.7704 V at the
       release at fast.
     - high
     - The bench runs the logic's sequence at post codes 3 and 10, with the post code loaded 8
       word clocks before each release, a post write in data, and both kinds of return to idle.
     - stress_output, stress_output_crossed and stress_output_r_high at every point
   * - 48
     - The slow eye's repair traded against stress at fast: the 6.25 kΩ loads raised the output
       stage at FF, 0.735 V, VANODE 2.755 V with resistors 15% high from 0.7766 to 0.7813 V.
     - medium
     - Both ends of each corner's resistor spread are judged, and the predriver's swing is held
       by its replica rather than by its load value.
     - eye_height, eye_height_r_low, stress_output_r_high and stress_lane_ip_r_high in one CI
       run
   * - 49
     - The logic stepped the code pair in one word clock at the release, at a register write in
       data and on the return to idle, and the bias ramp never reached the DAC. A bias leg
       switches in about 0.1 ns while the modulation DAC follows ``vtail`` with about 1.4 ns at
       slow, so at slow a write from 29/62 to 63/0 in data took the laser to 2.980 mA and a release
       onto a run of ones at 29/62 took pad A to 0.342 V.
     - high
     - The code walk: one code a move, the bias along its leg path (at most 8 LSB) and the
       modulation by at most 4 codes, the code that raises the low level first, a move that
       lowers it only onto a pair that keeps 460 units (3.651 mA) at the walk's post code, and
       each move held ``ramp_step`` word clocks after a five-clock turn. The ramp walks from 63/0
       with the predrivers idle, ``tx_idle`` falls with the codes in place, and enable low walks
       back to 63/0 before ``tx_idle`` rises. The reset ``ramp_limit`` of 1024 word clocks covers
       the longest legal ramp (474).
     - logic-bench cases walk_bringup, longest_walk, walk_in_data, walk_bias, leave and
       clamp_in_data, every bring-up case's moves in idle; RTL tests against the rule word clock
       by word clock; the walk bench's rows (two of them open items, pad A at the bring-up's first
       leg)
   * - 50
     - The idle pair keeps the floor with data on only from post code 3 up (3.273 mA nominal at
       post 0, 3.551 mA at post 2), so a return to idle from data at post 0 to 2 cannot reach
       63/0 without passing under the floor, whatever the walk.
     - medium
     - A return to idle first raises a post code under 3 to 3, then walks to 63/0, and raises
       ``tx_idle`` only there. The post code goes to 0 a word clock later, in idle.
     - logic-bench case leave_51_22_0; RTL test of the return to idle at post code 0
   * - 51
     - Checked at the data's post code in idle, the walk out of 63/0 at post 0 cannot lower the
       modulation before the bias is two legs up (63/16), 0.76 mA over the idle pair's laser
       current, near the bias at which pad A left its window at fast (row 25).
     - medium
     - A walk with ``tx_idle`` high checks the floor at post code 3 or above, where the laser does
       not see the low level anyway. The bring-up walk is then at most one leg (0.381 mA) over the
       idle pair and a walk back at most 12 bias codes (0.571 mA).
     - logic-bench case idle_largest_bias; the rule's test over every pair that a register value
       gives
   * - 52
     - The modulation DAC's own ``idle`` input forces its full code while ``tx_idle`` is high, so
       the DAC does not follow the walk's lowered modulation in idle, and the bias walks up on top
       of full modulation, the failing case of row 25 (pad A 0.217 V at bias 62, FF, VANODE
       2.755 V, 0 C).
     - high
     - The modulation DAC follows its code whatever ``tx_idle`` is: its idle switches and the
       inverter that drove them are gone, and the logic drives 63 in reset and at the idle pair.
     - the walk bench, whose bring-up walks lower the modulation with the predrivers idle
       (walk_pad_a_min and walk_stress)
