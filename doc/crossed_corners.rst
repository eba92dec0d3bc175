Crossed corners
===============

The locked corners keep process, supply, anode rail, temperature and the passive spread together
(slow is SS, 0.665 V, 85 C, VANODE 2.755 V with passives 15% high, and fast is FF, 0.735 V, 0 C,
VANODE 3.045 V with passives 15% low). The specification's ranges also allow them crossed. The
sign-off runs the crossings that bind the slow eye and the stress rows, and the rest are
run outside CI. ``pavdrive.corners`` names the crossings:

=============== ======= ======= =========== =========== ====== ======
Crossing        Process VDD (V) Temp. (C)   VANODE (V)  rscale cscale
=============== ======= ======= =========== =========== ====== ======
ss_cold         SS      0.665   0           2.755       1.15   1.15
ff_hot_low      FF      0.665   85          3.045       0.85   0.85
ss_low_rc       SS      0.665   85          2.755       0.85   0.85
ff_high_rc      FF      0.735   0           3.045       1.15   1.15
ss_cold_low_r   SS      0.665   0           2.755       0.85   1.15
=============== ======= ======= =========== =========== ====== ======

The output stage's own crossings, ``tt_stack_0c`` to ``ff_stack_85c``, are described below.

``python3 tools/crossed.py DECK CROSSING`` copies a block deck with its corner lines replaced,
runs it and prints its figures. With ``--command`` it runs a command bench instead, under a header
that it writes for the crossing and with the ``SIGNOFF_`` settings that the sign-off would give,
on the cells named by ``--cells``. It also takes a locked corner in place of a crossing.
``make -j5 lane-crossings`` runs the lane bench (``benches/model.py --lane``) at the five lane
crossings this way.

Crossings in the sign-off
-------------------------

Figures in this section are from the clean-clone sign-off run of commit ebd0adb, schematic.

The lane runs at slow with every resistor 15% low and at fast with every resistor 15% high and
VANODE 2.755 V, beside the locked corners. The output-stage bench runs every locked corner at
both anode rails and at 0 and 85 C, and the fast corner again with every resistor 15% high
(``stress_output_r_high``).

==================================== ============ ================ ==================
Run                                  Bits, errors Eye (mA / UI)    Stress, whole /
                                                                   IP cells (V)
==================================== ============ ================ ==================
lane, slow, resistors 15% low        287, 0       2.1073 / 0.864   0.7360 / 0.6942
lane, fast, R 15% high, 2.755 V      288, 0       2.2033 / 0.784   0.8280 / 0.7677
output stage, locked corners                                       0.6885 to 0.7627
output stage, fast, R 15% high                                     0.7592 to 0.7677
==================================== ============ ================ ==================

The whole-lane figure of 0.8280 V at fast is set by the kit flops of the 16:8 stage (the lane's
open stress row), and the IP's own cells stay within 0.77 V.

In reset and idle the output stage's closest pair is an off switch under a high pad, whose gate
sits at the predriver's low level. That level falls with VDD and rises with R, while the anode
rail sets the pad, so the stage has a row of its own, ``stress_output_crossed``, at every process
with VDD 0.665 V, VANODE 3.045 V and every resistor 15% high, at 0 and 85 C. The same bench can be
run at one of them with ``python3 tools/crossed.py "python3 benches/outstage.py" ss_stack_85c
--command --cells tapsel,predrv,txseg,idac_mod,idac_bias,vcasc,term``.

============== ================ ====================================================== ==================== =====
Crossing       ``stress_max_v`` Worst pair and phase of the data transient             ``stress_powerup_v`` CPU s
============== ================ ====================================================== ==================== =====
tt_stack_0c    0.7243           ``xseg_1.n7`` (Vds), idle with post kept               0.6781               156
tt_stack_85c   0.7247           ``xseg_8.n7`` (Vds), idle with post kept               0.6744               140
ss_stack_0c    0.7223           ``xseg_1.n1`` (Vds), register write back to 63/0       0.6740               151
ss_stack_85c   0.7235           ``xseg_1.n9`` (Vds), idle with post kept               0.6696               141
ff_stack_0c    0.7348           ``xseg_8.n7`` (Vds), idle with post kept               0.6813               162
ff_stack_85c   0.7344           ``xseg_8.n7`` (Vds), idle with post kept               0.6791               146
============== ================ ====================================================== ==================== =====

