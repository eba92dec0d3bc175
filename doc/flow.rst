Logic flow
==========

The logic (``rtl/*.sv``, top ``pavdrive_logic``) goes through the kit's stock
OpenROAD-flow-scripts flow for ASAP7 by one script, ``flow/run.sh``, in two stages.
``flow/run.sh floorplan`` clears ``build/flow`` and runs ``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk floorplan``, which synthesises the logic and builds its floorplan.
``flow/run.sh finish`` goes on from that floorplan to the routed layout with the ``finish``
target, and refuses to start without one. Each stage is measured with ``/usr/bin/time -v`` into
``build/flow/time_floorplan.txt`` or ``build/flow/time_finish.txt``. No file of the flow is copied
into the project. ``benches/flow.py`` (bench ``flow``) runs the floorplan, checks the constraints
on it, runs the rest of the flow only when they hold, and then times the routed layout, one
OpenSTA session for each corner.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Value and reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``, so Yosys reads the SystemVerilog with its built-in ``read_slang``
   * - ``ADDER_MAP_FILE``
     - empty, so Yosys maps adders to lookahead logic that ABC then sizes. The platform's map
       makes every adder a ripple chain of full-adder cells. Timed on the floorplan at slow, the
       code block's scaled product (``codes.half_swing``) was then 76 ps over the word clock at
       commit 536b27d and 87 ps over at 43a8168, and with lookahead adders it has 192 ps to
       spare at 26df350.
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

The retimer's clock may have a duty of 45/55, the tolerance that the datasheet will state for
it, which moves the falling edge 25 ps (5% of the period) either side of half a period. The SDC
therefore sets an inter-clock uncertainty of 25 ps on ``clk_ser`` from its rising to its falling
edge, for setup and for hold. A path from a rising to a falling edge of ``clk_ser``, which in the
logic is only ``ser_data`` against the retimer, then sees its capture edge 25 ps early in the
setup check and 25 ps late in the hold check. OpenSTA prints it in the path report as a line
``inter-clock uncertainty`` of −25 ps (setup) or +25 ps (hold) on those paths and on no other.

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

The bench first runs ``flow/run.sh floorplan`` and times ``2_floorplan.odb`` in one
``openroad`` session with the slow Liberty and the SDC, before any placement. The clocks are ideal
there and the nets have no parasitics. The session measures the derate on the worst
register-to-register path in the same way as on the routed layout (below), prints the clocks and
the ports, and writes the constraints back with ``write_sdc``, from which the bench reads every
port delay as OpenSTA holds it. The flow stops at the floorplan when

- a clock is missing, added or of another period (``clk_ser`` 500 ps, ``clk_word`` 1000 ps),
- the measured derate is under the SDC's 5%, or
- a bit of a port in the port table above has no max or no min delay for a rising or a falling
  data edge against its clock and edge.

``clk_ser``, the ``clk_word`` port and the asynchronous inputs ``rst_n``, ``det_i`` and ``det_q``
need no port delay. A port in neither list, or a listed port that the floorplan lacks, fails the
bench, because the bench no longer matches the RTL. The check takes about 40 s of wall time,
nearly all of it in synthesis.

When the flow stops at the floorplan the bench prints the lines below and exits with status 0.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Content
   * - ``floorplan: ...``
     - one line for each missing clock, derate or port delay, a bus at a time
   * - ``flow stopped at the floorplan: ...``
     - that no placement, routing or routed timing was run
   * - ``flow_cpu_s``, ``flow_wall_s``
     - the floorplan stage alone
   * - ``derate_pct``
     - the derate measured on the floorplan

The status is 0 because a slip in the constraints is a measured failure, not a broken run.
Sign-off judges ``derate_pct`` as printed, and the rows of the routed figures (the four slacks
and the router violations) fail with their figures missing. A non-zero status would make the
whole bench an error, with no figure to judge. A session that fails, or a report that the bench
cannot read, still fails the bench with status 1 and no figure.

When the constraints hold, the bench runs ``flow/run.sh finish`` and then, for each of the slow
and fast corners, one ``openroad`` session that reads ``6_final.odb``, that corner's Liberty (as
the flow lists it in ``SLOW_LIB_FILES`` or ``FAST_LIB_FILES``), the flow's extracted
``6_final.spef`` and the same SDC with the tree built. Recovery and removal count as setup and
hold. The session prints the worst slacks and paths, then reports the worst register-to-register
path of each kind again after ``unset_timing_derate``. ``derate_pct`` is the lesser of the late
and the early change of that path's delay after its launch clock, so it is the derate that the
session applied. The router's violations are the count after its last iteration in
``5_2_route.log``, and the cells and area come from the final report's metrics. ``flow_cpu_s`` and
``flow_wall_s`` add both stages. Any missing or unparsed report fails the bench with no figure.
The parsers have their tests in ``tests/test_flow_bench.py``, the floorplan check on a session
of the floorplan kept in ``tests/cases/flow_sta_floorplan.log``.

``python3 tools/flow_layout.py`` draws ``doc/plots/flow_layout.png`` from ``6_final.gds`` with
the routing metal and the cell boundary.

Results
-------

The figures below are printed by ``python3 benches/flow.py`` at commit ec0117b on two threads,
from the routed layout timed in OpenSTA with the flow's extracted parasitics. They are neither
model nor schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Slow
     - Fast
     - Specification
   * - worst setup slack, recovery included (ns)
     - 0.0296
     - 0.1075
     - at least 0
   * - worst hold slack, removal included (ns)
     - 0.0550
     - 0.0246
     - at least 0
   * - router violations
     - 0
     -
     - 0
   * - derate applied (%)
     - 5.00
     - 5.00
     - at least 5

Setup binds on ``ser_data`` against the retimer's falling edge at both corners, with the 25 ps of
duty tolerance applied (``ser_data[2]``, 29.6 ps at slow and 107.5 ps at fast). Hold binds from
``detector_sync.first[0]`` to ``detector_sync.out[0]`` at both corners (55.0 and 24.6 ps). A slow
session on the same layout with ``report_checks -to [all_registers -clock clk_word -data_pins]
-group_path_count 5 -endpoint_path_count 1`` gives the word clock's worst setup paths at the
sequencer's phase counter (``sequencer.phase_cycles[12]``, 54.8 ps) and at the code walk's scaled
product (``sequencer.walk.half_swing[17]``, 56.0 ps). The phase counter had set the slow margin at
2.1 ps (``sequencer.phase_cycles[0]`` to ``[7]``) in the clean-clone CI run of commit ba0c18f.

The layout has 6,463 standard cells in 788.7 µm², against 4,855 in 597.8 µm² before the code
walk (commit 26df350, where setup kept 34.7 ps at slow and the code block's ``half_swing[17]``
85.0 ps). The flow took 1,172 CPU seconds (user and system) in 670 s of wall time. At commit
26df350 it took 1,017, and the clean-clone CI run of commit 536b27d measured 2,484 CPU seconds on
a slower machine.

With the derate left out of the SDC (the layout fault ``tests/faults/flow_derate_left_out.patch``,
planted in a copy of commit 26df350) the bench stops at the floorplan after 42 s of wall time and
44 CPU seconds, exits with status 0 and prints:

.. code-block:: text

   floorplan: a derate of 0.00% where the SDC's 5% was expected
   flow stopped at the floorplan: no placement, routing or routed timing
   flow_cpu_s = 40
   flow_wall_s = 39
   derate_pct = 0.00

``signoff sim signoff/pavdrive.toml flow --corner typical`` on that copy reads ``flow_derate``
as missed at 0% and the other five rows as not measured.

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
- A generated clock's period reads 0 from ``get_property`` until the timing has been updated, so
  the floorplan session prints the clocks after its derate reports.
- One ``puts`` of the whole written SDC came out of ``openroad`` with pieces of two lines spliced
  together, so the floorplan session prints the file a line at a time.
- The post-CTS repair sees both corners at once and, on the divided clock, a slow setup miss
  where the slow session finds none. On one layout it put a chain of nine buffers in front of a
  side load of the code block, which cost the path through that load 255 ps. Without buffer
  moves in the repair the worst path came out 22 ps worse, so the flow keeps them.
