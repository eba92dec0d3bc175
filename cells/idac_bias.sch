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
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=pada}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=vcasc}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=mid_a}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vss}
T {pad cascode, 256 slvt fins: Vds under 0.77 V at 3 mA and 1.35 V, and little pad capacitance at code 0} 90 -310 0 0 0.2 0.2 {}
C {nfet.sym} 0 -180 0 0 {name=N2 model=nmos_lvt nfin=16 m=16}
C {lab_pin.sym} 20 -210 0 1 {name=l17 lab=mid_a}
C {lab_pin.sym} -20 -180 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=low_a}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=vss}
T {second cascode keeps low_a under 0.7 V at code 0} 90 -190 0 0 0.2 0.2 {}
C {nfet.sym} 400 -300 0 0 {name=N3 model=nmos_slvt nfin=16 m=16}
C {lab_pin.sym} 420 -330 0 1 {name=l21 lab=padb}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=vcasc}
C {lab_pin.sym} 420 -270 0 1 {name=l23 lab=mid_b}
C {lab_pin.sym} 420 -300 0 1 {name=l24 lab=vss}
C {nfet.sym} 400 -180 0 0 {name=N4 model=nmos_lvt nfin=16 m=16}
C {lab_pin.sym} 420 -210 0 1 {name=l25 lab=mid_b}
C {lab_pin.sym} 380 -180 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=l27 lab=low_b}
C {lab_pin.sym} 420 -180 0 1 {name=l28 lab=vss}
C {nfet.sym} 800 100 0 0 {name=N5 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 820 70 0 1 {name=l29 lab=low_a}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=gate0}
C {lab_pin.sym} 820 130 0 1 {name=l31 lab=src_a0}
C {lab_pin.sym} 820 100 0 1 {name=l32 lab=vss}
C {nfet.sym} 800 220 0 0 {name=N6 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 820 190 0 1 {name=l33 lab=src_a0}
C {lab_pin.sym} 780 220 0 0 {name=l34 lab=gate0}
C {lab_pin.sym} 820 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l36 lab=vss}
C {nfet.sym} 1000 100 0 0 {name=N7 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 1020 70 0 1 {name=l37 lab=low_b}
C {lab_pin.sym} 980 100 0 0 {name=l38 lab=gate0}
C {lab_pin.sym} 1020 130 0 1 {name=l39 lab=src_b0}
C {lab_pin.sym} 1020 100 0 1 {name=l40 lab=vss}
C {nfet.sym} 1000 220 0 0 {name=N8 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 1020 190 0 1 {name=l41 lab=src_b0}
C {lab_pin.sym} 980 220 0 0 {name=l42 lab=gate0}
C {lab_pin.sym} 1020 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 220 0 1 {name=l44 lab=vss}
C {nfet.sym} 800 -60 0 0 {name=N9 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 820 -90 0 1 {name=l45 lab=bgate}
C {lab_pin.sym} 780 -60 0 0 {name=l46 lab=bias0}
C {lab_pin.sym} 820 -30 0 1 {name=l47 lab=gate0}
C {lab_pin.sym} 820 -60 0 1 {name=l48 lab=vss}
C {nfet.sym} 1000 -60 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1020 -90 0 1 {name=l49 lab=gate0}
C {lab_pin.sym} 980 -60 0 0 {name=l50 lab=bias_n0}
C {lab_pin.sym} 1020 -30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l52 lab=vss}
C {pfet.sym} 800 -400 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 820 -430 0 1 {name=l53 lab=bias_n0}
C {lab_pin.sym} 780 -400 0 0 {name=l54 lab=bias0}
C {lab_pin.sym} 820 -370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l56 lab=vdd}
C {nfet.sym} 800 -280 0 0 {name=N12 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 820 -310 0 1 {name=l57 lab=bias_n0}
C {lab_pin.sym} 780 -280 0 0 {name=l58 lab=bias0}
C {lab_pin.sym} 820 -250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 -280 0 1 {name=l60 lab=vss}
C {nfet.sym} 1300 100 0 0 {name=N13 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1320 70 0 1 {name=l61 lab=low_a}
C {lab_pin.sym} 1280 100 0 0 {name=l62 lab=gate1}
C {lab_pin.sym} 1320 130 0 1 {name=l63 lab=src_a1}
C {lab_pin.sym} 1320 100 0 1 {name=l64 lab=vss}
C {nfet.sym} 1300 220 0 0 {name=N14 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1320 190 0 1 {name=l65 lab=src_a1}
C {lab_pin.sym} 1280 220 0 0 {name=l66 lab=gate1}
C {lab_pin.sym} 1320 250 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l68 lab=vss}
C {nfet.sym} 1500 100 0 0 {name=N15 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1520 70 0 1 {name=l69 lab=low_b}
C {lab_pin.sym} 1480 100 0 0 {name=l70 lab=gate1}
C {lab_pin.sym} 1520 130 0 1 {name=l71 lab=src_b1}
C {lab_pin.sym} 1520 100 0 1 {name=l72 lab=vss}
C {nfet.sym} 1500 220 0 0 {name=N16 model=nmos_lvt nfin=24 m=2}
C {lab_pin.sym} 1520 190 0 1 {name=l73 lab=src_b1}
C {lab_pin.sym} 1480 220 0 0 {name=l74 lab=gate1}
C {lab_pin.sym} 1520 250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 220 0 1 {name=l76 lab=vss}
C {nfet.sym} 1300 -60 0 0 {name=N17 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1320 -90 0 1 {name=l77 lab=bgate}
C {lab_pin.sym} 1280 -60 0 0 {name=l78 lab=bias1}
C {lab_pin.sym} 1320 -30 0 1 {name=l79 lab=gate1}
C {lab_pin.sym} 1320 -60 0 1 {name=l80 lab=vss}
C {nfet.sym} 1500 -60 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1520 -90 0 1 {name=l81 lab=gate1}
C {lab_pin.sym} 1480 -60 0 0 {name=l82 lab=bias_n1}
C {lab_pin.sym} 1520 -30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1520 -60 0 1 {name=l84 lab=vss}
C {pfet.sym} 1300 -400 0 0 {name=N19 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 -430 0 1 {name=l85 lab=bias_n1}
C {lab_pin.sym} 1280 -400 0 0 {name=l86 lab=bias1}
C {lab_pin.sym} 1320 -370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 -400 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1300 -280 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 -310 0 1 {name=l89 lab=bias_n1}
C {lab_pin.sym} 1280 -280 0 0 {name=l90 lab=bias1}
C {lab_pin.sym} 1320 -250 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1320 -280 0 1 {name=l92 lab=vss}
C {nfet.sym} 1800 100 0 0 {name=N21 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 1820 70 0 1 {name=l93 lab=low_a}
C {lab_pin.sym} 1780 100 0 0 {name=l94 lab=gate2}
C {lab_pin.sym} 1820 130 0 1 {name=l95 lab=src_a2}
C {lab_pin.sym} 1820 100 0 1 {name=l96 lab=vss}
C {nfet.sym} 1800 220 0 0 {name=N22 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 1820 190 0 1 {name=l97 lab=src_a2}
C {lab_pin.sym} 1780 220 0 0 {name=l98 lab=gate2}
C {lab_pin.sym} 1820 250 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l100 lab=vss}
C {nfet.sym} 2000 100 0 0 {name=N23 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 2020 70 0 1 {name=l101 lab=low_b}
C {lab_pin.sym} 1980 100 0 0 {name=l102 lab=gate2}
C {lab_pin.sym} 2020 130 0 1 {name=l103 lab=src_b2}
C {lab_pin.sym} 2020 100 0 1 {name=l104 lab=vss}
C {nfet.sym} 2000 220 0 0 {name=N24 model=nmos_lvt nfin=24 m=4}
C {lab_pin.sym} 2020 190 0 1 {name=l105 lab=src_b2}
C {lab_pin.sym} 1980 220 0 0 {name=l106 lab=gate2}
C {lab_pin.sym} 2020 250 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2020 220 0 1 {name=l108 lab=vss}
C {nfet.sym} 1800 -60 0 0 {name=N25 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 1820 -90 0 1 {name=l109 lab=bgate}
C {lab_pin.sym} 1780 -60 0 0 {name=l110 lab=bias2}
C {lab_pin.sym} 1820 -30 0 1 {name=l111 lab=gate2}
C {lab_pin.sym} 1820 -60 0 1 {name=l112 lab=vss}
C {nfet.sym} 2000 -60 0 0 {name=N26 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2020 -90 0 1 {name=l113 lab=gate2}
C {lab_pin.sym} 1980 -60 0 0 {name=l114 lab=bias_n2}
C {lab_pin.sym} 2020 -30 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2020 -60 0 1 {name=l116 lab=vss}
C {pfet.sym} 1800 -400 0 0 {name=N27 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1820 -430 0 1 {name=l117 lab=bias_n2}
C {lab_pin.sym} 1780 -400 0 0 {name=l118 lab=bias2}
C {lab_pin.sym} 1820 -370 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l120 lab=vdd}
C {nfet.sym} 1800 -280 0 0 {name=N28 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1820 -310 0 1 {name=l121 lab=bias_n2}
C {lab_pin.sym} 1780 -280 0 0 {name=l122 lab=bias2}
C {lab_pin.sym} 1820 -250 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1820 -280 0 1 {name=l124 lab=vss}
C {nfet.sym} 2300 100 0 0 {name=N29 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2320 70 0 1 {name=l125 lab=low_a}
C {lab_pin.sym} 2280 100 0 0 {name=l126 lab=gate3}
C {lab_pin.sym} 2320 130 0 1 {name=l127 lab=src_a3}
C {lab_pin.sym} 2320 100 0 1 {name=l128 lab=vss}
C {nfet.sym} 2300 220 0 0 {name=N30 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2320 190 0 1 {name=l129 lab=src_a3}
C {lab_pin.sym} 2280 220 0 0 {name=l130 lab=gate3}
C {lab_pin.sym} 2320 250 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2320 220 0 1 {name=l132 lab=vss}
C {nfet.sym} 2500 100 0 0 {name=N31 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2520 70 0 1 {name=l133 lab=low_b}
C {lab_pin.sym} 2480 100 0 0 {name=l134 lab=gate3}
C {lab_pin.sym} 2520 130 0 1 {name=l135 lab=src_b3}
C {lab_pin.sym} 2520 100 0 1 {name=l136 lab=vss}
C {nfet.sym} 2500 220 0 0 {name=N32 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 2520 190 0 1 {name=l137 lab=src_b3}
C {lab_pin.sym} 2480 220 0 0 {name=l138 lab=gate3}
C {lab_pin.sym} 2520 250 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2520 220 0 1 {name=l140 lab=vss}
C {nfet.sym} 2300 -60 0 0 {name=N33 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 2320 -90 0 1 {name=l141 lab=bgate}
C {lab_pin.sym} 2280 -60 0 0 {name=l142 lab=bias3}
C {lab_pin.sym} 2320 -30 0 1 {name=l143 lab=gate3}
C {lab_pin.sym} 2320 -60 0 1 {name=l144 lab=vss}
C {nfet.sym} 2500 -60 0 0 {name=N34 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 2520 -90 0 1 {name=l145 lab=gate3}
C {lab_pin.sym} 2480 -60 0 0 {name=l146 lab=bias_n3}
C {lab_pin.sym} 2520 -30 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2520 -60 0 1 {name=l148 lab=vss}
C {pfet.sym} 2300 -400 0 0 {name=N35 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2320 -430 0 1 {name=l149 lab=bias_n3}
C {lab_pin.sym} 2280 -400 0 0 {name=l150 lab=bias3}
C {lab_pin.sym} 2320 -370 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2320 -400 0 1 {name=l152 lab=vdd}
C {nfet.sym} 2300 -280 0 0 {name=N36 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2320 -310 0 1 {name=l153 lab=bias_n3}
C {lab_pin.sym} 2280 -280 0 0 {name=l154 lab=bias3}
C {lab_pin.sym} 2320 -250 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2320 -280 0 1 {name=l156 lab=vss}
C {nfet.sym} 2800 100 0 0 {name=N37 model=nmos_lvt nfin=24 m=16}
C {lab_pin.sym} 2820 70 0 1 {name=l157 lab=low_a}
C {lab_pin.sym} 2780 100 0 0 {name=l158 lab=gate4}
C {lab_pin.sym} 2820 130 0 1 {name=l159 lab=src_a4}
C {lab_pin.sym} 2820 100 0 1 {name=l160 lab=vss}
C {nfet.sym} 2800 220 0 0 {name=N38 model=nmos_lvt nfin=24 m=16}
C {lab_pin.sym} 2820 190 0 1 {name=l161 lab=src_a4}
C {lab_pin.sym} 2780 220 0 0 {name=l162 lab=gate4}
C {lab_pin.sym} 2820 250 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2820 220 0 1 {name=l164 lab=vss}
C {nfet.sym} 3000 100 0 0 {name=N39 model=nmos_lvt nfin=24 m=16}
C {lab_pin.sym} 3020 70 0 1 {name=l165 lab=low_b}
C {lab_pin.sym} 2980 100 0 0 {name=l166 lab=gate4}
C {lab_pin.sym} 3020 130 0 1 {name=l167 lab=src_b4}
C {lab_pin.sym} 3020 100 0 1 {name=l168 lab=vss}
C {nfet.sym} 3000 220 0 0 {name=N40 model=nmos_lvt nfin=24 m=16}
C {lab_pin.sym} 3020 190 0 1 {name=l169 lab=src_b4}
C {lab_pin.sym} 2980 220 0 0 {name=l170 lab=gate4}
C {lab_pin.sym} 3020 250 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3020 220 0 1 {name=l172 lab=vss}
C {nfet.sym} 2800 -60 0 0 {name=N41 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 2820 -90 0 1 {name=l173 lab=bgate}
C {lab_pin.sym} 2780 -60 0 0 {name=l174 lab=bias4}
C {lab_pin.sym} 2820 -30 0 1 {name=l175 lab=gate4}
C {lab_pin.sym} 2820 -60 0 1 {name=l176 lab=vss}
C {nfet.sym} 3000 -60 0 0 {name=N42 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 3020 -90 0 1 {name=l177 lab=gate4}
C {lab_pin.sym} 2980 -60 0 0 {name=l178 lab=bias_n4}
C {lab_pin.sym} 3020 -30 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3020 -60 0 1 {name=l180 lab=vss}
C {pfet.sym} 2800 -400 0 0 {name=N43 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2820 -430 0 1 {name=l181 lab=bias_n4}
C {lab_pin.sym} 2780 -400 0 0 {name=l182 lab=bias4}
C {lab_pin.sym} 2820 -370 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2820 -400 0 1 {name=l184 lab=vdd}
C {nfet.sym} 2800 -280 0 0 {name=N44 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2820 -310 0 1 {name=l185 lab=bias_n4}
C {lab_pin.sym} 2780 -280 0 0 {name=l186 lab=bias4}
C {lab_pin.sym} 2820 -250 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2820 -280 0 1 {name=l188 lab=vss}
C {nfet.sym} 3300 100 0 0 {name=N45 model=nmos_lvt nfin=24 m=32}
C {lab_pin.sym} 3320 70 0 1 {name=l189 lab=low_a}
C {lab_pin.sym} 3280 100 0 0 {name=l190 lab=gate5}
C {lab_pin.sym} 3320 130 0 1 {name=l191 lab=src_a5}
C {lab_pin.sym} 3320 100 0 1 {name=l192 lab=vss}
C {nfet.sym} 3300 220 0 0 {name=N46 model=nmos_lvt nfin=24 m=32}
C {lab_pin.sym} 3320 190 0 1 {name=l193 lab=src_a5}
C {lab_pin.sym} 3280 220 0 0 {name=l194 lab=gate5}
C {lab_pin.sym} 3320 250 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3320 220 0 1 {name=l196 lab=vss}
C {nfet.sym} 3500 100 0 0 {name=N47 model=nmos_lvt nfin=24 m=32}
C {lab_pin.sym} 3520 70 0 1 {name=l197 lab=low_b}
C {lab_pin.sym} 3480 100 0 0 {name=l198 lab=gate5}
C {lab_pin.sym} 3520 130 0 1 {name=l199 lab=src_b5}
C {lab_pin.sym} 3520 100 0 1 {name=l200 lab=vss}
C {nfet.sym} 3500 220 0 0 {name=N48 model=nmos_lvt nfin=24 m=32}
C {lab_pin.sym} 3520 190 0 1 {name=l201 lab=src_b5}
C {lab_pin.sym} 3480 220 0 0 {name=l202 lab=gate5}
C {lab_pin.sym} 3520 250 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3520 220 0 1 {name=l204 lab=vss}
C {nfet.sym} 3300 -60 0 0 {name=N49 model=nmos_lvt nfin=32 m=1}
C {lab_pin.sym} 3320 -90 0 1 {name=l205 lab=bgate}
C {lab_pin.sym} 3280 -60 0 0 {name=l206 lab=bias5}
C {lab_pin.sym} 3320 -30 0 1 {name=l207 lab=gate5}
C {lab_pin.sym} 3320 -60 0 1 {name=l208 lab=vss}
C {nfet.sym} 3500 -60 0 0 {name=N50 model=nmos_lvt nfin=32 m=1}
C {lab_pin.sym} 3520 -90 0 1 {name=l209 lab=gate5}
C {lab_pin.sym} 3480 -60 0 0 {name=l210 lab=bias_n5}
C {lab_pin.sym} 3520 -30 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3520 -60 0 1 {name=l212 lab=vss}
C {pfet.sym} 3300 -400 0 0 {name=N51 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 3320 -430 0 1 {name=l213 lab=bias_n5}
C {lab_pin.sym} 3280 -400 0 0 {name=l214 lab=bias5}
C {lab_pin.sym} 3320 -370 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 3320 -400 0 1 {name=l216 lab=vdd}
C {nfet.sym} 3300 -280 0 0 {name=N52 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 3320 -310 0 1 {name=l217 lab=bias_n5}
C {lab_pin.sym} 3280 -280 0 0 {name=l218 lab=bias5}
C {lab_pin.sym} 3320 -250 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 3320 -280 0 1 {name=l220 lab=vss}
T {LSB leg, 24 lvt fins stacked two high on each side: 47.6 uA at the gate diode's density} 890 90 0 0 0.2 0.2 {}
T {pass and pull-down, 1 fin per LSB: every leg's gates charge or discharge in about 0.1 ns} 890 -70 0 0 0.2 0.2 {}
T {1-fin inverter for each bit: it only drives the pull-down's and the clamp's gates, at most 64 fins} 890 -410 0 0 0.2 0.2 {}
C {nfet.sym} 3800 100 0 0 {name=N53 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 3820 70 0 1 {name=l221 lab=low_a}
C {lab_pin.sym} 3780 100 0 0 {name=l222 lab=iref}
C {lab_pin.sym} 3820 130 0 1 {name=l223 lab=bleed_a}
C {lab_pin.sym} 3820 100 0 1 {name=l224 lab=vss}
C {nfet.sym} 3800 220 0 0 {name=N54 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 3820 190 0 1 {name=l225 lab=bleed_a}
C {lab_pin.sym} 3780 220 0 0 {name=l226 lab=iref}
C {lab_pin.sym} 3820 250 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 3820 220 0 1 {name=l228 lab=vss}
C {nfet.sym} 4000 100 0 0 {name=N55 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 4020 70 0 1 {name=l229 lab=low_b}
C {lab_pin.sym} 3980 100 0 0 {name=l230 lab=iref}
C {lab_pin.sym} 4020 130 0 1 {name=l231 lab=bleed_b}
C {lab_pin.sym} 4020 100 0 1 {name=l232 lab=vss}
C {nfet.sym} 4000 220 0 0 {name=N56 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 4020 190 0 1 {name=l233 lab=bleed_b}
C {lab_pin.sym} 3980 220 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 4020 250 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 4020 220 0 1 {name=l236 lab=vss}
T {2 uA bleed: the cascode stack never floats at code 0} 3890 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=N57 model=nmos_lvt nfin=2 m=5}
C {lab_pin.sym} 20 470 0 1 {name=l237 lab=bref}
C {lab_pin.sym} -20 500 0 0 {name=l238 lab=iref}
C {lab_pin.sym} 20 530 0 1 {name=l239 lab=bref_low}
C {lab_pin.sym} 20 500 0 1 {name=l240 lab=vss}
C {nfet.sym} 0 620 0 0 {name=N58 model=nmos_lvt nfin=2 m=5}
C {lab_pin.sym} 20 590 0 1 {name=l241 lab=bref_low}
C {lab_pin.sym} -20 620 0 0 {name=l242 lab=iref}
C {lab_pin.sym} 20 650 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l244 lab=vss}
T {20 uA copy of iref, 10 fins against the reference diode's 50: its gate never moves, so a code step leaves iref alone} 90 490 0 0 0.2 0.2 {}
C {pfet.sym} 400 380 0 0 {name=N59 model=pmos_lvt nfin=2 m=10}
C {lab_pin.sym} 420 350 0 1 {name=l245 lab=bref_mid}
C {lab_pin.sym} 380 380 0 0 {name=l246 lab=bref}
C {lab_pin.sym} 420 410 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 420 380 0 1 {name=l248 lab=vdd}
C {pfet.sym} 400 500 0 0 {name=N60 model=pmos_lvt nfin=2 m=10}
C {lab_pin.sym} 420 470 0 1 {name=l249 lab=bref}
C {lab_pin.sym} 380 500 0 0 {name=l250 lab=bref}
C {lab_pin.sym} 420 530 0 1 {name=l251 lab=bref_mid}
C {lab_pin.sym} 420 500 0 1 {name=l252 lab=vdd}
T {stacked pmos diode, 2 uA for each 2-fin pair, as in the modulation DAC} 490 370 0 0 0.2 0.2 {}
C {pfet.sym} 800 380 0 0 {name=N61 model=pmos_lvt nfin=2 m=185}
C {lab_pin.sym} 820 350 0 1 {name=l253 lab=bgate_mid}
C {lab_pin.sym} 780 380 0 0 {name=l254 lab=bref}
C {lab_pin.sym} 820 410 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 820 380 0 1 {name=l256 lab=vdd}
C {pfet.sym} 800 500 0 0 {name=N62 model=pmos_lvt nfin=2 m=185}
C {lab_pin.sym} 820 470 0 1 {name=l257 lab=bgate}
C {lab_pin.sym} 780 500 0 0 {name=l258 lab=bref}
C {lab_pin.sym} 820 530 0 1 {name=l259 lab=bgate_mid}
C {lab_pin.sym} 820 500 0 1 {name=l260 lab=vdd}
T {18.5:1 pmos mirror: 370 uA into the gate diode} 890 370 0 0 0.2 0.2 {}
C {nfet.sym} 1300 500 0 0 {name=N63 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 1320 470 0 1 {name=l261 lab=bgate}
C {lab_pin.sym} 1280 500 0 0 {name=l262 lab=bgate}
C {lab_pin.sym} 1320 530 0 1 {name=l263 lab=bgate_low}
C {lab_pin.sym} 1320 500 0 1 {name=l264 lab=vss}
C {nfet.sym} 1300 620 0 0 {name=N64 model=nmos_lvt nfin=24 m=8}
C {lab_pin.sym} 1320 590 0 1 {name=l265 lab=bgate_low}
C {lab_pin.sym} 1280 620 0 0 {name=l266 lab=bgate}
C {lab_pin.sym} 1320 650 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1320 620 0 1 {name=l268 lab=vss}
T {gate diode, 8 LSB legs stacked like the legs: 370 uA refills the 32-LSB leg's gates (about 40 fC) in about 0.1 ns} 1390 490 0 0 0.2 0.2 {}
C {cap.sym} 1800 560 0 0 {name=C1 value=1p}
C {lab_pin.sym} 1800 530 0 1 {name=l269 lab=bgate}
C {lab_pin.sym} 1800 590 0 1 {name=l270 lab=vss}
T {1 pF against about 140 fF of the 32-LSB leg's gates: bgate dips about 12% when that leg switches on} 1890 550 0 0 0.2 0.2 {}
C {nfet.sym} 800 340 0 0 {name=N65 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 820 310 0 1 {name=l2000 lab=src_a0}
C {lab_pin.sym} 780 340 0 0 {name=l2001 lab=bias_n0}
C {lab_pin.sym} 820 370 0 1 {name=l2002 lab=vss}
C {lab_pin.sym} 820 340 0 1 {name=l2003 lab=vss}
C {nfet.sym} 1000 340 0 0 {name=N66 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1020 310 0 1 {name=l2004 lab=src_b0}
C {lab_pin.sym} 980 340 0 0 {name=l2005 lab=bias_n0}
C {lab_pin.sym} 1020 370 0 1 {name=l2006 lab=vss}
C {lab_pin.sym} 1020 340 0 1 {name=l2007 lab=vss}
C {nfet.sym} 1300 340 0 0 {name=N67 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1320 310 0 1 {name=l2008 lab=src_a1}
C {lab_pin.sym} 1280 340 0 0 {name=l2009 lab=bias_n1}
C {lab_pin.sym} 1320 370 0 1 {name=l2010 lab=vss}
C {lab_pin.sym} 1320 340 0 1 {name=l2011 lab=vss}
C {nfet.sym} 1500 340 0 0 {name=N68 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1520 310 0 1 {name=l2012 lab=src_b1}
C {lab_pin.sym} 1480 340 0 0 {name=l2013 lab=bias_n1}
C {lab_pin.sym} 1520 370 0 1 {name=l2014 lab=vss}
C {lab_pin.sym} 1520 340 0 1 {name=l2015 lab=vss}
C {nfet.sym} 1800 340 0 0 {name=N69 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 1820 310 0 1 {name=l2016 lab=src_a2}
C {lab_pin.sym} 1780 340 0 0 {name=l2017 lab=bias_n2}
C {lab_pin.sym} 1820 370 0 1 {name=l2018 lab=vss}
C {lab_pin.sym} 1820 340 0 1 {name=l2019 lab=vss}
C {nfet.sym} 2000 340 0 0 {name=N70 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2020 310 0 1 {name=l2020 lab=src_b2}
C {lab_pin.sym} 1980 340 0 0 {name=l2021 lab=bias_n2}
C {lab_pin.sym} 2020 370 0 1 {name=l2022 lab=vss}
C {lab_pin.sym} 2020 340 0 1 {name=l2023 lab=vss}
C {nfet.sym} 2300 340 0 0 {name=N71 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 2320 310 0 1 {name=l2024 lab=src_a3}
C {lab_pin.sym} 2280 340 0 0 {name=l2025 lab=bias_n3}
C {lab_pin.sym} 2320 370 0 1 {name=l2026 lab=vss}
C {lab_pin.sym} 2320 340 0 1 {name=l2027 lab=vss}
C {nfet.sym} 2500 340 0 0 {name=N72 model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} 2520 310 0 1 {name=l2028 lab=src_b3}
C {lab_pin.sym} 2480 340 0 0 {name=l2029 lab=bias_n3}
C {lab_pin.sym} 2520 370 0 1 {name=l2030 lab=vss}
C {lab_pin.sym} 2520 340 0 1 {name=l2031 lab=vss}
C {nfet.sym} 2800 340 0 0 {name=N73 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 2820 310 0 1 {name=l2032 lab=src_a4}
C {lab_pin.sym} 2780 340 0 0 {name=l2033 lab=bias_n4}
C {lab_pin.sym} 2820 370 0 1 {name=l2034 lab=vss}
C {lab_pin.sym} 2820 340 0 1 {name=l2035 lab=vss}
C {nfet.sym} 3000 340 0 0 {name=N74 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 3020 310 0 1 {name=l2036 lab=src_b4}
C {lab_pin.sym} 2980 340 0 0 {name=l2037 lab=bias_n4}
C {lab_pin.sym} 3020 370 0 1 {name=l2038 lab=vss}
C {lab_pin.sym} 3020 340 0 1 {name=l2039 lab=vss}
C {nfet.sym} 3300 340 0 0 {name=N75 model=nmos_lvt nfin=32 m=1}
C {lab_pin.sym} 3320 310 0 1 {name=l2040 lab=src_a5}
C {lab_pin.sym} 3280 340 0 0 {name=l2041 lab=bias_n5}
C {lab_pin.sym} 3320 370 0 1 {name=l2042 lab=vss}
C {lab_pin.sym} 3320 340 0 1 {name=l2043 lab=vss}
C {nfet.sym} 3500 340 0 0 {name=N76 model=nmos_lvt nfin=32 m=1}
C {lab_pin.sym} 3520 310 0 1 {name=l2044 lab=src_b5}
C {lab_pin.sym} 3480 340 0 0 {name=l2045 lab=bias_n5}
C {lab_pin.sym} 3520 370 0 1 {name=l2046 lab=vss}
C {lab_pin.sym} 3520 340 0 1 {name=l2047 lab=vss}
T {clamp, 1 fin per LSB: holds the leg's middle node at ground while the bit is low, so the gate's fall cannot leave it below ground to recover by leakage} 890 330 0 0 0.2 0.2 {}