Whole lane at the crossings
---------------------------

``make -j5 lane-crossings`` was last run on commit 61d9e2c, an earlier design than the sign-off
run's. Its tap select had 1-fin input inverters and 5 fF a slice on both select lines, where the
present one has 2-fin input inverters and no capacitor there. The predriver, with its replica
bias and idle pair, is the present one. Schematic, PRBS7, codes mod 63, bias 0, post 3:

============== ============ ========= ========= ================= ======== ==============
Crossing       Bits, errors Eye (mA)  Eye (UI)  Stress, whole /   Energy   Model against
                                                IP cells (V)      (pJ/bit) lane, height (%)
============== ============ ========= ========= ================= ======== ==============
ss_cold        287, 0       2.1499    0.824     0.7524 / 0.6948   1.976    1.70
ss_cold_low_r  287, 0       2.0912    0.884     0.7524 / 0.6948   2.025    1.23
ss_low_rc      287, 0       2.1574    0.864     0.7360 / 0.6942   2.090    1.41
ff_hot_low     288, 0       2.3724    0.876     0.7424 / 0.7424   2.427    2.45
ff_high_rc     288, 0       2.4110    0.832     0.8280 / 0.7677   2.434    3.48
============== ============ ========= ========= ================= ======== ==============

Every crossing carried PRBS7 with no error and an eye of at least 2.09 mA, the lowest at
ss_cold_low_r. At ff_high_rc the stress figures are those of the fast corner (the kit flop of the
16:8 stage and the post mux4). The five lanes took 1.12 to 1.25 CPU s a bit side by side on eight
cores. The run has not been repeated on the present tap select.

Block benches at the crossings
------------------------------

The block benches of the clock path (``clk_path.sp``), the DCC (``dcc_slow.sp``), the duty filter
(``duty_detector.py``) and the duty comparator (12 seeds) were run at the four crossings with
commit 1f3ee57, schematic. The clock path, DCC and duty detector cells have not changed since.
The slow and fast columns of the block documents give the locked corners.

================================================ =============== =============== =============== ===============
Figure                                           ss_cold         ff_hot_low      ss_low_rc       ff_high_rc
================================================ =============== =============== =============== ===============
clock path, duty error (%)                       0.20            0.19            0.31            0.13
clock path, quadrature error (ps)                0.37            0.27            0.36            0.28
clock path, largest edge (ps)                    10.5            9.8             12.6            8.3
DCC, range at codes 0 / 63 (%)                   −10.56 / +10.03 −11.43 / +11.00 −10.47 / +10.19 −13.12 / +12.44
DCC, duty at code 32 (%)                         49.90           49.97           50.03           49.86
DCC, LSB (%)                                     0.327           0.356           0.328           0.406
duty filter, ripple (mV)                         0.016           0.047           0.050           0.016
duty filter, settling to 1/32 (ns)               54.8            30.6            30.4            54.9
duty filter, gain (mV per %)                     13.30           13.30           13.30           14.70
comparator, worst offset straight / swapped (mV) 11.29 / 11.45   11.68 / 11.76   11.60 / 11.68   11.37 / 11.45
comparator, worst sum of both (mV)               0.39            0.39            0.31            0.39
comparator, decision (ns)                        0.153           0.101           0.150           0.088
comparator, stress (V)                           0.680           0.683           0.681           0.755
================================================ =============== =============== =============== ===============

Every block works at every crossing. At these crossings the serializer's stress and the output
stage were measured only within the whole lane above.
