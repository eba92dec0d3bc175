Wire-load study
===============

Nothing analog is drawn on ASAP7, so this study stands in for the layout step. The netlister puts
0.15 fF × ``wire_scale`` from every net of a leaf cell to ground, and a cell placed with
``mult=N`` carries N times that on each of its nets, one wire for each copy. Every bench takes
``--wire-scale 2``, which doubles every one of these loads at once: clock path, serializer,
output stage and the duty detector. The far end (pads, trace and laser) is the project's own
model and keeps its values.

``make wire-loads`` runs the margin benches at the three corners, once with the loads as estimated
and once doubled, eight runs side by side:

* ``benches/model.py --lane`` with ``--block-wire-scale`` and ``--wire-scale`` both at the scale:
  the block runs that the model is fitted to, the logic trained on that model, and the whole
  transistor lane on the codes and data that the logic produced. It gives the lane's bit errors,
  eye, FinFET stress, energy and the setup and hold of every retimer register, the model's
  agreement, the DCC's reach, the duty training and the jitter estimate.
* ``benches/duty.py``: the DCC and duty detector over 12 mismatch seeds.
* ``benches/deemph.py``: the de-emphasis staircase over 12 mismatch seeds.
* ``benches/outstage.py`` at both anode rails and at 0 and 85 °C: output-stage stress from reset
  through idle, the bias ramp and worst-case data.

It then writes the two tables below. The sign-off's ``lane_wire2x`` bench is the same lane run at
slow with the loads doubled in the lane only, on the codes that the logic found on the model as
estimated. At slow both ways give the same codes (modulation 63, bias 0, post tap 3, both DCCs
32). In the clean-clone sign-off run of commit fbf361e it compared 287 bits with no error and
gave a junction eye of 1.963 mA and 0.772 UI, against the study's 1.946 mA and 0.768 UI on the
line bits of the model trained with the loads doubled.

Shifts
------

The table comes from one run of ``make wire-loads`` on a clean clone of commit 0964a6d (42 runs,
1.4 h on 8 workers). A limit is the specification's row, where it has one. The shift is the
doubled figure less the estimated one, and "missed" marks a figure outside its limit. The duty
training and the jitter estimate come from the model, the agreement rows set the model against the
lane, and every other figure is from the schematic.

.. include:: wire_loads_table.rst

With the loads doubled the lane still carries PRBS7 with no error at every corner (287 or 288 bits
compared in each run), and every binding row that holds with the estimated loads still holds. Two
stretch rows do not. The slow junction eye falls from 2.133 to 1.946 mA, below the 2.0 mA of the
stretch row, and the jitter estimate at slow rises from 0.290 to 0.380 UI, because its ISI term
is the model eye's closure. The lane's stress figure does not move, since it is set by the kit
flops of the 16:8 stage at their first clock edge (see the serializer timing document).

The duty residual moves by up to 0.05% either way, which is within the spread between seeds, and
the DCC's reach, the duty training and the output stage's stress move by less than a tenth of their
margins. The de-emphasis staircase is measured from settled levels, so it does not move at all.

Where the doubled loads act
---------------------------

Two blocks lose more than a tenth of a margin, both at slow. The table below is read from the
slow lane runs of the same study, over the compare window. A delay runs from the mid-swing
crossing of the net named in the text to that of the net in the row.

.. include:: wire_loads_nets.rst

**Output data path.** The eye height loses 0.186 mA against a margin of 0.133 mA, and the eye width
0.080 of its 0.248 UI. Main, mainb, post and postb each carry the 32 tap-select input inverters
and an estimated 4.8 fF of wire (32 slices of 0.15 fF), 9.6 fF doubled. The mux4's 16-fin output
inverter then slows from 17.6 / 15.8 ps to 24.3 / 21.2 ps (20-80%, rise / fall). The tap-select
outputs, each a 1-fin inverter driving its slice's predriver input, slow from 15.5 / 13.5 ps to
23.1 / 20.3 ps, and the delay from main to the main group's tap-select output grows from 36.5 to
49.8 ps. The predriver's fall follows (14.7 to 19.1 ps), while the pad edges are set by the pad's
150 fF and hardly move. Two netlist variants were run at slow with the loads doubled
(``python3 benches/lane.py --corner slow --bits 270 --wire-scale 2``, on the bench's own codes,
which equal those that the logic finds at slow, 287 bits and no error in each). Neither is
adopted.

.. list-table::
   :header-rows: 1

   * - Variant
     - Eye height (mA)
     - Eye width (UI)
   * - as built (16-fin mux4 output, 1-fin tap-select output)
     - 1.959
     - 0.776
   * - 24-fin mux4 output inverters
     - 1.977
     - 0.784
   * - 2-fin tap-select output inverters
     - 1.977
     - 0.768

Each recovers about a tenth of the 0.19 mA, so neither driver carries most of the loss, and the
rest was not isolated by a run. The predriver outputs and the segment gates behind them are the
next nets to look at. Before layout this path needs tracks from the muxes to the 32 slices that
stay within the estimate (the muxes placed at the middle of the segment array, with main and post
routed as a matched bus) rather than larger drivers, which cost VDD power and, in the mux4, load
its own shared node.

**Retimer select chain.** The tightest setup at slow is the ``sel0`` flop, which takes ``sel2_b``
on P0 one hop after ``sel2`` took CK2 on P180. It falls from 83.6 to 75.4 ps, against 60.6 ps of
setup for a 0 that the flop bench measures at slow with the loads as estimated, so more than a
third of the 23 ps margin goes. The flop's clock-to-q grows (lane 0 from 34.3 to 39.9 ps after P270), and
the clock path's delay grows by 6.7 ps (P0 from 95.6 to 102.3 ps after the bench pin). CK2 does
not pass through the clock path, and the lane bench places it for the typical delay of 80 ps, so
the growth also comes off the hold of ``sel2`` (78.8 to 72.2 ps). Before layout the select flops'
outputs must stay short (each drives one mux2 select and the next select flop), and CK2 should be
buffered by a copy of the phases' buffer chain, so that its delay tracks theirs over wire loads as
well as over corners.

At typical the tightest setup and hold shrink by 1.8 and 4.7 ps, and at fast they grow by 3.4 and
5.6 ps.
