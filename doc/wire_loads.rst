Wire-load study
===============

Nothing analog is drawn on ASAP7, so this study stands in for the layout step. The netlister puts
0.15 fF × ``wire_scale`` from every net of a leaf cell to ground, N times over on a cell placed
with ``mult=N``, and ``--wire-scale 2`` doubles all of these loads at once. The far end keeps its
values.

Present design
--------------

The sign-off's ``lane_wire2x`` bench runs the slow lane with the loads doubled in the lane alone,
on the codes that the logic found on the model as estimated. Figures are from the clean-clone
sign-off run of commit ebd0adb, schematic, beside the same run's slow lane.

=================================== ================ ================
Figure at slow                      Loads estimated  Loads doubled
=================================== ================ ================
bits compared, errors               287, 0           287, 0
junction eye height (mA)            2.1525           2.0418
junction eye width (UI)             0.804            0.760
tightest retimer setup / hold (ps)  83.6 / 78.7      75.4 / 72.1
stress, whole lane / IP cells (V)   0.7360 / 0.6943  0.7360 / 0.6883
=================================== ================ ================

The specification's stretch row of 2.0 mA at slow with the loads doubled holds by 0.042 mA. The
tightest setup and hold are those of the retimer's ``sel0`` and ``sel2`` flops.

Study at every corner
---------------------

``make wire-loads`` runs the lane, duty, de-emphasis and output-stage benches at three corners
with the loads as estimated and doubled (42 runs, about 9 CPU hours) and writes the two tables
below. They come from its one run, on a clean clone of commit 0964a6d, and describe that design.
The clock path, serializer and duty detector are unchanged since, but the output stage then had a
150 Ω back termination, a predriver with 5 kΩ loads and a tail mirrored from iref, 1-fin
tap-select inverters and earlier DACs. The study has not been run again on the present design.
The duty training and the jitter estimate (then made by the model bench) are figures of the
model, the agreement rows set the model against the lane, every other figure is from the
schematic, and a limit is the specification's row.

.. include:: wire_loads_table.rst

On that design every binding row held with the loads doubled, and the slow eye (1.946 mA) and
slow jitter estimate (0.380 UI) missed their stretch rows. The loss at slow lay in two places:

.. include:: wire_loads_nets.rst

Main, mainb, post and postb each carry 32 tap-select input inverters and 4.8 fF of wire, so the
mux4 and tap-select outputs slowed. The clock path's delay grows with the loads while CK2, placed
for the typical delay of 80 ps, does not, so the ``sel0`` setup and ``sel2`` hold shrink, as they
do in the present design above. Before layout the tracks from the muxes to the 32 slices must stay
within the estimate (muxes at the middle of the segment array, main and post as a matched bus),
the select flops' outputs must stay short, and CK2 should be buffered by a copy of the phases'
buffer chain.
