Crossed corners
===============

The locked corners keep process, supply, anode rail, temperature and the passive spread together
(slow is SS, 0.665 V, 85 C, 2.755 V, passives 15% high). The specification's ranges also allow
them crossed, so we ran each block's shortest bench once at four crossings, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - VANODE (V)
     - rscale, cscale
   * - ss_cold
     - SS
     - 0.665
     - 0
     - 2.755
     - 1.15
   * - ff_hot_low
     - FF
     - 0.665
     - 85
     - 3.045
     - 0.85
   * - ss_low_rc
     - SS
     - 0.665
     - 85
     - 2.755
     - 0.85
   * - ff_high_rc
     - FF
     - 0.735
     - 0
     - 3.045
     - 1.15

``tools/crossed.py DECK CROSSING`` copies a block deck with its corner lines replaced, runs it and
prints its figures, and ``tools/crossed.py --command "BENCH" --cells CELLS CROSSING`` runs a command
bench under a header that it writes for the crossing, as the sign-off would. The same tool takes a
locked corner (typical, slow or fast) in place of the crossing, which is how the block decks are run
at the project's own corners. SS at 0 C and FF at 85 C with both rails
are also inside the outstage bench's own combinations at every locked corner.

Results
-------

All figures are from the schematic. The slow and fast columns of the block documents give the
locked corners for comparison.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - ss_cold
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
   * - Clock path (clk_path.sp): duty error (%), quadrature error (ps), largest edge (ps)
     - 0.20, 0.37, 10.5
     - 0.19, 0.27, 9.8
     - 0.31, 0.36, 12.6
     - 0.13, 0.28, 8.3
   * - DCC (dcc_slow.sp): range at codes 0 and 63 (%), code 32 duty (%), LSB (%)
     - -10.56 / +10.03, 49.90, 0.327
     - -11.43 / +11.00, 49.97, 0.356
     - -10.47 / +10.19, 50.03, 0.328
     - -13.12 / +12.44, 49.86, 0.406
   * - Duty filter (duty_detector.py): ripple (mV), settling to 1/32 (ns), gain (mV per %)
     - 0.016, 54.8, 13.30
     - 0.047, 30.6, 13.30
     - 0.050, 30.4, 13.30
     - 0.016, 54.9, 14.70
   * - Duty comparator, 12 seeds: worst offset straight / swapped (mV), worst sum (mV),
       decision (ns), stress (V)
     - 11.29 / 11.45, 0.39, 0.153, 0.680
     - 11.68 / 11.76, 0.39, 0.101, 0.683
     - 11.60 / 11.68, 0.31, 0.150, 0.681
     - 11.37 / 11.45, 0.39, 0.088, 0.755
   * - Clock path, serializer and kit flops (ser_stress.py): stress over every FinFET / IP
       cells alone (V)
     - 0.753 / 0.697
     - 0.738 / 0.697
     - 0.736 / 0.695
     - 0.828 / 0.773
   * - Output stage (out_tran.sp, post code 3, modulation 63): junction eye (mA), idle laser
       (mA), mean laser in data (mA), made before the segment bleed and the predriver's idle
       changes (see Output stage stack crossings)
     - 2.15, 7.06, 5.24
     - 2.29, 7.42, 5.71
     - 2.03, 6.92, 5.48
     - 2.45, 7.81, 5.71

Every block works at every crossing, and only three figures move toward a limit:

- At ff_high_rc the kit flops of the 16:8 stage reach 0.828 V, as they do at the fast corner,
  and the IP's own cells reach 0.773 V in the first clock edge of the run, where the mux4's slot
  stack sees P90 rise before P0 has started (0.766 V after the first nanosecond). Both belong to
  the open stress row of the lane.
- At ff_high_rc the output stage reached 0.7696 V on the main group's switch during a bias ramp
  in idle that the logic no longer applies. The stage has changed since, and the outstage bench
  was not run again at these four crossings.
- At ss_low_rc the back termination is 15% low, so more of the segment current stays on chip
  and the block-bench eye of the first design was 7% below its slow-corner value (2.18 mA). The
  whole lane at this crossing is in the next section.

The duty comparator's stress run first stopped at ff_hot_low with a time step too small at the
swap edge. The bench now integrates with Gear, which gives the locked corners' figures to 0.01 mV.

Whole lane at the crossings
---------------------------

