v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=mod5}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=mod4}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=mod3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=mod2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=mod1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=mod0}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=iref}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vtail}
C {opin.sym} -400 -40 0 0 {name=p10 lab=vbias}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {nfet.sym} 0 80 0 0 {name=N1 model=nmos_lvt nfin=2 m=25}
C {lab_pin.sym} 20 50 0 1 {name=l13 lab=iref}
C {lab_pin.sym} -20 80 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 20 110 0 1 {name=l15 lab=iref_mid}
C {lab_pin.sym} 20 80 0 1 {name=l16 lab=vss}
T {stacked reference diode, 2 uA for each 2-fin pair} 90 70 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N2 model=nmos_lvt nfin=2 m=25}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=iref_mid}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {nfet.sym} 300 80 0 0 {name=N60 model=nmos_lvt nfin=2 m=10}
C {lab_pin.sym} 320 50 0 1 {name=l21 lab=pref}
C {lab_pin.sym} 280 80 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 320 110 0 1 {name=l23 lab=pref_low}
C {lab_pin.sym} 320 80 0 1 {name=l24 lab=vss}
T {40 uA} 390 70 0 0 0.2 0.2 {}
C {nfet.sym} 300 200 0 0 {name=N61 model=nmos_lvt nfin=2 m=10}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=pref_low}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=vss}
C {pfet.sym} 300 -300 0 0 {name=N3 model=pmos_lvt nfin=2 m=20}
C {lab_pin.sym} 320 -330 0 1 {name=l29 lab=pref_mid}
C {lab_pin.sym} 280 -300 0 0 {name=l30 lab=pref}
C {lab_pin.sym} 320 -270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l32 lab=vdd}
C {pfet.sym} 300 -180 0 0 {name=N4 model=pmos_lvt nfin=2 m=20}
C {lab_pin.sym} 320 -210 0 1 {name=l33 lab=pref}
C {lab_pin.sym} 280 -180 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 320 -150 0 1 {name=l35 lab=pref_mid}
C {lab_pin.sym} 320 -180 0 1 {name=l36 lab=vdd}
T {stacked diode, 2 uA for each 2-fin pair} 390 -190 0 0 0.2 0.2 {}
C {pfet.sym} 700 -300 0 0 {name=N7 model=pmos_lvt nfin=2 m=4}
C {lab_pin.sym} 720 -330 0 1 {name=l45 lab=leg_mid0}
C {lab_pin.sym} 680 -300 0 0 {name=l46 lab=pref}
C {lab_pin.sym} 720 -270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l48 lab=vdd}
T {LSB leg, 8 uA: four 2 uA pairs} 790 -310 0 0 0.2 0.2 {}
C {pfet.sym} 700 -180 0 0 {name=N8 model=pmos_lvt nfin=2 m=4}
C {lab_pin.sym} 720 -210 0 1 {name=l49 lab=leg0}
C {lab_pin.sym} 680 -180 0 0 {name=l50 lab=pref}
C {lab_pin.sym} 720 -150 0 1 {name=l51 lab=leg_mid0}
C {lab_pin.sym} 720 -180 0 1 {name=l52 lab=vdd}
C {pfet.sym} 700 -60 0 0 {name=N9 model=pmos_lvt nfin=2 m=4}
C {lab_pin.sym} 720 -90 0 1 {name=l53 lab=vtail}
C {lab_pin.sym} 680 -60 0 0 {name=l54 lab=mod_n0}
C {lab_pin.sym} 720 -30 0 1 {name=l55 lab=leg0}
C {lab_pin.sym} 720 -60 0 1 {name=l56 lab=vdd}
C {pfet.sym} 850 -400 0 0 {name=N11 model=pmos_lvt nfin=1 m=2}
C {lab_pin.sym} 870 -430 0 1 {name=l61 lab=mod_n0}
C {lab_pin.sym} 830 -400 0 0 {name=l62 lab=mod0}
C {lab_pin.sym} 870 -370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 870 -400 0 1 {name=l64 lab=vdd}
C {nfet.sym} 850 -280 0 0 {name=N12 model=nmos_lvt nfin=1 m=2}
C {lab_pin.sym} 870 -310 0 1 {name=l65 lab=mod_n0}
C {lab_pin.sym} 830 -280 0 0 {name=l66 lab=mod0}
C {lab_pin.sym} 870 -250 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 870 -280 0 1 {name=l68 lab=vss}
C {pfet.sym} 1150 -300 0 0 {name=N13 model=pmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1170 -330 0 1 {name=l69 lab=leg_mid1}
C {lab_pin.sym} 1130 -300 0 0 {name=l70 lab=pref}
C {lab_pin.sym} 1170 -270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1170 -300 0 1 {name=l72 lab=vdd}
C {pfet.sym} 1150 -180 0 0 {name=N14 model=pmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1170 -210 0 1 {name=l73 lab=leg1}
C {lab_pin.sym} 1130 -180 0 0 {name=l74 lab=pref}
C {lab_pin.sym} 1170 -150 0 1 {name=l75 lab=leg_mid1}
C {lab_pin.sym} 1170 -180 0 1 {name=l76 lab=vdd}
C {pfet.sym} 1150 -60 0 0 {name=N15 model=pmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1170 -90 0 1 {name=l77 lab=vtail}
C {lab_pin.sym} 1130 -60 0 0 {name=l78 lab=mod_n1}
C {lab_pin.sym} 1170 -30 0 1 {name=l79 lab=leg1}
C {lab_pin.sym} 1170 -60 0 1 {name=l80 lab=vdd}
C {pfet.sym} 1300 -400 0 0 {name=N17 model=pmos_lvt nfin=1 m=2}
C {lab_pin.sym} 1320 -430 0 1 {name=l85 lab=mod_n1}
C {lab_pin.sym} 1280 -400 0 0 {name=l86 lab=mod1}
C {lab_pin.sym} 1320 -370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 -400 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1300 -280 0 0 {name=N18 model=nmos_lvt nfin=1 m=2}
C {lab_pin.sym} 1320 -310 0 1 {name=l89 lab=mod_n1}
C {lab_pin.sym} 1280 -280 0 0 {name=l90 lab=mod1}
C {lab_pin.sym} 1320 -250 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1320 -280 0 1 {name=l92 lab=vss}
C {pfet.sym} 1600 -300 0 0 {name=N19 model=pmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1620 -330 0 1 {name=l93 lab=leg_mid2}
C {lab_pin.sym} 1580 -300 0 0 {name=l94 lab=pref}
C {lab_pin.sym} 1620 -270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l96 lab=vdd}
C {pfet.sym} 1600 -180 0 0 {name=N20 model=pmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1620 -210 0 1 {name=l97 lab=leg2}
C {lab_pin.sym} 1580 -180 0 0 {name=l98 lab=pref}
C {lab_pin.sym} 1620 -150 0 1 {name=l99 lab=leg_mid2}
C {lab_pin.sym} 1620 -180 0 1 {name=l100 lab=vdd}
C {pfet.sym} 1600 -60 0 0 {name=N21 model=pmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1620 -90 0 1 {name=l101 lab=vtail}
C {lab_pin.sym} 1580 -60 0 0 {name=l102 lab=mod_n2}
C {lab_pin.sym} 1620 -30 0 1 {name=l103 lab=leg2}
C {lab_pin.sym} 1620 -60 0 1 {name=l104 lab=vdd}
C {pfet.sym} 1750 -400 0 0 {name=N23 model=pmos_lvt nfin=1 m=2}
C {lab_pin.sym} 1770 -430 0 1 {name=l109 lab=mod_n2}
C {lab_pin.sym} 1730 -400 0 0 {name=l110 lab=mod2}
C {lab_pin.sym} 1770 -370 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1770 -400 0 1 {name=l112 lab=vdd}
C {nfet.sym} 1750 -280 0 0 {name=N24 model=nmos_lvt nfin=1 m=2}
C {lab_pin.sym} 1770 -310 0 1 {name=l113 lab=mod_n2}
C {lab_pin.sym} 1730 -280 0 0 {name=l114 lab=mod2}
C {lab_pin.sym} 1770 -250 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1770 -280 0 1 {name=l116 lab=vss}
C {pfet.sym} 2050 -300 0 0 {name=N25 model=pmos_lvt nfin=2 m=32}
C {lab_pin.sym} 2070 -330 0 1 {name=l117 lab=leg_mid3}
C {lab_pin.sym} 2030 -300 0 0 {name=l118 lab=pref}
C {lab_pin.sym} 2070 -270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2070 -300 0 1 {name=l120 lab=vdd}
C {pfet.sym} 2050 -180 0 0 {name=N26 model=pmos_lvt nfin=2 m=32}
C {lab_pin.sym} 2070 -210 0 1 {name=l121 lab=leg3}
C {lab_pin.sym} 2030 -180 0 0 {name=l122 lab=pref}
C {lab_pin.sym} 2070 -150 0 1 {name=l123 lab=leg_mid3}
C {lab_pin.sym} 2070 -180 0 1 {name=l124 lab=vdd}
C {pfet.sym} 2050 -60 0 0 {name=N27 model=pmos_lvt nfin=2 m=32}
C {lab_pin.sym} 2070 -90 0 1 {name=l125 lab=vtail}
C {lab_pin.sym} 2030 -60 0 0 {name=l126 lab=mod_n3}
C {lab_pin.sym} 2070 -30 0 1 {name=l127 lab=leg3}
C {lab_pin.sym} 2070 -60 0 1 {name=l128 lab=vdd}
C {pfet.sym} 2200 -400 0 0 {name=N29 model=pmos_lvt nfin=1 m=2}
C {lab_pin.sym} 2220 -430 0 1 {name=l133 lab=mod_n3}
C {lab_pin.sym} 2180 -400 0 0 {name=l134 lab=mod3}
C {lab_pin.sym} 2220 -370 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2220 -400 0 1 {name=l136 lab=vdd}
C {nfet.sym} 2200 -280 0 0 {name=N30 model=nmos_lvt nfin=1 m=2}
C {lab_pin.sym} 2220 -310 0 1 {name=l137 lab=mod_n3}
C {lab_pin.sym} 2180 -280 0 0 {name=l138 lab=mod3}
C {lab_pin.sym} 2220 -250 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2220 -280 0 1 {name=l140 lab=vss}
C {pfet.sym} 2500 -300 0 0 {name=N31 model=pmos_lvt nfin=2 m=64}
C {lab_pin.sym} 2520 -330 0 1 {name=l141 lab=leg_mid4}
C {lab_pin.sym} 2480 -300 0 0 {name=l142 lab=pref}
C {lab_pin.sym} 2520 -270 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l144 lab=vdd}
C {pfet.sym} 2500 -180 0 0 {name=N32 model=pmos_lvt nfin=2 m=64}
C {lab_pin.sym} 2520 -210 0 1 {name=l145 lab=leg4}
C {lab_pin.sym} 2480 -180 0 0 {name=l146 lab=pref}
C {lab_pin.sym} 2520 -150 0 1 {name=l147 lab=leg_mid4}
C {lab_pin.sym} 2520 -180 0 1 {name=l148 lab=vdd}
C {pfet.sym} 2500 -60 0 0 {name=N33 model=pmos_lvt nfin=2 m=64}
C {lab_pin.sym} 2520 -90 0 1 {name=l149 lab=vtail}
C {lab_pin.sym} 2480 -60 0 0 {name=l150 lab=mod_n4}
C {lab_pin.sym} 2520 -30 0 1 {name=l151 lab=leg4}
C {lab_pin.sym} 2520 -60 0 1 {name=l152 lab=vdd}
C {pfet.sym} 2650 -400 0 0 {name=N35 model=pmos_lvt nfin=1 m=2}
C {lab_pin.sym} 2670 -430 0 1 {name=l157 lab=mod_n4}
C {lab_pin.sym} 2630 -400 0 0 {name=l158 lab=mod4}
C {lab_pin.sym} 2670 -370 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2670 -400 0 1 {name=l160 lab=vdd}
C {nfet.sym} 2650 -280 0 0 {name=N36 model=nmos_lvt nfin=1 m=2}
C {lab_pin.sym} 2670 -310 0 1 {name=l161 lab=mod_n4}
C {lab_pin.sym} 2630 -280 0 0 {name=l162 lab=mod4}
C {lab_pin.sym} 2670 -250 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2670 -280 0 1 {name=l164 lab=vss}
C {pfet.sym} 2950 -300 0 0 {name=N37 model=pmos_lvt nfin=2 m=128}
C {lab_pin.sym} 2970 -330 0 1 {name=l165 lab=leg_mid5}
C {lab_pin.sym} 2930 -300 0 0 {name=l166 lab=pref}
C {lab_pin.sym} 2970 -270 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2970 -300 0 1 {name=l168 lab=vdd}
C {pfet.sym} 2950 -180 0 0 {name=N38 model=pmos_lvt nfin=2 m=128}
C {lab_pin.sym} 2970 -210 0 1 {name=l169 lab=leg5}
C {lab_pin.sym} 2930 -180 0 0 {name=l170 lab=pref}
C {lab_pin.sym} 2970 -150 0 1 {name=l171 lab=leg_mid5}
C {lab_pin.sym} 2970 -180 0 1 {name=l172 lab=vdd}
C {pfet.sym} 2950 -60 0 0 {name=N39 model=pmos_lvt nfin=2 m=128}
C {lab_pin.sym} 2970 -90 0 1 {name=l173 lab=vtail}
C {lab_pin.sym} 2930 -60 0 0 {name=l174 lab=mod_n5}
C {lab_pin.sym} 2970 -30 0 1 {name=l175 lab=leg5}
C {lab_pin.sym} 2970 -60 0 1 {name=l176 lab=vdd}
C {pfet.sym} 3100 -400 0 0 {name=N41 model=pmos_lvt nfin=1 m=2}
C {lab_pin.sym} 3120 -430 0 1 {name=l181 lab=mod_n5}
C {lab_pin.sym} 3080 -400 0 0 {name=l182 lab=mod5}
C {lab_pin.sym} 3120 -370 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 3120 -400 0 1 {name=l184 lab=vdd}
C {nfet.sym} 3100 -280 0 0 {name=N42 model=nmos_lvt nfin=1 m=2}
C {lab_pin.sym} 3120 -310 0 1 {name=l185 lab=mod_n5}
C {lab_pin.sym} 3080 -280 0 0 {name=l186 lab=mod5}
C {lab_pin.sym} 3120 -250 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3120 -280 0 1 {name=l188 lab=vss}
C {nfet.sym} 700 30 0 0 {name=N84 model=nmos_slvt nfin=32 m=1}
C {lab_pin.sym} 720 0 0 1 {name=lr4d lab=vtail}
C {lab_pin.sym} 680 30 0 0 {name=lr4g lab=vdd}
C {lab_pin.sym} 720 60 0 1 {name=lr4s lab=vtail_sw}
C {lab_pin.sym} 720 30 0 1 {name=lr4b lab=vss}
T {replica of an on switch, 32 fins against the 148-fin diode: the diode sees the segment tail drain voltage at slow, where VDD is low} 790 20 0 0 0.2 0.2 {}
C {nfet.sym} 700 150 0 0 {name=N80 model=nmos_lvt nfin=148 m=1}
C {lab_pin.sym} 720 120 0 1 {name=lr0d lab=vtail_sw}
C {lab_pin.sym} 680 150 0 0 {name=lr0g lab=vtail}
C {lab_pin.sym} 720 180 0 1 {name=lr0s lab=vtail_low}
C {lab_pin.sym} 720 150 0 1 {name=lr0b lab=vss}
C {nfet.sym} 700 270 0 0 {name=N81 model=nmos_lvt nfin=148 m=1}
C {lab_pin.sym} 720 240 0 1 {name=lr1d lab=vtail_low}
C {lab_pin.sym} 680 270 0 0 {name=lr1g lab=vtail}
C {lab_pin.sym} 720 300 0 1 {name=lr1s lab=vss}
C {lab_pin.sym} 720 270 0 1 {name=lr1b lab=vss}
T {replica of the segment tail stack, 2 high} 790 140 0 0 0.2 0.2 {}
T {148 fins at 8 uA an LSB against 32 x 96 sets 11 mA at code 63 at typical. The diode runs near weak inversion, so its gm follows its current and not its width, and 8 uA an LSB settles vtail on a new code with about 1.4 ns at code 29 at slow} 790 160 0 0 0.2 0.2 {}
C {cap.sym} 950 200 0 0 {name=C1 value=4p}
C {lab_pin.sym} 950 170 0 1 {name=l197 lab=vtail}
C {lab_pin.sym} 950 230 0 1 {name=l198 lab=vss}
T {predriver bias: a quarter-slice replica held at a fraction of VDD} 1280 -40 0 0 0.25 0.25 {}
C {res.sym} 1300 40 0 0 {name=R3 value=25k}
C {lab_pin.sym} 1300 10 0 1 {name=lb901 lab=vdd}
C {lab_pin.sym} 1300 70 0 1 {name=lb902 lab=rep_out}
T {4 x 6.25k: a quarter slice, so the loads and the replica spread together} 1340 30 0 0 0.2 0.2 {}
C {nfet.sym} 1280 150 0 0 {name=N45 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1300 120 0 1 {name=lb903 lab=rep_out}
C {lab_pin.sym} 1260 150 0 0 {name=lb904 lab=vdd}
C {lab_pin.sym} 1300 180 0 1 {name=lb905 lab=rep_tail}
C {lab_pin.sym} 1300 150 0 1 {name=lb906 lab=vss}
C {nfet.sym} 1280 270 0 0 {name=N46 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1300 240 0 1 {name=lb907 lab=rep_tail}
C {lab_pin.sym} 1260 270 0 0 {name=lb908 lab=vdd}
C {lab_pin.sym} 1300 300 0 1 {name=lb909 lab=rep_foot}
C {lab_pin.sym} 1300 270 0 1 {name=lb910 lab=vss}
C {nfet.sym} 1280 390 0 0 {name=N47 model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1300 360 0 1 {name=lb911 lab=rep_foot}
C {lab_pin.sym} 1260 390 0 0 {name=lb912 lab=vbias}
C {lab_pin.sym} 1300 420 0 1 {name=lb913 lab=vss}
C {lab_pin.sym} 1300 390 0 1 {name=lb914 lab=vss}
T {on data switch, on idle-pair switch and tail, each a quarter of a slice's} 1340 260 0 0 0.2 0.2 {}
C {res.sym} 1900 40 0 0 {name=R4 value=67k}
C {lab_pin.sym} 1900 10 0 1 {name=lb915 lab=vdd}
C {lab_pin.sym} 1900 70 0 1 {name=lb916 lab=swing_ref}
C {res.sym} 1900 160 0 0 {name=R5 value=33k}
C {lab_pin.sym} 1900 130 0 1 {name=lb917 lab=swing_ref}
C {lab_pin.sym} 1900 190 0 1 {name=lb918 lab=vss}
T {the low level at 0.33 VDD: with the amplifier's offset about 0.43 V of swing at SS, 0.665 V, which steers the segments fully} 1940 90 0 0 0.2 0.2 {}
T {error amplifier} 2300 -40 0 0 0.25 0.25 {}
C {pfet.sym} 2300 40 0 0 {name=N48 model=pmos_lvt nfin=2 m=5}
C {lab_pin.sym} 2320 10 0 1 {name=lb919 lab=amp_mid}
C {lab_pin.sym} 2280 40 0 0 {name=lb920 lab=pref}
C {lab_pin.sym} 2320 70 0 1 {name=lb921 lab=vdd}
C {lab_pin.sym} 2320 40 0 1 {name=lb922 lab=vdd}
C {pfet.sym} 2300 160 0 0 {name=N49 model=pmos_lvt nfin=2 m=5}
C {lab_pin.sym} 2320 130 0 1 {name=lb923 lab=amp_tail}
C {lab_pin.sym} 2280 160 0 0 {name=lb924 lab=pref}
C {lab_pin.sym} 2320 190 0 1 {name=lb925 lab=amp_mid}
C {lab_pin.sym} 2320 160 0 1 {name=lb926 lab=vdd}
T {10 uA: five of the reference's 2 uA pairs} 2370 50 0 0 0.2 0.2 {}
C {pfet.sym} 2200 280 0 0 {name=N50 model=pmos_slvt nfin=4 m=1}
C {lab_pin.sym} 2220 250 0 1 {name=lb927 lab=amp_mirror}
C {lab_pin.sym} 2180 280 0 0 {name=lb928 lab=rep_out}
C {lab_pin.sym} 2220 310 0 1 {name=lb929 lab=amp_tail}
C {lab_pin.sym} 2220 280 0 1 {name=lb930 lab=vdd}
C {pfet.sym} 2500 280 0 0 {name=N51 model=pmos_slvt nfin=4 m=1}
C {lab_pin.sym} 2520 250 0 1 {name=lb931 lab=vbias}
C {lab_pin.sym} 2480 280 0 0 {name=lb932 lab=swing_ref}
C {lab_pin.sym} 2520 310 0 1 {name=lb933 lab=amp_tail}
C {lab_pin.sym} 2520 280 0 1 {name=lb934 lab=vdd}
T {slvt pair: the inputs sit near 0.23 V, and the tail keeps its headroom at SS, 0.665 V} 2570 270 0 0 0.2 0.2 {}
C {nfet.sym} 2200 400 0 0 {name=N52 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2220 370 0 1 {name=lb935 lab=amp_mirror}
C {lab_pin.sym} 2180 400 0 0 {name=lb936 lab=amp_mirror}
C {lab_pin.sym} 2220 430 0 1 {name=lb937 lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=lb938 lab=vss}
C {nfet.sym} 2500 400 0 0 {name=N53 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2520 370 0 1 {name=lb939 lab=vbias}
C {lab_pin.sym} 2480 400 0 0 {name=lb940 lab=amp_mirror}
C {lab_pin.sym} 2520 430 0 1 {name=lb941 lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=lb942 lab=vss}
T {vbias rises while rep_out sits above swing_ref, and from zero at power-up} 2570 390 0 0 0.2 0.2 {}
C {cap.sym} 2900 400 0 0 {name=C2 value=1p}
C {lab_pin.sym} 2900 370 0 1 {name=lb943 lab=vbias}
C {lab_pin.sym} 2900 430 0 1 {name=lb944 lab=vss}
T {dominant pole of the loop, and the 32 tails' gates held against foot kicks} 2940 390 0 0 0.2 0.2 {}
