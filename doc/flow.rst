Logic flow
==========

The logic (``rtl/*.sv``, top ``pavdrive_logic``) goes through the kit's stock
OpenROAD-flow-scripts flow for ASAP7 by one script, ``flow/run.sh``. It runs
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish`` with everything written under
``build/flow``, and measures the run with ``/usr/bin/time -v`` into ``build/flow/time.txt``. No
file of the flow is copied into the project. ``benches/flow.py`` (bench ``flow``) runs the script
and then times the routed layout, one OpenSTA session for each corner.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Value and reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``, so Yosys reads the SystemVerilog with its built-in ``read_slang``
   * - ``CORNER``
     - ``WC``, so synthesis maps against the slow Liberty (the flow's default is the fast one)
   * - ``CORNERS``
     - ``slow fast``, with the kit's WC and BC NLDM lists, so repair sees both corners
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30% and 0.45, which leave the detailed router few violations to clean up
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 10 ps and 10 ps
   * - routing layers
     - the platform's M2 to M7
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1, because ``flow/post_cts.tcl`` repairs instead, after the SDC is read again with the
       tree built
   * - ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``
     - empty, so the final report runs no IR drop analysis
   * - ``NUM_CORES``
     - 2 on every machine, as in the run that closed timing

Two hooks go with the SDC. ``flow/pre_cts.tcl`` keeps the inverter that carries the word clock
with ``set_dont_touch``, because the stock ``repair_clock_inverters`` would clone it and delete it
together with the generated clock on it, and marks the buffer that the flow put on the
``clk_word`` port as a netlist instance, because the tree builder skips a net driven by a buffer
of source type TIMING. ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC again so
that the port delays take the built tree, repairs timing and legalises the placement.

Constraints
-----------

``flow/constraints.sdc`` is in ps and fF. ``clk_ser`` is a 500 ps clock on its port. The word
clock ``clk_word`` is generated from it, divided by two, on the output of the inverter after the
divider flop (``divider.clk_word``), which the SDC finds from the flop. The tree builder crashes
on a generated clock at the flop's own output. Every cell and net delay is derated by 0.95 early
and 1.05 late.

Port delays count from the mean arrival of their clock at the registers (``at_mean_arrival`` of
the sign-off's ``sdc.tcl``), so the word clock's tree of about 500 ps at slow does not turn into hold
repair at the inputs. Before the tree is built they count from the ideal clock.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Ports
     - Clock
     - Delays (ps)
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``tx_word`` (inputs)
     - ``clk_word``
     - max 400, min 100
   * - ``reg_rdata``, the code outputs, ``tx_idle``, ``det_clk``, ``det_swap``, ``ready``,
       ``fault_timeout``
     - ``clk_word``
     - max 400, min 0
   * - ``ser_data``
     - ``clk_ser``, falling edge
     - max 50, min 0
   * - every input
     - driven by ``BUFx2_ASAP7_75t_R``
     -
   * - every output
     - 4 fF load
     -

The retimer takes each byte on the falling edge of ``clk_ser``, half a period after the launch,
so ``ser_data`` has 250 ps less the 50 ps budget.

The exceptions below are all that the SDC holds, and each one is held by the RTL.

.. list-table::
   :header-rows: 1
   :widths: 38 24 38

   * - Paths
     - Constraint
     - Why it holds
   * - ``clk_word`` to the 16:8 stage (``stage.*``)
     - multicycle, setup 2 and hold 1 at the end
     - the stage loads the word only on the ``clk_ser`` edge with ``word_high`` low, which
       launches the next word two ``clk_ser`` periods after the word changed
   * - ``clk_ser`` to the word clock's reset synchroniser (``word_reset.*``)
     - false path
     - ``rst_ser_n`` also holds the divider, so the word clock is stopped whenever that
       synchroniser leaves reset
   * - from ``rst_n``
     - max 500 ps ignoring clock latency, no hold check
     - released through the two-flop synchroniser on ``clk_ser``
   * - from ``det_i``, ``det_q``
     - max 1000 ps ignoring clock latency, no hold check
     - synchronised by two flops on ``clk_word``

Bench
-----

The bench runs ``flow/run.sh`` and then, for each of the slow and fast corners, one
``openroad`` session that reads ``6_final.odb``, that corner's Liberty (as the flow lists it in
``SLOW_LIB_FILES`` or ``FAST_LIB_FILES``), the flow's extracted ``6_final.spef`` and the same SDC
with the tree built. Recovery and removal count as setup and hold. The session prints the worst
slacks and paths, then reports the worst register-to-register path of each kind again after
``unset_timing_derate``. ``derate_pct`` is the lesser of the late and the early change of that
path's delay after its launch clock, so it is the derate that the session applied. The router's
violations are the count after its last iteration in ``5_2_route.log``, and the cells and area
come from the final report's metrics. Any missing or unparsed report fails the bench with no
figure. The parsers have their tests in ``tests/test_flow_bench.py``.

``python3 tools/flow_layout.py`` draws ``doc/plots/flow_layout.png`` from ``6_final.gds`` with
the routing metal and the cell boundary.

Results
-------

The figures below are printed by the flow bench in the clean-clone CI run of commit ba0c18f
(``signoff run``, the flow on two threads), from the routed layout timed in OpenSTA with the
flow's extracted parasitics. They are neither model nor schematic figures. ``python3
benches/flow.py`` at commit 08df1af on 2 cores gave the same figures to the last digit.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Slow
     - Fast
     - Specification
   * - worst setup slack, recovery included (ns)
     - 0.0021
     - 0.1345
     - at least 0
   * - worst hold slack, removal included (ns)
     - 0.0521
     - 0.0226
     - at least 0
   * - router violations
     - 0
     -
     - 0
   * - derate applied (%)
     - 5.00
     - 5.00
     - at least 5

The slow setup check binds on the sequencer's phase counter (``sequencer.phase_cycles[0]`` to
``sequencer.phase_cycles[7]``, 2.1 ps), and the fast one on ``ser_data[7]`` against the retimer's
falling edge (134.5 ps). Hold binds at ``detector_sync.out[1]`` at both corners (52.1 and 22.6 ps).
The layout has 4,784 standard cells in 569.9 µm². In the CI run the flow took 2,484 CPU seconds
(user and system) in 1,601 s of wall time beside the other benches; in the run of 08df1af, 1,505
of its 2,474 CPU seconds were in the detailed routing step. The slow setup margin of 2.1 ps is
thin. Registering the sequencer's limit compares a clock ahead, as the code block does, would
widen it.

With the derate left out of the SDC (the layout fault ``tests/faults/flow_derate_left_out.patch``)
the same bench at commit f7eb373 prints ``derate_pct = 0.00`` and fails ``flow_derate``, while its
other five figures pass.

Traps
-----

- The flow's own timing during repair mixes the corners on the divided clock. After global routing
  it reported a slow setup miss of 55 ps on the code block where the bench's slow session of the
  routed layout found 3.6 ps.
- ``report_checks`` without ``-group_path_count`` prints the worst path of every path group, so
  the bench takes the worst of them and checks it against ``report_worst_slack``.
- ``find_timing_paths`` gives a register's output pin as the startpoint of a path, which
  ``report_checks -from`` does not take. The bench passes it with ``-through``.
- With four digits the derate of a path of about 550 ps came out just under 5%, so the sessions
  report six.
- Detailed routing takes about 20 CPU minutes of the run whatever the density or the number of
  routing layers: its first two passes rip up and reroute the whole block at about 9 CPU minutes
  each. Four routing layers instead of six left more violations for the later passes and took
  longer.