``make -j5 lane-crossings`` runs the whole transistor lane, with the codes that the logic finds
on the model, at the four crossings above and at ``ss_cold_low_r`` (SS, 0.665 V, 0 °C, VANODE
2.755 V, resistors 15% low and capacitors 15% high), the slow eye's other cold point. The
sign-off runs the lane at the locked corners, at slow with every resistor 15% low and at fast
with every resistor 15% high and VANODE 2.755 V. Schematic, commit 61d9e2c (the predriver with its
replica bias and idle pair), PRBS7, codes mod 63, bias 0, post 3:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bits compared, errors
     - Eye height (mA)
     - Eye width (UI)
     - Stress, every FinFET / IP cells (V)
     - Energy (pJ/bit)
     - Model against lane, height (%)
   * - ss_cold
     - 287, 0
     - 2.1499
     - 0.824
     - 0.7524 / 0.6948
     - 1.976
     - 1.70
   * - ss_cold_low_r
     - 287, 0
     - 2.0912
     - 0.884
     - 0.7524 / 0.6948
     - 2.025
     - 1.23
   * - ss_low_rc
     - 287, 0
     - 2.1574
     - 0.864
     - 0.7360 / 0.6942
     - 2.090
     - 1.41
   * - ff_hot_low
     - 288, 0
     - 2.3724
     - 0.876
     - 0.7424 / 0.7424
     - 2.427
     - 2.45
   * - ff_high_rc
     - 288, 0
     - 2.4110
     - 0.832
     - 0.8280 / 0.7677
     - 2.434
     - 3.48

Every crossing carries PRBS7 with no error and an eye of at least 2.09 mA. The SS lanes' lowest
eye is at ss_cold_low_r. At ff_high_rc the stress figures are those of the fast corner, on the
kit flop of the 16:8 stage and on the post mux4 (the open stress row of the lane). At ff_hot_low
the IP cells' worst pair, 0.7424 V, is also that of the whole lane. The five lanes took 1.12 to
1.25 CPU s a bit, side by side on eight cores.

Output stage stack crossings)
     - 2.15, 7.06, 5.24
     - 2.29, 7.42, 5.71
     - 2.03, 6.92, 5.48
     - 2.45, 7.81, 5.71

Every block works at every crossing, and only three figures move toward a limit:

- At ff_high_rc the kit flops of the 16:8 stage reach 0.828 V, as they do at the fast corner,
  and the IP's own cells reach 0.773 V in the first clock edge of the run, where the mux4's slot
  stack sees P90 rise before P0 has started (0.766 V after the first nanosecond). Both belong to
  the open stress row of the lane.
- At ff_high_rc the output stage reached 0.7696 V on the main group's switch during a bias ramp
  in idle that the logic no longer applies. The stage has changed since, and the outstage bench
  was not run again at these four crossings.
- At ss_low_rc the back termination is 15% low, so more of the segment current stays on chip
  and the block-bench eye of the first design was 7% below its slow-corner value (2.18 mA). The
  whole lane at this crossing is in the next section.

The duty comparator's stress run first stopped at ff_hot_low with a time step too small at the
swap edge. The bench now integrates with Gear, which gives the locked corners' figures to 0.01 mV.

Whole lane at the crossings
---------------------------

``make -j5 lane-crossings`` runs the whole transistor lane, with the codes that the logic finds
on the model, at the four crossings above and at ``ss_cold_low_r`` (SS, 0.665 V, 0 °C, VANODE
2.755 V, resistors 15% low and capacitors 15% high), the slow eye's other cold point. The
sign-off runs the lane at the locked corners and at slow with every resistor 15% low. Schematic,
commit 079e0e2, PRBS7, codes mod 63, bias 0, post 3:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bits compared, errors
     - Eye height (mA)
     - Eye width (UI)
     - Stress, every FinFET / IP cells (V)
     - Energy (pJ/bit)
     - Model against lane, height (%)
   * - ss_cold
     - 287, 0
     - 2.1166
     - 0.824
     - 0.7524 / 0.6948
     - 2.010
     - 2.04
   * - ss_cold_low_r
     - 287, 0
     - 2.0693
     - 0.892
     - 0.7525 / 0.6949
     - 2.042
     - 2.99
   * - ss_low_rc
     - 287, 0
     - 2.1118
     - 0.880
     - 0.7360 / 0.6942
     - 2.112
     - 2.18
   * - ff_hot_low
     - 288, 0
     - 2.3688
     - 0.904
     - 0.7378 / 0.6924
     - 2.446
     - 1.63
   * - ff_high_rc
     - 288, 0
     - 2.4012
     - 0.840
     - 0.8280 / 0.7677
     - 2.459
     - 2.62

