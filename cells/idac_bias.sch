v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=bias5}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=bias4}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=bias3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=bias2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=bias1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=bias0}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=iref}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=pada}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=padb}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=vcasc}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {nfet.sym} 0 -300 0 0 {name=N1 model=nmos_slvt nfin=16 m=16}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=pada}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vcasc}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=mid_a}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {pad cascode, 256 slvt fins: Vds under 0.77 V at 3 mA and 1.35 V, and little pad capacitance at code 0} 90 -310 0 0 0.2 0.2 {}
C {nfet.sym} 0 -180 0 0 {name=N2 model=nmos_lvt nfin=16 m=16}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=mid_a}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=low_a}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vss}
T {second cascode keeps low_a under 0.7 V at code 0} 90 -190 0 0 0.2 0.2 {}
C {nfet.sym} 400 -300 0 0 {name=N3 model=nmos_slvt nfin=16 m=16}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=padb}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=vcasc}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=mid_b}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=vss}
C {nfet.sym} 400 -180 0 0 {name=N4 model=nmos_lvt nfin=16 m=16}
C {lab_pin.sym} 420 -210 0 1 {name=l13 lab=mid_b}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=l15 lab=low_b}
C {lab_pin.sym} 420 -180 0 1 {name=l16 lab=vss}
C {nfet.sym} 800 100 0 0 {name=N5 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 820 70 0 1 {name=l17 lab=low_a}
C {lab_pin.sym} 780 100 0 0 {name=l18 lab=gate0}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=src_a0}
C {lab_pin.sym} 820 100 0 1 {name=l20 lab=vss}
C {nfet.sym} 800 220 0 0 {name=N6 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 820 190 0 1 {name=l21 lab=src_a0}
C {lab_pin.sym} 780 220 0 0 {name=l22 lab=bgate}
C {lab_pin.sym} 820 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l24 lab=vss}
C {nfet.sym} 1000 100 0 0 {name=N7 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 1020 70 0 1 {name=l25 lab=low_b}
C {lab_pin.sym} 980 100 0 0 {name=l26 lab=gate0}
C {lab_pin.sym} 1020 130 0 1 {name=l27 lab=src_b0}
C {lab_pin.sym} 1020 100 0 1 {name=l28 lab=vss}
C {nfet.sym} 1000 220 0 0 {name=N8 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=src_b0}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=bgate}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=vss}
C {pfet.sym} 800 -60 0 0 {name=N9 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 820 -90 0 1 {name=l33 lab=gate0}
C {lab_pin.sym} 780 -60 0 0 {name=l34 lab=off0}
C {lab_pin.sym} 820 -30 0 1 {name=l35 lab=bgate}
C {lab_pin.sym} 820 -60 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1000 -60 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1020 -90 0 1 {name=l37 lab=gate0}
C {lab_pin.sym} 980 -60 0 0 {name=l38 lab=off0}
C {lab_pin.sym} 1020 -30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l40 lab=vss}
C {pfet.sym} 800 -400 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 820 -430 0 1 {name=l41 lab=off0}
C {lab_pin.sym} 780 -400 0 0 {name=l42 lab=bias0}
C {lab_pin.sym} 820 -370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l44 lab=vdd}
C {nfet.sym} 800 -280 0 0 {name=N12 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 820 -310 0 1 {name=l45 lab=off0}
C {lab_pin.sym} 780 -280 0 0 {name=l46 lab=bias0}
C {lab_pin.sym} 820 -250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 -280 0 1 {name=l48 lab=vss}
C {nfet.sym} 1300 100 0 0 {name=N13 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1320 70 0 1 {name=l49 lab=low_a}
C {lab_pin.sym} 1280 100 0 0 {name=l50 lab=gate1}
C {lab_pin.sym} 1320 130 0 1 {name=l51 lab=src_a1}
C {lab_pin.sym} 1320 100 0 1 {name=l52 lab=vss}
C {nfet.sym} 1300 220 0 0 {name=N14 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=src_a1}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=bgate}
C {lab_pin.sym} 1320 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
C {nfet.sym} 1500 100 0 0 {name=N15 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1520 70 0 1 {name=l57 lab=low_b}
C {lab_pin.sym} 1480 100 0 0 {name=l58 lab=gate1}
C {lab_pin.sym} 1520 130 0 1 {name=l59 lab=src_b1}
C {lab_pin.sym} 1520 100 0 1 {name=l60 lab=vss}
C {nfet.sym} 1500 220 0 0 {name=N16 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1520 190 0 1 {name=l61 lab=src_b1}
C {lab_pin.sym} 1480 220 0 0 {name=l62 lab=bgate}
C {lab_pin.sym} 1520 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 220 0 1 {name=l64 lab=vss}
C {pfet.sym} 1300 -60 0 0 {name=N17 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1320 -90 0 1 {name=l65 lab=gate1}
C {lab_pin.sym} 1280 -60 0 0 {name=l66 lab=off1}
C {lab_pin.sym} 1320 -30 0 1 {name=l67 lab=bgate}
C {lab_pin.sym} 1320 -60 0 1 {name=l68 lab=vdd}
C {nfet.sym} 1500 -60 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1520 -90 0 1 {name=l69 lab=gate1}
C {lab_pin.sym} 1480 -60 0 0 {name=l70 lab=off1}
C {lab_pin.sym} 1520 -30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 -60 0 1 {name=l72 lab=vss}
C {pfet.sym} 1300 -400 0 0 {name=N19 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 -430 0 1 {name=l73 lab=off1}
C {lab_pin.sym} 1280 -400 0 0 {name=l74 lab=bias1}
C {lab_pin.sym} 1320 -370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1320 -400 0 1 {name=l76 lab=vdd}
C {nfet.sym} 1300 -280 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 -310 0 1 {name=l77 lab=off1}
C {lab_pin.sym} 1280 -280 0 0 {name=l78 lab=bias1}
C {lab_pin.sym} 1320 -250 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1320 -280 0 1 {name=l80 lab=vss}
C {nfet.sym} 1800 100 0 0 {name=N21 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 1820 70 0 1 {name=l81 lab=low_a}
C {lab_pin.sym} 1780 100 0 0 {name=l82 lab=gate2}
C {lab_pin.sym} 1820 130 0 1 {name=l83 lab=src_a2}
C {lab_pin.sym} 1820 100 0 1 {name=l84 lab=vss}
C {nfet.sym} 1800 220 0 0 {name=N22 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 1820 190 0 1 {name=l85 lab=src_a2}
C {lab_pin.sym} 1780 220 0 0 {name=l86 lab=bgate}
C {lab_pin.sym} 1820 250 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l88 lab=vss}
C {nfet.sym} 2000 100 0 0 {name=N23 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 2020 70 0 1 {name=l89 lab=low_b}
C {lab_pin.sym} 1980 100 0 0 {name=l90 lab=gate2}
C {lab_pin.sym} 2020 130 0 1 {name=l91 lab=src_b2}
C {lab_pin.sym} 2020 100 0 1 {name=l92 lab=vss}
C {nfet.sym} 2000 220 0 0 {name=N24 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 2020 190 0 1 {name=l93 lab=src_b2}
C {lab_pin.sym} 1980 220 0 0 {name=l94 lab=bgate}
C {lab_pin.sym} 2020 250 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 220 0 1 {name=l96 lab=vss}
C {pfet.sym} 1800 -60 0 0 {name=N25 model=pmos_slvt nfin=4 m=1}
C {lab_pin.sym} 1820 -90 0 1 {name=l97 lab=gate2}
C {lab_pin.sym} 1780 -60 0 0 {name=l98 lab=off2}
C {lab_pin.sym} 1820 -30 0 1 {name=l99 lab=bgate}
C {lab_pin.sym} 1820 -60 0 1 {name=l100 lab=vdd}
C {nfet.sym} 2000 -60 0 0 {name=N26 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2020 -90 0 1 {name=l101 lab=gate2}
C {lab_pin.sym} 1980 -60 0 0 {name=l102 lab=off2}
C {lab_pin.sym} 2020 -30 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 -60 0 1 {name=l104 lab=vss}
C {pfet.sym} 1800 -400 0 0 {name=N27 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1820 -430 0 1 {name=l105 lab=off2}
C {lab_pin.sym} 1780 -400 0 0 {name=l106 lab=bias2}
C {lab_pin.sym} 1820 -370 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l108 lab=vdd}
C {nfet.sym} 1800 -280 0 0 {name=N28 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1820 -310 0 1 {name=l109 lab=off2}
C {lab_pin.sym} 1780 -280 0 0 {name=l110 lab=bias2}
C {lab_pin.sym} 1820 -250 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 -280 0 1 {name=l112 lab=vss}
T {LSB leg, 24 lvt fins stacked two high on each side: 47.6 uA at the gate diode's density} 890 90 0 0 0.2 0.2 {}
T {lower device always on from bgate: it holds the middle node at ground while the leg is off, and only the upper gates switch} 890 210 0 0 0.2 0.2 {}
T {pass, 1 slvt fin per LSB, because bgate (about 0.32 V) is all its drive: with lvt fins a leg had 37% of its step 0.4 ns after the code edge at slow, against 80%} 890 -70 0 0 0.2 0.2 {}
T {pull-down, 1 lvt fin per LSB} 1090 -70 0 0 0.2 0.2 {}
T {1-fin inverter for each binary bit, as for leg 4} 890 -410 0 0 0.2 0.2 {}
T {5.6, 5.5 and 5.4 fF make the binary off nodes' load up to a unary leg's} 890 -210 0 0 0.2 0.2 {}
T {5 fF on each off node: a code bit up to 10 ps early or late moves no other leg, and every leg switches about 0.17 ns (on) and 0.09 ns (off) after its code edge at typical} 2390 -210 0 0 0.2 0.2 {}
T {6 fF on legs 2 and 6, which take their level through one transmission gate where the odd legs take two} 2890 -210 0 0 0.2 0.2 {}
C {nfet.sym} 2300 100 0 0 {name=N77 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2320 70 0 1 {name=l113 lab=low_a}
C {lab_pin.sym} 2280 100 0 0 {name=l114 lab=gate_u1}
C {lab_pin.sym} 2320 130 0 1 {name=l115 lab=src_a_u1}
C {lab_pin.sym} 2320 100 0 1 {name=l116 lab=vss}
C {nfet.sym} 2300 220 0 0 {name=N78 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2320 190 0 1 {name=l117 lab=src_a_u1}
C {lab_pin.sym} 2280 220 0 0 {name=l118 lab=bgate}
C {lab_pin.sym} 2320 250 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2320 220 0 1 {name=l120 lab=vss}
C {nfet.sym} 2500 100 0 0 {name=N79 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2520 70 0 1 {name=l121 lab=low_b}
C {lab_pin.sym} 2480 100 0 0 {name=l122 lab=gate_u1}
C {lab_pin.sym} 2520 130 0 1 {name=l123 lab=src_b_u1}
C {lab_pin.sym} 2520 100 0 1 {name=l124 lab=vss}
C {nfet.sym} 2500 220 0 0 {name=N80 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2520 190 0 1 {name=l125 lab=src_b_u1}
C {lab_pin.sym} 2480 220 0 0 {name=l126 lab=bgate}
C {lab_pin.sym} 2520 250 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2520 220 0 1 {name=l128 lab=vss}
C {pfet.sym} 2300 -60 0 0 {name=N81 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 2320 -90 0 1 {name=l129 lab=gate_u1}
C {lab_pin.sym} 2280 -60 0 0 {name=l130 lab=off_u1}
C {lab_pin.sym} 2320 -30 0 1 {name=l131 lab=bgate}
C {lab_pin.sym} 2320 -60 0 1 {name=l132 lab=vdd}
C {nfet.sym} 2500 -60 0 0 {name=N82 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 2520 -90 0 1 {name=l133 lab=gate_u1}
C {lab_pin.sym} 2480 -60 0 0 {name=l134 lab=off_u1}
C {lab_pin.sym} 2520 -30 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2520 -60 0 1 {name=l136 lab=vss}
C {nfet.sym} 2800 100 0 0 {name=N83 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2820 70 0 1 {name=l137 lab=low_a}
C {lab_pin.sym} 2780 100 0 0 {name=l138 lab=gate_u2}
C {lab_pin.sym} 2820 130 0 1 {name=l139 lab=src_a_u2}
C {lab_pin.sym} 2820 100 0 1 {name=l140 lab=vss}
C {nfet.sym} 2800 220 0 0 {name=N84 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2820 190 0 1 {name=l141 lab=src_a_u2}
C {lab_pin.sym} 2780 220 0 0 {name=l142 lab=bgate}
C {lab_pin.sym} 2820 250 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2820 220 0 1 {name=l144 lab=vss}
C {nfet.sym} 3000 100 0 0 {name=N85 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3020 70 0 1 {name=l145 lab=low_b}
C {lab_pin.sym} 2980 100 0 0 {name=l146 lab=gate_u2}
C {lab_pin.sym} 3020 130 0 1 {name=l147 lab=src_b_u2}
C {lab_pin.sym} 3020 100 0 1 {name=l148 lab=vss}
C {nfet.sym} 3000 220 0 0 {name=N86 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3020 190 0 1 {name=l149 lab=src_b_u2}
C {lab_pin.sym} 2980 220 0 0 {name=l150 lab=bgate}
C {lab_pin.sym} 3020 250 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3020 220 0 1 {name=l152 lab=vss}
C {pfet.sym} 2800 -60 0 0 {name=N87 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 2820 -90 0 1 {name=l153 lab=gate_u2}
C {lab_pin.sym} 2780 -60 0 0 {name=l154 lab=off_u2}
C {lab_pin.sym} 2820 -30 0 1 {name=l155 lab=bgate}
C {lab_pin.sym} 2820 -60 0 1 {name=l156 lab=vdd}
C {nfet.sym} 3000 -60 0 0 {name=N88 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 3020 -90 0 1 {name=l157 lab=gate_u2}
C {lab_pin.sym} 2980 -60 0 0 {name=l158 lab=off_u2}
C {lab_pin.sym} 3020 -30 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3020 -60 0 1 {name=l160 lab=vss}
C {nfet.sym} 3300 100 0 0 {name=N89 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3320 70 0 1 {name=l161 lab=low_a}
C {lab_pin.sym} 3280 100 0 0 {name=l162 lab=gate_u3}
C {lab_pin.sym} 3320 130 0 1 {name=l163 lab=src_a_u3}
C {lab_pin.sym} 3320 100 0 1 {name=l164 lab=vss}
C {nfet.sym} 3300 220 0 0 {name=N90 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3320 190 0 1 {name=l165 lab=src_a_u3}
C {lab_pin.sym} 3280 220 0 0 {name=l166 lab=bgate}
C {lab_pin.sym} 3320 250 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3320 220 0 1 {name=l168 lab=vss}
C {nfet.sym} 3500 100 0 0 {name=N91 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3520 70 0 1 {name=l169 lab=low_b}
C {lab_pin.sym} 3480 100 0 0 {name=l170 lab=gate_u3}
C {lab_pin.sym} 3520 130 0 1 {name=l171 lab=src_b_u3}
C {lab_pin.sym} 3520 100 0 1 {name=l172 lab=vss}
C {nfet.sym} 3500 220 0 0 {name=N92 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3520 190 0 1 {name=l173 lab=src_b_u3}
C {lab_pin.sym} 3480 220 0 0 {name=l174 lab=bgate}
C {lab_pin.sym} 3520 250 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3520 220 0 1 {name=l176 lab=vss}
C {pfet.sym} 3300 -60 0 0 {name=N93 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 3320 -90 0 1 {name=l177 lab=gate_u3}
C {lab_pin.sym} 3280 -60 0 0 {name=l178 lab=off_u3}
C {lab_pin.sym} 3320 -30 0 1 {name=l179 lab=bgate}
C {lab_pin.sym} 3320 -60 0 1 {name=l180 lab=vdd}
C {nfet.sym} 3500 -60 0 0 {name=N94 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 3520 -90 0 1 {name=l181 lab=gate_u3}
C {lab_pin.sym} 3480 -60 0 0 {name=l182 lab=off_u3}
C {lab_pin.sym} 3520 -30 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3520 -60 0 1 {name=l184 lab=vss}
C {nfet.sym} 3800 100 0 0 {name=N95 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3820 70 0 1 {name=l185 lab=low_a}
C {lab_pin.sym} 3780 100 0 0 {name=l186 lab=gate_u4}
C {lab_pin.sym} 3820 130 0 1 {name=l187 lab=src_a_u4}
C {lab_pin.sym} 3820 100 0 1 {name=l188 lab=vss}
C {nfet.sym} 3800 220 0 0 {name=N96 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 3820 190 0 1 {name=l189 lab=src_a_u4}
C {lab_pin.sym} 3780 220 0 0 {name=l190 lab=bgate}
C {lab_pin.sym} 3820 250 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3820 220 0 1 {name=l192 lab=vss}
C {nfet.sym} 4000 100 0 0 {name=N97 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4020 70 0 1 {name=l193 lab=low_b}
C {lab_pin.sym} 3980 100 0 0 {name=l194 lab=gate_u4}
C {lab_pin.sym} 4020 130 0 1 {name=l195 lab=src_b_u4}
C {lab_pin.sym} 4020 100 0 1 {name=l196 lab=vss}
C {nfet.sym} 4000 220 0 0 {name=N98 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4020 190 0 1 {name=l197 lab=src_b_u4}
C {lab_pin.sym} 3980 220 0 0 {name=l198 lab=bgate}
C {lab_pin.sym} 4020 250 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4020 220 0 1 {name=l200 lab=vss}
C {pfet.sym} 3800 -60 0 0 {name=N99 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 3820 -90 0 1 {name=l201 lab=gate_u4}
C {lab_pin.sym} 3780 -60 0 0 {name=l202 lab=off_u4}
C {lab_pin.sym} 3820 -30 0 1 {name=l203 lab=bgate}
C {lab_pin.sym} 3820 -60 0 1 {name=l204 lab=vdd}
C {nfet.sym} 4000 -60 0 0 {name=N100 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 4020 -90 0 1 {name=l205 lab=gate_u4}
C {lab_pin.sym} 3980 -60 0 0 {name=l206 lab=off_u4}
C {lab_pin.sym} 4020 -30 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4020 -60 0 1 {name=l208 lab=vss}
C {nfet.sym} 4300 100 0 0 {name=N101 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4320 70 0 1 {name=l209 lab=low_a}
C {lab_pin.sym} 4280 100 0 0 {name=l210 lab=gate_u5}
C {lab_pin.sym} 4320 130 0 1 {name=l211 lab=src_a_u5}
C {lab_pin.sym} 4320 100 0 1 {name=l212 lab=vss}
C {nfet.sym} 4300 220 0 0 {name=N102 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4320 190 0 1 {name=l213 lab=src_a_u5}
C {lab_pin.sym} 4280 220 0 0 {name=l214 lab=bgate}
C {lab_pin.sym} 4320 250 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4320 220 0 1 {name=l216 lab=vss}
C {nfet.sym} 4500 100 0 0 {name=N103 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4520 70 0 1 {name=l217 lab=low_b}
C {lab_pin.sym} 4480 100 0 0 {name=l218 lab=gate_u5}
C {lab_pin.sym} 4520 130 0 1 {name=l219 lab=src_b_u5}
C {lab_pin.sym} 4520 100 0 1 {name=l220 lab=vss}
C {nfet.sym} 4500 220 0 0 {name=N104 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4520 190 0 1 {name=l221 lab=src_b_u5}
C {lab_pin.sym} 4480 220 0 0 {name=l222 lab=bgate}
C {lab_pin.sym} 4520 250 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4520 220 0 1 {name=l224 lab=vss}
C {pfet.sym} 4300 -60 0 0 {name=N105 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 4320 -90 0 1 {name=l225 lab=gate_u5}
C {lab_pin.sym} 4280 -60 0 0 {name=l226 lab=off_u5}
C {lab_pin.sym} 4320 -30 0 1 {name=l227 lab=bgate}
C {lab_pin.sym} 4320 -60 0 1 {name=l228 lab=vdd}
C {nfet.sym} 4500 -60 0 0 {name=N106 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 4520 -90 0 1 {name=l229 lab=gate_u5}
C {lab_pin.sym} 4480 -60 0 0 {name=l230 lab=off_u5}
C {lab_pin.sym} 4520 -30 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4520 -60 0 1 {name=l232 lab=vss}
C {nfet.sym} 4800 100 0 0 {name=N107 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4820 70 0 1 {name=l233 lab=low_a}
C {lab_pin.sym} 4780 100 0 0 {name=l234 lab=gate_u6}
C {lab_pin.sym} 4820 130 0 1 {name=l235 lab=src_a_u6}
C {lab_pin.sym} 4820 100 0 1 {name=l236 lab=vss}
C {nfet.sym} 4800 220 0 0 {name=N108 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 4820 190 0 1 {name=l237 lab=src_a_u6}
C {lab_pin.sym} 4780 220 0 0 {name=l238 lab=bgate}
C {lab_pin.sym} 4820 250 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 4820 220 0 1 {name=l240 lab=vss}
C {nfet.sym} 5000 100 0 0 {name=N109 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 5020 70 0 1 {name=l241 lab=low_b}
C {lab_pin.sym} 4980 100 0 0 {name=l242 lab=gate_u6}
C {lab_pin.sym} 5020 130 0 1 {name=l243 lab=src_b_u6}
C {lab_pin.sym} 5020 100 0 1 {name=l244 lab=vss}
C {nfet.sym} 5000 220 0 0 {name=N110 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 5020 190 0 1 {name=l245 lab=src_b_u6}
C {lab_pin.sym} 4980 220 0 0 {name=l246 lab=bgate}
C {lab_pin.sym} 5020 250 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 5020 220 0 1 {name=l248 lab=vss}
C {pfet.sym} 4800 -60 0 0 {name=N111 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 4820 -90 0 1 {name=l249 lab=gate_u6}
C {lab_pin.sym} 4780 -60 0 0 {name=l250 lab=off_u6}
C {lab_pin.sym} 4820 -30 0 1 {name=l251 lab=bgate}
C {lab_pin.sym} 4820 -60 0 1 {name=l252 lab=vdd}
C {nfet.sym} 5000 -60 0 0 {name=N112 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 5020 -90 0 1 {name=l253 lab=gate_u6}
C {lab_pin.sym} 4980 -60 0 0 {name=l254 lab=off_u6}
C {lab_pin.sym} 5020 -30 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 5020 -60 0 1 {name=l256 lab=vss}
C {nfet.sym} 5300 100 0 0 {name=N113 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 5320 70 0 1 {name=l257 lab=low_a}
C {lab_pin.sym} 5280 100 0 0 {name=l258 lab=gate_u7}
C {lab_pin.sym} 5320 130 0 1 {name=l259 lab=src_a_u7}
C {lab_pin.sym} 5320 100 0 1 {name=l260 lab=vss}
C {nfet.sym} 5300 220 0 0 {name=N114 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 5320 190 0 1 {name=l261 lab=src_a_u7}
C {lab_pin.sym} 5280 220 0 0 {name=l262 lab=bgate}
C {lab_pin.sym} 5320 250 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 5320 220 0 1 {name=l264 lab=vss}
C {nfet.sym} 5500 100 0 0 {name=N115 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 5520 70 0 1 {name=l265 lab=low_b}
C {lab_pin.sym} 5480 100 0 0 {name=l266 lab=gate_u7}
C {lab_pin.sym} 5520 130 0 1 {name=l267 lab=src_b_u7}
C {lab_pin.sym} 5520 100 0 1 {name=l268 lab=vss}
C {nfet.sym} 5500 220 0 0 {name=N116 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 5520 190 0 1 {name=l269 lab=src_b_u7}
C {lab_pin.sym} 5480 220 0 0 {name=l270 lab=bgate}
C {lab_pin.sym} 5520 250 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 5520 220 0 1 {name=l272 lab=vss}
C {pfet.sym} 5300 -60 0 0 {name=N117 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 5320 -90 0 1 {name=l273 lab=gate_u7}
C {lab_pin.sym} 5280 -60 0 0 {name=l274 lab=off_u7}
C {lab_pin.sym} 5320 -30 0 1 {name=l275 lab=bgate}
C {lab_pin.sym} 5320 -60 0 1 {name=l276 lab=vdd}
C {nfet.sym} 5500 -60 0 0 {name=N118 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 5520 -90 0 1 {name=l277 lab=gate_u7}
C {lab_pin.sym} 5480 -60 0 0 {name=l278 lab=off_u7}
C {lab_pin.sym} 5520 -30 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 5520 -60 0 1 {name=l280 lab=vss}
T {thermometer decoder of inverters and transmission gates: no stacked devices, so no middle node floats (NAND and NOR stacks reached 0.781 V at fast)} 2390 -1110 0 0 0.2 0.2 {}
T {2-fin transmission gates and 1-fin rail devices} 2390 -1060 0 0 0.2 0.2 {}
T {not3 has 4 fins and not4 2, because they reach the off nodes through two gates and one} 2890 -1060 0 0 0.2 0.2 {}
T {not5 has 2 fins to hold the gates it drives when a code step moves several legs at once (with 1 fin it rode 25 mV past the rail at fast)} 2390 -1010 0 0 0.2 0.2 {}
C {pfet.sym} 2300 -1000 0 0 {name=N119 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2320 -1030 0 1 {name=l281 lab=not5}
C {lab_pin.sym} 2280 -1000 0 0 {name=l282 lab=bias5}
C {lab_pin.sym} 2320 -970 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2320 -1000 0 1 {name=l284 lab=vdd}
C {nfet.sym} 2500 -1000 0 0 {name=N120 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2520 -1030 0 1 {name=l285 lab=not5}
C {lab_pin.sym} 2480 -1000 0 0 {name=l286 lab=bias5}
C {lab_pin.sym} 2520 -970 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2520 -1000 0 1 {name=l288 lab=vss}
C {pfet.sym} 2800 -1000 0 0 {name=N121 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2820 -1030 0 1 {name=l289 lab=not4}
C {lab_pin.sym} 2780 -1000 0 0 {name=l290 lab=bias4}
C {lab_pin.sym} 2820 -970 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 2820 -1000 0 1 {name=l292 lab=vdd}
C {nfet.sym} 3000 -1000 0 0 {name=N122 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 3020 -1030 0 1 {name=l293 lab=not4}
C {lab_pin.sym} 2980 -1000 0 0 {name=l294 lab=bias4}
C {lab_pin.sym} 3020 -970 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3020 -1000 0 1 {name=l296 lab=vss}
C {pfet.sym} 3300 -1000 0 0 {name=N123 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 3320 -1030 0 1 {name=l297 lab=not3}
C {lab_pin.sym} 3280 -1000 0 0 {name=l298 lab=bias3}
C {lab_pin.sym} 3320 -970 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 3320 -1000 0 1 {name=l300 lab=vdd}
C {nfet.sym} 3500 -1000 0 0 {name=N124 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 3520 -1030 0 1 {name=l301 lab=not3}
C {lab_pin.sym} 3480 -1000 0 0 {name=l302 lab=bias3}
C {lab_pin.sym} 3520 -970 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 3520 -1000 0 1 {name=l304 lab=vss}
C {pfet.sym} 3800 -1000 0 0 {name=N125 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 3820 -1030 0 1 {name=l305 lab=off_u4}
C {lab_pin.sym} 3780 -1000 0 0 {name=l306 lab=bias5}
C {lab_pin.sym} 3820 -970 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 3820 -1000 0 1 {name=l308 lab=vdd}
C {nfet.sym} 4000 -1000 0 0 {name=N126 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 4020 -1030 0 1 {name=l309 lab=off_u4}
C {lab_pin.sym} 3980 -1000 0 0 {name=l310 lab=bias5}
C {lab_pin.sym} 4020 -970 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 4020 -1000 0 1 {name=l312 lab=vss}
C {nfet.sym} 4300 -1000 0 0 {name=N127 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 4320 -1030 0 1 {name=l313 lab=both_low}
C {lab_pin.sym} 4280 -1000 0 0 {name=l314 lab=bias4}
C {lab_pin.sym} 4320 -970 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 4320 -1000 0 1 {name=l316 lab=vss}
C {nfet.sym} 4300 -880 0 0 {name=N128 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4320 -910 0 1 {name=l317 lab=both_low}
C {lab_pin.sym} 4280 -880 0 0 {name=l318 lab=not4}
C {lab_pin.sym} 4320 -850 0 1 {name=l319 lab=not3}
C {lab_pin.sym} 4320 -880 0 1 {name=l320 lab=vss}
C {pfet.sym} 4500 -880 0 0 {name=N129 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4520 -910 0 1 {name=l321 lab=both_low}
C {lab_pin.sym} 4480 -880 0 0 {name=l322 lab=bias4}
C {lab_pin.sym} 4520 -850 0 1 {name=l323 lab=not3}
C {lab_pin.sym} 4520 -880 0 1 {name=l324 lab=vdd}
C {pfet.sym} 4800 -1000 0 0 {name=N130 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 4820 -1030 0 1 {name=l325 lab=either_low}
C {lab_pin.sym} 4780 -1000 0 0 {name=l326 lab=bias4}
C {lab_pin.sym} 4820 -970 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 4820 -1000 0 1 {name=l328 lab=vdd}
C {nfet.sym} 4800 -880 0 0 {name=N131 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4820 -910 0 1 {name=l329 lab=either_low}
C {lab_pin.sym} 4780 -880 0 0 {name=l330 lab=bias4}
C {lab_pin.sym} 4820 -850 0 1 {name=l331 lab=not3}
C {lab_pin.sym} 4820 -880 0 1 {name=l332 lab=vss}
C {pfet.sym} 5000 -880 0 0 {name=N132 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 5020 -910 0 1 {name=l333 lab=either_low}
C {lab_pin.sym} 4980 -880 0 0 {name=l334 lab=not4}
C {lab_pin.sym} 5020 -850 0 1 {name=l335 lab=not3}
C {lab_pin.sym} 5020 -880 0 1 {name=l336 lab=vdd}
C {nfet.sym} 5300 -1000 0 0 {name=N133 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 5320 -1030 0 1 {name=l337 lab=off_u1}
C {lab_pin.sym} 5280 -1000 0 0 {name=l338 lab=bias5}
C {lab_pin.sym} 5320 -970 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 5320 -1000 0 1 {name=l340 lab=vss}
C {nfet.sym} 5300 -880 0 0 {name=N134 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 5320 -910 0 1 {name=l341 lab=off_u1}
C {lab_pin.sym} 5280 -880 0 0 {name=l342 lab=not5}
C {lab_pin.sym} 5320 -850 0 1 {name=l343 lab=both_low}
C {lab_pin.sym} 5320 -880 0 1 {name=l344 lab=vss}
C {pfet.sym} 5500 -880 0 0 {name=N135 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 5520 -910 0 1 {name=l345 lab=off_u1}
C {lab_pin.sym} 5480 -880 0 0 {name=l346 lab=bias5}
C {lab_pin.sym} 5520 -850 0 1 {name=l347 lab=both_low}
C {lab_pin.sym} 5520 -880 0 1 {name=l348 lab=vdd}
C {nfet.sym} 5800 -1000 0 0 {name=N136 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 5820 -1030 0 1 {name=l349 lab=off_u2}
C {lab_pin.sym} 5780 -1000 0 0 {name=l350 lab=bias5}
C {lab_pin.sym} 5820 -970 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 5820 -1000 0 1 {name=l352 lab=vss}
C {nfet.sym} 5800 -880 0 0 {name=N137 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 5820 -910 0 1 {name=l353 lab=off_u2}
C {lab_pin.sym} 5780 -880 0 0 {name=l354 lab=not5}
C {lab_pin.sym} 5820 -850 0 1 {name=l355 lab=not4}
C {lab_pin.sym} 5820 -880 0 1 {name=l356 lab=vss}
C {pfet.sym} 6000 -880 0 0 {name=N138 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 6020 -910 0 1 {name=l357 lab=off_u2}
C {lab_pin.sym} 5980 -880 0 0 {name=l358 lab=bias5}
C {lab_pin.sym} 6020 -850 0 1 {name=l359 lab=not4}
C {lab_pin.sym} 6020 -880 0 1 {name=l360 lab=vdd}
C {nfet.sym} 6300 -1000 0 0 {name=N139 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 6320 -1030 0 1 {name=l361 lab=off_u3}
C {lab_pin.sym} 6280 -1000 0 0 {name=l362 lab=bias5}
C {lab_pin.sym} 6320 -970 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 6320 -1000 0 1 {name=l364 lab=vss}
C {nfet.sym} 6300 -880 0 0 {name=N140 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 6320 -910 0 1 {name=l365 lab=off_u3}
C {lab_pin.sym} 6280 -880 0 0 {name=l366 lab=not5}
C {lab_pin.sym} 6320 -850 0 1 {name=l367 lab=either_low}
C {lab_pin.sym} 6320 -880 0 1 {name=l368 lab=vss}
C {pfet.sym} 6500 -880 0 0 {name=N141 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 6520 -910 0 1 {name=l369 lab=off_u3}
C {lab_pin.sym} 6480 -880 0 0 {name=l370 lab=bias5}
C {lab_pin.sym} 6520 -850 0 1 {name=l371 lab=either_low}
C {lab_pin.sym} 6520 -880 0 1 {name=l372 lab=vdd}
C {pfet.sym} 6800 -1000 0 0 {name=N142 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 6820 -1030 0 1 {name=l373 lab=off_u5}
C {lab_pin.sym} 6780 -1000 0 0 {name=l374 lab=bias5}
C {lab_pin.sym} 6820 -970 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 6820 -1000 0 1 {name=l376 lab=vdd}
C {nfet.sym} 6800 -880 0 0 {name=N143 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 6820 -910 0 1 {name=l377 lab=off_u5}
C {lab_pin.sym} 6780 -880 0 0 {name=l378 lab=bias5}
C {lab_pin.sym} 6820 -850 0 1 {name=l379 lab=both_low}
C {lab_pin.sym} 6820 -880 0 1 {name=l380 lab=vss}
C {pfet.sym} 7000 -880 0 0 {name=N144 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 7020 -910 0 1 {name=l381 lab=off_u5}
C {lab_pin.sym} 6980 -880 0 0 {name=l382 lab=not5}
C {lab_pin.sym} 7020 -850 0 1 {name=l383 lab=both_low}
C {lab_pin.sym} 7020 -880 0 1 {name=l384 lab=vdd}
C {pfet.sym} 7300 -1000 0 0 {name=N145 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 7320 -1030 0 1 {name=l385 lab=off_u6}
C {lab_pin.sym} 7280 -1000 0 0 {name=l386 lab=bias5}
C {lab_pin.sym} 7320 -970 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 7320 -1000 0 1 {name=l388 lab=vdd}
C {nfet.sym} 7300 -880 0 0 {name=N146 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 7320 -910 0 1 {name=l389 lab=off_u6}
C {lab_pin.sym} 7280 -880 0 0 {name=l390 lab=bias5}
C {lab_pin.sym} 7320 -850 0 1 {name=l391 lab=not4}
C {lab_pin.sym} 7320 -880 0 1 {name=l392 lab=vss}
C {pfet.sym} 7500 -880 0 0 {name=N147 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 7520 -910 0 1 {name=l393 lab=off_u6}
C {lab_pin.sym} 7480 -880 0 0 {name=l394 lab=not5}
C {lab_pin.sym} 7520 -850 0 1 {name=l395 lab=not4}
C {lab_pin.sym} 7520 -880 0 1 {name=l396 lab=vdd}
C {pfet.sym} 7800 -1000 0 0 {name=N148 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 7820 -1030 0 1 {name=l397 lab=off_u7}
C {lab_pin.sym} 7780 -1000 0 0 {name=l398 lab=bias5}
C {lab_pin.sym} 7820 -970 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 7820 -1000 0 1 {name=l400 lab=vdd}
C {nfet.sym} 7800 -880 0 0 {name=N149 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 7820 -910 0 1 {name=l401 lab=off_u7}
C {lab_pin.sym} 7780 -880 0 0 {name=l402 lab=bias5}
C {lab_pin.sym} 7820 -850 0 1 {name=l403 lab=either_low}
C {lab_pin.sym} 7820 -880 0 1 {name=l404 lab=vss}
C {pfet.sym} 8000 -880 0 0 {name=N150 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 8020 -910 0 1 {name=l405 lab=off_u7}
C {lab_pin.sym} 7980 -880 0 0 {name=l406 lab=not5}
C {lab_pin.sym} 8020 -850 0 1 {name=l407 lab=either_low}
C {lab_pin.sym} 8020 -880 0 1 {name=l408 lab=vdd}
C {nfet.sym} 5800 100 0 0 {name=N53 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 5820 70 0 1 {name=l409 lab=low_a}
C {lab_pin.sym} 5780 100 0 0 {name=l410 lab=iref}
C {lab_pin.sym} 5820 130 0 1 {name=l411 lab=bleed_a}
C {lab_pin.sym} 5820 100 0 1 {name=l412 lab=vss}
C {nfet.sym} 5800 220 0 0 {name=N54 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 5820 190 0 1 {name=l413 lab=bleed_a}
C {lab_pin.sym} 5780 220 0 0 {name=l414 lab=iref}
C {lab_pin.sym} 5820 250 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 5820 220 0 1 {name=l416 lab=vss}
C {nfet.sym} 6000 100 0 0 {name=N55 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 6020 70 0 1 {name=l417 lab=low_b}
C {lab_pin.sym} 5980 100 0 0 {name=l418 lab=iref}
C {lab_pin.sym} 6020 130 0 1 {name=l419 lab=bleed_b}
C {lab_pin.sym} 6020 100 0 1 {name=l420 lab=vss}
C {nfet.sym} 6000 220 0 0 {name=N56 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 6020 190 0 1 {name=l421 lab=bleed_b}
C {lab_pin.sym} 5980 220 0 0 {name=l422 lab=iref}
C {lab_pin.sym} 6020 250 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 6020 220 0 1 {name=l424 lab=vss}
T {2 uA bleed: the cascode stack never floats at code 0} 5890 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=N57 model=nmos_lvt nfin=2 m=5}
C {lab_pin.sym} 20 470 0 1 {name=l425 lab=bref}
C {lab_pin.sym} -20 500 0 0 {name=l426 lab=iref}
C {lab_pin.sym} 20 530 0 1 {name=l427 lab=bref_low}
C {lab_pin.sym} 20 500 0 1 {name=l428 lab=vss}
C {nfet.sym} 0 620 0 0 {name=N58 model=nmos_lvt nfin=2 m=5}
C {lab_pin.sym} 20 590 0 1 {name=l429 lab=bref_low}
C {lab_pin.sym} -20 620 0 0 {name=l430 lab=iref}
C {lab_pin.sym} 20 650 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l432 lab=vss}
T {20 uA copy of iref, 10 fins against the reference diode's 50: its gate never moves, so a code step leaves iref alone} 90 490 0 0 0.2 0.2 {}
C {pfet.sym} 400 380 0 0 {name=N59 model=pmos_lvt nfin=2 m=10}
C {lab_pin.sym} 420 350 0 1 {name=l433 lab=bref_mid}
C {lab_pin.sym} 380 380 0 0 {name=l434 lab=bref}
C {lab_pin.sym} 420 410 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 420 380 0 1 {name=l436 lab=vdd}
C {pfet.sym} 400 500 0 0 {name=N60 model=pmos_lvt nfin=2 m=10}
C {lab_pin.sym} 420 470 0 1 {name=l437 lab=bref}
C {lab_pin.sym} 380 500 0 0 {name=l438 lab=bref}
C {lab_pin.sym} 420 530 0 1 {name=l439 lab=bref_mid}
C {lab_pin.sym} 420 500 0 1 {name=l440 lab=vdd}
T {stacked pmos diode, 2 uA for each 2-fin pair, as in the modulation DAC} 490 370 0 0 0.2 0.2 {}
C {pfet.sym} 800 380 0 0 {name=N61 model=pmos_lvt nfin=2 m=185}
C {lab_pin.sym} 820 350 0 1 {name=l441 lab=bgate_mid}
C {lab_pin.sym} 780 380 0 0 {name=l442 lab=bref}
C {lab_pin.sym} 820 410 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 820 380 0 1 {name=l444 lab=vdd}
C {pfet.sym} 800 500 0 0 {name=N62 model=pmos_lvt nfin=2 m=185}
C {lab_pin.sym} 820 470 0 1 {name=l445 lab=bgate}
C {lab_pin.sym} 780 500 0 0 {name=l446 lab=bref}
C {lab_pin.sym} 820 530 0 1 {name=l447 lab=bgate_mid}
C {lab_pin.sym} 820 500 0 1 {name=l448 lab=vdd}
T {18.5:1 pmos mirror: 370 uA into the gate diode} 890 370 0 0 0.2 0.2 {}
T {gate diode, 8 LSB legs stacked like the legs: 370 uA refills an 8-LSB leg's upper gates (about 6 fC) in about 0.1 ns} 1390 490 0 0 0.2 0.2 {}
C {nfet.sym} 1300 500 0 0 {name=N63 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 1320 470 0 1 {name=l449 lab=bgate}
C {lab_pin.sym} 1280 500 0 0 {name=l450 lab=bgate}
C {lab_pin.sym} 1320 530 0 1 {name=l451 lab=bgate_low}
C {lab_pin.sym} 1320 500 0 1 {name=l452 lab=vss}
C {nfet.sym} 1300 620 0 0 {name=N64 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 1320 590 0 1 {name=l453 lab=bgate_low}
C {lab_pin.sym} 1280 620 0 0 {name=l454 lab=bgate}
C {lab_pin.sym} 1320 650 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 1320 620 0 1 {name=l456 lab=vss}
C {cap.sym} 1800 560 0 0 {name=C1 value=1p}
C {lab_pin.sym} 1800 530 0 1 {name=l457 lab=bgate}
C {lab_pin.sym} 1800 590 0 1 {name=l458 lab=vss}
T {1 pF, and the lower gates of every leg: bgate dips about 0.6% when a unary leg switches on} 1890 550 0 0 0.2 0.2 {}
C {cap.sym} 900 -170 0 0 {name=C2 value=5.6f}
C {lab_pin.sym} 900 -200 0 1 {name=l459 lab=off0}
C {lab_pin.sym} 900 -140 0 1 {name=l460 lab=vss}
C {cap.sym} 1400 -170 0 0 {name=C3 value=5.5f}
C {lab_pin.sym} 1400 -200 0 1 {name=l461 lab=off1}
C {lab_pin.sym} 1400 -140 0 1 {name=l462 lab=vss}
C {cap.sym} 1900 -170 0 0 {name=C4 value=5.4f}
C {lab_pin.sym} 1900 -200 0 1 {name=l463 lab=off2}
C {lab_pin.sym} 1900 -140 0 1 {name=l464 lab=vss}
C {cap.sym} 2400 -170 0 0 {name=C5 value=5f}
C {lab_pin.sym} 2400 -200 0 1 {name=l465 lab=off_u1}
C {lab_pin.sym} 2400 -140 0 1 {name=l466 lab=vss}
C {cap.sym} 2900 -170 0 0 {name=C6 value=6f}
C {lab_pin.sym} 2900 -200 0 1 {name=l467 lab=off_u2}
C {lab_pin.sym} 2900 -140 0 1 {name=l468 lab=vss}
C {cap.sym} 3400 -170 0 0 {name=C7 value=5f}
C {lab_pin.sym} 3400 -200 0 1 {name=l469 lab=off_u3}
C {lab_pin.sym} 3400 -140 0 1 {name=l470 lab=vss}
C {cap.sym} 3900 -170 0 0 {name=C8 value=5f}
C {lab_pin.sym} 3900 -200 0 1 {name=l471 lab=off_u4}
C {lab_pin.sym} 3900 -140 0 1 {name=l472 lab=vss}
C {cap.sym} 4400 -170 0 0 {name=C9 value=5f}
C {lab_pin.sym} 4400 -200 0 1 {name=l473 lab=off_u5}
C {lab_pin.sym} 4400 -140 0 1 {name=l474 lab=vss}
C {cap.sym} 4900 -170 0 0 {name=C10 value=6f}
C {lab_pin.sym} 4900 -200 0 1 {name=l475 lab=off_u6}
C {lab_pin.sym} 4900 -140 0 1 {name=l476 lab=vss}
C {cap.sym} 5400 -170 0 0 {name=C11 value=5f}
C {lab_pin.sym} 5400 -200 0 1 {name=l477 lab=off_u7}
C {lab_pin.sym} 5400 -140 0 1 {name=l478 lab=vss}
