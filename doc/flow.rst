Logic flow
==========

The logic (``rtl/*.sv``, top ``pavdrive_logic``) goes through the kit's stock
OpenROAD-flow-scripts flow for ASAP7 by one script in two stages. ``flow/run.sh floorplan``
clears ``build/flow``, synthesises the logic and builds its floorplan. ``flow/run.sh finish``
goes on from that floorplan to the routed layout, and refuses to start without one. Each stage is
timed with ``/usr/bin/time -v``, and no file of the flow is copied into the project.

Settings
--------

============================================= =====================================================
Setting                                       Value and reason
============================================= =====================================================
``SYNTH_HDL_FRONTEND``                        ``slang``, so Yosys reads the SystemVerilog itself
``ADDER_MAP_FILE``                            empty, so Yosys maps adders to lookahead logic that
                                              ABC sizes (the platform's ripple adders held the code
                                              block's product within a few ps of the word clock)
``CORNER``                                    ``WC``, so synthesis maps against the slow Liberty
``CORNERS``                                   ``slow fast`` (the kit's WC and BC NLDM lists), so
                                              repair sees both corners
``CORE_UTILIZATION``, ``PLACE_DENSITY``       30% and 0.45, which leave the router few violations
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``        1, a free site beside every cell, which leaves the
                                              router fewer end-of-line and spacing conflicts
``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN`` 10 ps each
``SKIP_CTS_REPAIR_TIMING``                    1, because ``flow/post_cts.tcl`` repairs instead
``SKIP_INCREMENTAL_REPAIR``                   1, no repair after global routing
``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``  empty, so the final report runs no IR drop analysis
``NUM_CORES``                                 2 on every machine, so that no thread count can move
                                              the placement
============================================= =====================================================

Routing uses the platform's M2 to M7. ``flow/pre_cts.tcl`` keeps the word clock's gate from
``repair_clock_inverters``, which would delete it with its clock, and marks the ``clk_word`` port
buffer as a netlist instance, which the tree builder would otherwise skip. ``flow/post_cts.tcl``
reads the SDC again with the tree built, repairs timing and legalises the placement.

Constraints
-----------

``flow/constraints.sdc`` is in ps and fF. ``clk_ser`` is a 500 ps clock on its port, and
``clk_word`` is generated from it, divided by two, on the gate after the divider flop, because the
tree builder crashes on a clock that starts at a flop's output. Every cell and net delay is
derated by 0.95 early and 1.05 late. Port delays count from the mean arrival of their clock at the
registers (the sign-off tool's ``at_mean_arrival``), so the word clock's tree of about 500 ps at
slow does not turn into hold repair at the inputs.

=============================================================== ================= ===============
Ports                                                           Clock             Delay max / min
=============================================================== ================= ===============
``reg_addr``, ``reg_wdata``, ``reg_we``, ``tx_word`` (inputs)   ``clk_word``      400 / 100 ps
every output but ``ser_data``                                   ``clk_word``      400 / 0 ps
``ser_data``                                                    ``clk_ser``, fall 50 / 0 ps
=============================================================== ================= ===============

Every input is driven by ``BUFx2_ASAP7_75t_R`` and every output carries 4 fF. The 8:4 retimer
takes each byte on the falling edge of ``clk_ser``, half a period after the launch. Its clock may
be 45/55, which moves that edge by 25 ps either way, so the SDC sets 25 ps of inter-clock
uncertainty from the rising to the falling edge of ``clk_ser`` for setup and hold. OpenSTA shows
it as an ``inter-clock uncertainty`` line of −25 ps (setup) or +25 ps (hold) on those paths alone.

The SDC's only exceptions are these, each held by the RTL:

- ``clk_word`` to the 16:8 stage (``stage.*``) is a multicycle path, setup 2 and hold 1 at the
  end, because the stage loads a word only on the ``clk_ser`` edge that launches the next one,
  two ``clk_ser`` periods after the word register changed.
- ``clk_ser`` to the word clock's reset synchroniser (``word_reset.*``) is a false path, because
  ``rst_ser_n`` also holds the divider, so the word clock is stopped while it leaves reset.
- ``rst_n`` has a 500 ps and ``det_i`` and ``det_q`` a 1000 ps maximum delay without clock latency
  and no hold check, because each enters through a two-flop synchroniser (on ``clk_ser`` and on
  ``clk_word``).

Bench
-----

``python3 benches/flow.py`` runs the floorplan stage and times ``2_floorplan.odb`` with the slow
Liberty and the SDC in one ``openroad`` run. It stops there, before any placement, when a clock is
missing, added or of another period (``clk_ser`` 500 ps, ``clk_word`` 1000 ps), when the derate on
the worst register path is under 5%, or when a bit of a port in the table lacks a max or min delay
for either data edge. A port in neither that table nor the unconstrained list (``clk_ser``,
``clk_word``, ``rst_n``, ``det_i``, ``det_q``) fails the bench. A stop prints a ``floorplan:`` line
for each slip and the floorplan's ``derate_pct``, and exits with status 0, so that the sign-off
judges the derate and the routed rows fail with their figures missing.

Otherwise the bench runs the finish stage and times ``6_final.odb`` at slow and fast, each in its
own ``openroad`` run with that corner's Liberty, the flow's ``6_final.spef`` and the SDC with the
tree built. Recovery and removal count as setup and hold. ``derate_pct`` is the lesser of the late
and early change of the worst register path's delay after ``unset_timing_derate``, the router's
violations are the last count in ``5_2_route.log``, and the cells and area come from the final
metrics. A failed ``openroad`` run or an unreadable report fails the bench with no figure.

Results
-------

Figures are from the clean-clone sign-off run of commit ebd0adb, on the routed layout timed in
OpenSTA with the flow's extracted parasitics (neither model nor schematic), with the code walk in
the logic and the present configuration.

=========================================== =========== ===========
Figure                                      slow        fast
=========================================== =========== ===========
worst setup slack, recovery included (ps)   30.2        107.7
worst hold slack, removal included (ps)     47.5        19.9
router violations                           0
derate applied (%)                          5.00        5.00
=========================================== =========== ===========

The specification asks for no negative slack at slow and fast with a 5% derate and a layout
routed with no violation. Setup binds at both corners on ``ser_data`` against the retimer's
falling edge (``ser_data[5]`` at slow, ``ser_data[0]`` at fast), with the 25 ps of duty tolerance
applied, and hold binds from ``word_reset.first`` to ``word_reset.rst_sync_n``. The layout has
6,464 standard cells in 789.5 µm², and the flow took 999 CPU seconds on two threads. Before the
code walk (commit fda7814) it had 4,855 cells in 592.1 µm².

With the derate left out of the SDC (``tests/faults/flow_derate_left_out.patch``) the bench stops
at the floorplan, and the sign-off run read ``flow_derate`` as 0%.