Every crossing carries PRBS7 with no error and an eye of at least 2.069 mA. The SS lanes'
lowest eye is at ss_cold_low_r, within 0.1 µA of the slow corner's own point with resistors low.
At ff_high_rc the stress figures are those of the fast corner, on the kit flop of the 16:8 stage
and on the post mux4 (the open stress row of the lane). The five lanes took 1.17 to 1.77 CPU s a
bit, side by side on eight cores.

Output stage stack crossings
----------------------------

In reset and idle the output stage's closest pair is an off switch under a high pad, whose gate
sits at the predriver's low level. That level falls with VDD and rises with R, while the anode
rail sets the pad, so the stage has a row of its own, ``stress_output_crossed``: every process
with VDD 0.665 V, VANODE 3.045 V and resistors 15% high, at 0 and 85 °C, capacitors at the
process's own spread. ``pavdrive.corners`` names these six crossings ``tt_stack_0c`` to
``ff_stack_85c``, and ``tools/crossed.py --command "python3 benches/outstage.py" CROSSING --cells
tapsel,predrv,txseg,idac_mod,idac_bias,vcasc,term`` runs the bench under the header and
``SIGNOFF_`` settings that the sign-off gives the row (``SIGNOFF_VDD`` 0.665 and ``rscale`` 1.15
in the header's parameters).

In the first design the idle state gave 0.8606 V at FF and 85 °C, 0.8099 V at FF and 0 °C,
0.7904 V at TT and 0.7590 V at SS (both 0 °C), on the main group's B-side switch. The segment
bleed and the half-swing idle level (Output stage, section Predriver and idle) bring these
crossings to the figures below (schematic, ``ff_stack_85c`` at commit 2421409 and the others at
5ad3e46, which differs only in the supply transient's initial conditions). The data transient
and the steady data states stay at or below 0.701 V at every crossing. The two crossings at 85 °C
whose supply transient reads higher in the table were run with 20 ns steps in that transient,
which held a tap-select node over VDD. With the 2 ns steps that the bench now takes they read
0.6881 V (``ss_stack_85c``) and 0.6974 V (``ff_stack_85c``), and ``tt_stack_85c`` reads 0.6889 V
(the same command on the bench with the new step).

.. list-table::
   :header-rows: 1

   * - Crossing (VDD 0.665 V, VANODE 3.045 V, rscale 1.15)
     - ``stress_max_v`` (V)
     - Data transient (V), worst pair, phase
     - Steady data (V)
     - ``stress_powerup_v`` (V), device
     - CPU s
   * - ``tt_stack_0c``
     - 0.6893
     - 0.6893, ``xdrv_1.n2`` (Vgd), data at the largest bias code, mod 17 bias 63
     - 0.6835
     - 0.6660 (``xbias.n2``, Vgd)
     - 85
   * - ``tt_stack_85c``
     - 0.6889
     - 0.6889, ``xsel_main.n21`` (Vgd), idle
     - 0.6787
     - 0.6654 (``xbias.n4``, Vgd)
     - 81
   * - ``ss_stack_0c``
     - 0.6891
     - 0.6891, ``xsel_main.n21`` (Vgd), data at the largest bias code, mod 17 bias 63
     - 0.6650
     - 0.6660 (``xbias.n2``, Vgd)
     - 96
   * - ``ss_stack_85c``
     - 0.7224
     - 0.6878, ``xsel_main.n21`` (Vgd), data at the clamp, mod 56 bias 13
     - 0.6650
     - 0.7224 (``xsel_8.n16``, Vds)
     - 413
   * - ``ff_stack_0c``
     - 0.7003
     - 0.6867, ``xsel_main.n19`` (Vgd), data at mod 29 bias 62
     - 0.7003
     - 0.6660 (``xbias.n4``, Vgd)
     - 77
   * - ``ff_stack_85c``
     - 0.7535
     - 0.6886, ``xsel_8.n19`` (Vgd), idle
     - 0.6979
     - 0.7535 (``xsel_8.n16``, Vds)
     - 383

