v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quarter-rate 4:1 mux, complementary} -260 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=d0}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=d1}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=d2}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=d3}
C {ipin.sym} -200 0 0 0 {name=p5 lab=p0}
C {ipin.sym} -200 40 0 0 {name=p6 lab=p90}
C {ipin.sym} -200 80 0 0 {name=p7 lab=p180}
C {ipin.sym} -200 120 0 0 {name=p8 lab=p270}
C {opin.sym} -60 160 0 0 {name=p9 lab=out}
C {opin.sym} -60 200 0 0 {name=p10 lab=outb}
C {iopin.sym} -200 240 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p12 lab=vss}
T {slot 0 pulses} 80 -230 0 0 0.3 0.3 {}
C {pfet.sym} 120 -120 0 0 {name=N1a model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 140 -150 0 1 {name=l1 lab=open0_up}
C {lab_pin.sym} 100 -120 0 0 {name=l2 lab=p90}
C {lab_pin.sym} 140 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 -120 0 1 {name=l4 lab=vdd}
T {6 fins: two in series drive 4 TG gates} 240 -132 0 0 0.2 0.2 {}
C {pfet.sym} 120 10 0 0 {name=N1b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 140 -20 0 1 {name=l5 lab=open0}
C {lab_pin.sym} 100 10 0 0 {name=l6 lab=p180}
C {lab_pin.sym} 140 40 0 1 {name=l7 lab=open0_up}
C {lab_pin.sym} 140 10 0 1 {name=l8 lab=vdd}
T {6 fins: late phase next to the output} 240 -2 0 0 0.2 0.2 {}
C {nfet.sym} 120 140 0 0 {name=N1c model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 140 110 0 1 {name=l9 lab=open0}
C {lab_pin.sym} 100 140 0 0 {name=l10 lab=p90}
C {lab_pin.sym} 140 170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 140 140 0 1 {name=l12 lab=vss}
T {3 fins: closes the slot alone} 240 128 0 0 0.2 0.2 {}
C {nfet.sym} 120 270 0 0 {name=N1d model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 140 240 0 1 {name=l13 lab=open0}
C {lab_pin.sym} 100 270 0 0 {name=l14 lab=p180}
C {lab_pin.sym} 140 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 270 0 1 {name=l16 lab=vss}
T {3 fins: same as its pair} 240 258 0 0 0.2 0.2 {}
C {pfet.sym} 120 400 0 0 {name=N2a model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 140 370 0 1 {name=l17 lab=open0_b}
C {lab_pin.sym} 100 400 0 0 {name=l18 lab=p0}
C {lab_pin.sym} 140 430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 140 400 0 1 {name=l20 lab=vdd}
T {3 fins: closes the slot alone} 240 388 0 0 0.2 0.2 {}
C {pfet.sym} 120 530 0 0 {name=N2b model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 140 500 0 1 {name=l21 lab=open0_b}
C {lab_pin.sym} 100 530 0 0 {name=l22 lab=p270}
C {lab_pin.sym} 140 560 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 140 530 0 1 {name=l24 lab=vdd}
T {3 fins: same as its pair} 240 518 0 0 0.2 0.2 {}
C {nfet.sym} 120 660 0 0 {name=N2c model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 140 630 0 1 {name=l25 lab=open0_b}
C {lab_pin.sym} 100 660 0 0 {name=l26 lab=p0}
C {lab_pin.sym} 140 690 0 1 {name=l27 lab=open0_down}
C {lab_pin.sym} 140 660 0 1 {name=l28 lab=vss}
T {6 fins: late phase next to the output} 240 648 0 0 0.2 0.2 {}
C {nfet.sym} 120 790 0 0 {name=N2d model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 140 760 0 1 {name=l29 lab=open0_down}
C {lab_pin.sym} 100 790 0 0 {name=l30 lab=p270}
C {lab_pin.sym} 140 820 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 140 790 0 1 {name=l32 lab=vss}
T {6 fins: two in series drive 4 TG gates} 240 778 0 0 0.2 0.2 {}
T {slot 1 pulses} 640 -230 0 0 0.3 0.3 {}
C {pfet.sym} 680 -120 0 0 {name=N3a model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 700 -150 0 1 {name=l33 lab=open1_up}
C {lab_pin.sym} 660 -120 0 0 {name=l34 lab=p180}
C {lab_pin.sym} 700 -90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 -120 0 1 {name=l36 lab=vdd}
T {6 fins: two in series drive 4 TG gates} 800 -132 0 0 0.2 0.2 {}
C {pfet.sym} 680 10 0 0 {name=N3b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 700 -20 0 1 {name=l37 lab=open1}
C {lab_pin.sym} 660 10 0 0 {name=l38 lab=p270}
C {lab_pin.sym} 700 40 0 1 {name=l39 lab=open1_up}
C {lab_pin.sym} 700 10 0 1 {name=l40 lab=vdd}
T {6 fins: late phase next to the output} 800 -2 0 0 0.2 0.2 {}
C {nfet.sym} 680 140 0 0 {name=N3c model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 700 110 0 1 {name=l41 lab=open1}
C {lab_pin.sym} 660 140 0 0 {name=l42 lab=p180}
C {lab_pin.sym} 700 170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 700 140 0 1 {name=l44 lab=vss}
T {3 fins: closes the slot alone} 800 128 0 0 0.2 0.2 {}
C {nfet.sym} 680 270 0 0 {name=N3d model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 700 240 0 1 {name=l45 lab=open1}
C {lab_pin.sym} 660 270 0 0 {name=l46 lab=p270}
C {lab_pin.sym} 700 300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 700 270 0 1 {name=l48 lab=vss}
T {3 fins: same as its pair} 800 258 0 0 0.2 0.2 {}
C {pfet.sym} 680 400 0 0 {name=N4a model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 700 370 0 1 {name=l49 lab=open1_b}
C {lab_pin.sym} 660 400 0 0 {name=l50 lab=p90}
C {lab_pin.sym} 700 430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 700 400 0 1 {name=l52 lab=vdd}
T {3 fins: closes the slot alone} 800 388 0 0 0.2 0.2 {}
C {pfet.sym} 680 530 0 0 {name=N4b model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 700 500 0 1 {name=l53 lab=open1_b}
C {lab_pin.sym} 660 530 0 0 {name=l54 lab=p0}
C {lab_pin.sym} 700 560 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 700 530 0 1 {name=l56 lab=vdd}
T {3 fins: same as its pair} 800 518 0 0 0.2 0.2 {}
C {nfet.sym} 680 660 0 0 {name=N4c model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 700 630 0 1 {name=l57 lab=open1_b}
C {lab_pin.sym} 660 660 0 0 {name=l58 lab=p90}
C {lab_pin.sym} 700 690 0 1 {name=l59 lab=open1_down}
C {lab_pin.sym} 700 660 0 1 {name=l60 lab=vss}
T {6 fins: late phase next to the output} 800 648 0 0 0.2 0.2 {}
C {nfet.sym} 680 790 0 0 {name=N4d model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 700 760 0 1 {name=l61 lab=open1_down}
C {lab_pin.sym} 660 790 0 0 {name=l62 lab=p0}
C {lab_pin.sym} 700 820 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 700 790 0 1 {name=l64 lab=vss}
T {6 fins: two in series drive 4 TG gates} 800 778 0 0 0.2 0.2 {}
T {slot 2 pulses} 1200 -230 0 0 0.3 0.3 {}
C {pfet.sym} 1240 -120 0 0 {name=N5a model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1260 -150 0 1 {name=l65 lab=open2_up}
C {lab_pin.sym} 1220 -120 0 0 {name=l66 lab=p270}
C {lab_pin.sym} 1260 -90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1260 -120 0 1 {name=l68 lab=vdd}
T {6 fins: two in series drive 4 TG gates} 1360 -132 0 0 0.2 0.2 {}
C {pfet.sym} 1240 10 0 0 {name=N5b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1260 -20 0 1 {name=l69 lab=open2}
C {lab_pin.sym} 1220 10 0 0 {name=l70 lab=p0}
C {lab_pin.sym} 1260 40 0 1 {name=l71 lab=open2_up}
C {lab_pin.sym} 1260 10 0 1 {name=l72 lab=vdd}
T {6 fins: late phase next to the output} 1360 -2 0 0 0.2 0.2 {}
C {nfet.sym} 1240 140 0 0 {name=N5c model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1260 110 0 1 {name=l73 lab=open2}
C {lab_pin.sym} 1220 140 0 0 {name=l74 lab=p270}
C {lab_pin.sym} 1260 170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1260 140 0 1 {name=l76 lab=vss}
T {3 fins: closes the slot alone} 1360 128 0 0 0.2 0.2 {}
C {nfet.sym} 1240 270 0 0 {name=N5d model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1260 240 0 1 {name=l77 lab=open2}
C {lab_pin.sym} 1220 270 0 0 {name=l78 lab=p0}
C {lab_pin.sym} 1260 300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1260 270 0 1 {name=l80 lab=vss}
T {3 fins: same as its pair} 1360 258 0 0 0.2 0.2 {}
C {pfet.sym} 1240 400 0 0 {name=N6a model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1260 370 0 1 {name=l81 lab=open2_b}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=p180}
C {lab_pin.sym} 1260 430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 400 0 1 {name=l84 lab=vdd}
T {3 fins: closes the slot alone} 1360 388 0 0 0.2 0.2 {}
C {pfet.sym} 1240 530 0 0 {name=N6b model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1260 500 0 1 {name=l85 lab=open2_b}
C {lab_pin.sym} 1220 530 0 0 {name=l86 lab=p90}
C {lab_pin.sym} 1260 560 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1260 530 0 1 {name=l88 lab=vdd}
T {3 fins: same as its pair} 1360 518 0 0 0.2 0.2 {}
C {nfet.sym} 1240 660 0 0 {name=N6c model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1260 630 0 1 {name=l89 lab=open2_b}
C {lab_pin.sym} 1220 660 0 0 {name=l90 lab=p180}
C {lab_pin.sym} 1260 690 0 1 {name=l91 lab=open2_down}
C {lab_pin.sym} 1260 660 0 1 {name=l92 lab=vss}
T {6 fins: late phase next to the output} 1360 648 0 0 0.2 0.2 {}
C {nfet.sym} 1240 790 0 0 {name=N6d model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1260 760 0 1 {name=l93 lab=open2_down}
C {lab_pin.sym} 1220 790 0 0 {name=l94 lab=p90}
C {lab_pin.sym} 1260 820 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1260 790 0 1 {name=l96 lab=vss}
T {6 fins: two in series drive 4 TG gates} 1360 778 0 0 0.2 0.2 {}
T {slot 3 pulses} 1760 -230 0 0 0.3 0.3 {}
C {pfet.sym} 1800 -120 0 0 {name=N7a model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1820 -150 0 1 {name=l97 lab=open3_up}
C {lab_pin.sym} 1780 -120 0 0 {name=l98 lab=p0}
C {lab_pin.sym} 1820 -90 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 -120 0 1 {name=l100 lab=vdd}
T {6 fins: two in series drive 4 TG gates} 1920 -132 0 0 0.2 0.2 {}
C {pfet.sym} 1800 10 0 0 {name=N7b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1820 -20 0 1 {name=l101 lab=open3}
C {lab_pin.sym} 1780 10 0 0 {name=l102 lab=p90}
C {lab_pin.sym} 1820 40 0 1 {name=l103 lab=open3_up}
C {lab_pin.sym} 1820 10 0 1 {name=l104 lab=vdd}
T {6 fins: late phase next to the output} 1920 -2 0 0 0.2 0.2 {}
C {nfet.sym} 1800 140 0 0 {name=N7c model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 110 0 1 {name=l105 lab=open3}
C {lab_pin.sym} 1780 140 0 0 {name=l106 lab=p0}
C {lab_pin.sym} 1820 170 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 140 0 1 {name=l108 lab=vss}
T {3 fins: closes the slot alone} 1920 128 0 0 0.2 0.2 {}
C {nfet.sym} 1800 270 0 0 {name=N7d model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 240 0 1 {name=l109 lab=open3}
C {lab_pin.sym} 1780 270 0 0 {name=l110 lab=p90}
C {lab_pin.sym} 1820 300 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 270 0 1 {name=l112 lab=vss}
T {3 fins: same as its pair} 1920 258 0 0 0.2 0.2 {}
C {pfet.sym} 1800 400 0 0 {name=N8a model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 370 0 1 {name=l113 lab=open3_b}
C {lab_pin.sym} 1780 400 0 0 {name=l114 lab=p270}
C {lab_pin.sym} 1820 430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 400 0 1 {name=l116 lab=vdd}
T {3 fins: closes the slot alone} 1920 388 0 0 0.2 0.2 {}
C {pfet.sym} 1800 530 0 0 {name=N8b model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 500 0 1 {name=l117 lab=open3_b}
C {lab_pin.sym} 1780 530 0 0 {name=l118 lab=p180}
C {lab_pin.sym} 1820 560 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 530 0 1 {name=l120 lab=vdd}
T {3 fins: same as its pair} 1920 518 0 0 0.2 0.2 {}
C {nfet.sym} 1800 660 0 0 {name=N8c model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1820 630 0 1 {name=l121 lab=open3_b}
C {lab_pin.sym} 1780 660 0 0 {name=l122 lab=p270}
C {lab_pin.sym} 1820 690 0 1 {name=l123 lab=open3_down}
C {lab_pin.sym} 1820 660 0 1 {name=l124 lab=vss}
T {6 fins: late phase next to the output} 1920 648 0 0 0.2 0.2 {}
C {nfet.sym} 1800 790 0 0 {name=N8d model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1820 760 0 1 {name=l125 lab=open3_down}
C {lab_pin.sym} 1780 790 0 0 {name=l126 lab=p180}
C {lab_pin.sym} 1820 820 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1820 790 0 1 {name=l128 lab=vss}
T {6 fins: two in series drive 4 TG gates} 1920 778 0 0 0.2 0.2 {}
T {out slots 0 and 1} 2320 -230 0 0 0.3 0.3 {}
C {pfet.sym} 2360 -120 0 0 {name=N9p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 -150 0 1 {name=l129 lab=mix0}
C {lab_pin.sym} 2340 -120 0 0 {name=l130 lab=d0}
C {lab_pin.sym} 2380 -90 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2380 -120 0 1 {name=l132 lab=vdd}
T {6 fins: drives mix through the TG} 2480 -132 0 0 0.2 0.2 {}
C {nfet.sym} 2360 10 0 0 {name=N9n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 -20 0 1 {name=l133 lab=mix0}
C {lab_pin.sym} 2340 10 0 0 {name=l134 lab=d0}
C {lab_pin.sym} 2380 40 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2380 10 0 1 {name=l136 lab=vss}
T {6 fins: drives mix through the TG} 2480 -2 0 0 0.2 0.2 {}
C {nfet.sym} 2360 140 0 0 {name=N10a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 110 0 1 {name=l137 lab=mix}
C {lab_pin.sym} 2340 140 0 0 {name=l138 lab=open0}
C {lab_pin.sym} 2380 170 0 1 {name=l139 lab=mix0}
C {lab_pin.sym} 2380 140 0 1 {name=l140 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 2480 128 0 0 0.2 0.2 {}
C {pfet.sym} 2360 270 0 0 {name=N10b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 240 0 1 {name=l141 lab=mix}
C {lab_pin.sym} 2340 270 0 0 {name=l142 lab=open0_b}
C {lab_pin.sym} 2380 300 0 1 {name=l143 lab=mix0}
C {lab_pin.sym} 2380 270 0 1 {name=l144 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 2480 258 0 0 0.2 0.2 {}
C {pfet.sym} 2360 400 0 0 {name=N11p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 370 0 1 {name=l145 lab=mix1}
C {lab_pin.sym} 2340 400 0 0 {name=l146 lab=d1}
C {lab_pin.sym} 2380 430 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2380 400 0 1 {name=l148 lab=vdd}
T {6 fins: drives mix through the TG} 2480 388 0 0 0.2 0.2 {}
C {nfet.sym} 2360 530 0 0 {name=N11n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 500 0 1 {name=l149 lab=mix1}
C {lab_pin.sym} 2340 530 0 0 {name=l150 lab=d1}
C {lab_pin.sym} 2380 560 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2380 530 0 1 {name=l152 lab=vss}
T {6 fins: drives mix through the TG} 2480 518 0 0 0.2 0.2 {}
C {nfet.sym} 2360 660 0 0 {name=N12a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 630 0 1 {name=l153 lab=mix}
C {lab_pin.sym} 2340 660 0 0 {name=l154 lab=open1}
C {lab_pin.sym} 2380 690 0 1 {name=l155 lab=mix1}
C {lab_pin.sym} 2380 660 0 1 {name=l156 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 2480 648 0 0 0.2 0.2 {}
C {pfet.sym} 2360 790 0 0 {name=N12b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2380 760 0 1 {name=l157 lab=mix}
C {lab_pin.sym} 2340 790 0 0 {name=l158 lab=open1_b}
C {lab_pin.sym} 2380 820 0 1 {name=l159 lab=mix1}
C {lab_pin.sym} 2380 790 0 1 {name=l160 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 2480 778 0 0 0.2 0.2 {}
T {out slots 2 and 3} 2880 -230 0 0 0.3 0.3 {}
C {pfet.sym} 2920 -120 0 0 {name=N13p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 -150 0 1 {name=l161 lab=mix2}
C {lab_pin.sym} 2900 -120 0 0 {name=l162 lab=d2}
C {lab_pin.sym} 2940 -90 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2940 -120 0 1 {name=l164 lab=vdd}
T {6 fins: drives mix through the TG} 3040 -132 0 0 0.2 0.2 {}
C {nfet.sym} 2920 10 0 0 {name=N13n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 -20 0 1 {name=l165 lab=mix2}
C {lab_pin.sym} 2900 10 0 0 {name=l166 lab=d2}
C {lab_pin.sym} 2940 40 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2940 10 0 1 {name=l168 lab=vss}
T {6 fins: drives mix through the TG} 3040 -2 0 0 0.2 0.2 {}
C {nfet.sym} 2920 140 0 0 {name=N14a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 110 0 1 {name=l169 lab=mix}
C {lab_pin.sym} 2900 140 0 0 {name=l170 lab=open2}
C {lab_pin.sym} 2940 170 0 1 {name=l171 lab=mix2}
C {lab_pin.sym} 2940 140 0 1 {name=l172 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 3040 128 0 0 0.2 0.2 {}
C {pfet.sym} 2920 270 0 0 {name=N14b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 240 0 1 {name=l173 lab=mix}
C {lab_pin.sym} 2900 270 0 0 {name=l174 lab=open2_b}
C {lab_pin.sym} 2940 300 0 1 {name=l175 lab=mix2}
C {lab_pin.sym} 2940 270 0 1 {name=l176 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 3040 258 0 0 0.2 0.2 {}
C {pfet.sym} 2920 400 0 0 {name=N15p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 370 0 1 {name=l177 lab=mix3}
C {lab_pin.sym} 2900 400 0 0 {name=l178 lab=d3}
C {lab_pin.sym} 2940 430 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2940 400 0 1 {name=l180 lab=vdd}
T {6 fins: drives mix through the TG} 3040 388 0 0 0.2 0.2 {}
C {nfet.sym} 2920 530 0 0 {name=N15n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 500 0 1 {name=l181 lab=mix3}
C {lab_pin.sym} 2900 530 0 0 {name=l182 lab=d3}
C {lab_pin.sym} 2940 560 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2940 530 0 1 {name=l184 lab=vss}
T {6 fins: drives mix through the TG} 3040 518 0 0 0.2 0.2 {}
C {nfet.sym} 2920 660 0 0 {name=N16a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 630 0 1 {name=l185 lab=mix}
C {lab_pin.sym} 2900 660 0 0 {name=l186 lab=open3}
C {lab_pin.sym} 2940 690 0 1 {name=l187 lab=mix3}
C {lab_pin.sym} 2940 660 0 1 {name=l188 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 3040 648 0 0 0.2 0.2 {}
C {pfet.sym} 2920 790 0 0 {name=N16b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2940 760 0 1 {name=l189 lab=mix}
C {lab_pin.sym} 2900 790 0 0 {name=l190 lab=open3_b}
C {lab_pin.sym} 2940 820 0 1 {name=l191 lab=mix3}
C {lab_pin.sym} 2940 790 0 1 {name=l192 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 3040 778 0 0 0.2 0.2 {}
T {out driver} 3440 -230 0 0 0.3 0.3 {}
C {pfet.sym} 3480 -120 0 0 {name=N17p model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 3500 -150 0 1 {name=l193 lab=out}
C {lab_pin.sym} 3460 -120 0 0 {name=l194 lab=mix}
C {lab_pin.sym} 3500 -90 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 3500 -120 0 1 {name=l196 lab=vdd}
T {16 fins: 14 ps edge into 10 fF} 3600 -132 0 0 0.2 0.2 {}
C {nfet.sym} 3480 10 0 0 {name=N17n model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 3500 -20 0 1 {name=l197 lab=out}
C {lab_pin.sym} 3460 10 0 0 {name=l198 lab=mix}
C {lab_pin.sym} 3500 40 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3500 10 0 1 {name=l200 lab=vss}
T {16 fins: same as pull-up} 3600 -2 0 0 0.2 0.2 {}
T {outb slots 0 and 1} 4000 -230 0 0 0.3 0.3 {}
C {pfet.sym} 4040 -120 0 0 {name=N18p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4060 -150 0 1 {name=l201 lab=d0_b}
C {lab_pin.sym} 4020 -120 0 0 {name=l202 lab=d0}
C {lab_pin.sym} 4060 -90 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 4060 -120 0 1 {name=l204 lab=vdd}
T {2 fins: data settles a UI before its slot} 4160 -132 0 0 0.2 0.2 {}
C {nfet.sym} 4040 10 0 0 {name=N18n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4060 -20 0 1 {name=l205 lab=d0_b}
C {lab_pin.sym} 4020 10 0 0 {name=l206 lab=d0}
C {lab_pin.sym} 4060 40 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4060 10 0 1 {name=l208 lab=vss}
T {2 fins: data settles a UI before its slot} 4160 -2 0 0 0.2 0.2 {}
C {pfet.sym} 4040 140 0 0 {name=N19p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 110 0 1 {name=l209 lab=mixb0}
C {lab_pin.sym} 4020 140 0 0 {name=l210 lab=d0_b}
C {lab_pin.sym} 4060 170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4060 140 0 1 {name=l212 lab=vdd}
T {6 fins: drives mixb through the TG} 4160 128 0 0 0.2 0.2 {}
C {nfet.sym} 4040 270 0 0 {name=N19n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 240 0 1 {name=l213 lab=mixb0}
C {lab_pin.sym} 4020 270 0 0 {name=l214 lab=d0_b}
C {lab_pin.sym} 4060 300 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4060 270 0 1 {name=l216 lab=vss}
T {6 fins: drives mixb through the TG} 4160 258 0 0 0.2 0.2 {}
C {nfet.sym} 4040 400 0 0 {name=N20a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 370 0 1 {name=l217 lab=mixb}
C {lab_pin.sym} 4020 400 0 0 {name=l218 lab=open0}
C {lab_pin.sym} 4060 430 0 1 {name=l219 lab=mixb0}
C {lab_pin.sym} 4060 400 0 1 {name=l220 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 4160 388 0 0 0.2 0.2 {}
C {pfet.sym} 4040 530 0 0 {name=N20b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 500 0 1 {name=l221 lab=mixb}
C {lab_pin.sym} 4020 530 0 0 {name=l222 lab=open0_b}
C {lab_pin.sym} 4060 560 0 1 {name=l223 lab=mixb0}
C {lab_pin.sym} 4060 530 0 1 {name=l224 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 4160 518 0 0 0.2 0.2 {}
C {pfet.sym} 4040 660 0 0 {name=N21p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4060 630 0 1 {name=l225 lab=d1_b}
C {lab_pin.sym} 4020 660 0 0 {name=l226 lab=d1}
C {lab_pin.sym} 4060 690 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4060 660 0 1 {name=l228 lab=vdd}
T {2 fins: data settles a UI before its slot} 4160 648 0 0 0.2 0.2 {}
C {nfet.sym} 4040 790 0 0 {name=N21n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4060 760 0 1 {name=l229 lab=d1_b}
C {lab_pin.sym} 4020 790 0 0 {name=l230 lab=d1}
C {lab_pin.sym} 4060 820 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4060 790 0 1 {name=l232 lab=vss}
T {2 fins: data settles a UI before its slot} 4160 778 0 0 0.2 0.2 {}
C {pfet.sym} 4040 920 0 0 {name=N22p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 890 0 1 {name=l233 lab=mixb1}
C {lab_pin.sym} 4020 920 0 0 {name=l234 lab=d1_b}
C {lab_pin.sym} 4060 950 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 4060 920 0 1 {name=l236 lab=vdd}
T {6 fins: drives mixb through the TG} 4160 908 0 0 0.2 0.2 {}
C {nfet.sym} 4040 1050 0 0 {name=N22n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 1020 0 1 {name=l237 lab=mixb1}
C {lab_pin.sym} 4020 1050 0 0 {name=l238 lab=d1_b}
C {lab_pin.sym} 4060 1080 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 4060 1050 0 1 {name=l240 lab=vss}
T {6 fins: drives mixb through the TG} 4160 1038 0 0 0.2 0.2 {}
C {nfet.sym} 4040 1180 0 0 {name=N23a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 1150 0 1 {name=l241 lab=mixb}
C {lab_pin.sym} 4020 1180 0 0 {name=l242 lab=open1}
C {lab_pin.sym} 4060 1210 0 1 {name=l243 lab=mixb1}
C {lab_pin.sym} 4060 1180 0 1 {name=l244 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 4160 1168 0 0 0.2 0.2 {}
C {pfet.sym} 4040 1310 0 0 {name=N23b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4060 1280 0 1 {name=l245 lab=mixb}
C {lab_pin.sym} 4020 1310 0 0 {name=l246 lab=open1_b}
C {lab_pin.sym} 4060 1340 0 1 {name=l247 lab=mixb1}
C {lab_pin.sym} 4060 1310 0 1 {name=l248 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 4160 1298 0 0 0.2 0.2 {}
T {outb slots 2 and 3} 4560 -230 0 0 0.3 0.3 {}
C {pfet.sym} 4600 -120 0 0 {name=N24p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4620 -150 0 1 {name=l249 lab=d2_b}
C {lab_pin.sym} 4580 -120 0 0 {name=l250 lab=d2}
C {lab_pin.sym} 4620 -90 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 4620 -120 0 1 {name=l252 lab=vdd}
T {2 fins: data settles a UI before its slot} 4720 -132 0 0 0.2 0.2 {}
C {nfet.sym} 4600 10 0 0 {name=N24n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4620 -20 0 1 {name=l253 lab=d2_b}
C {lab_pin.sym} 4580 10 0 0 {name=l254 lab=d2}
C {lab_pin.sym} 4620 40 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 4620 10 0 1 {name=l256 lab=vss}
T {2 fins: data settles a UI before its slot} 4720 -2 0 0 0.2 0.2 {}
C {pfet.sym} 4600 140 0 0 {name=N25p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 110 0 1 {name=l257 lab=mixb2}
C {lab_pin.sym} 4580 140 0 0 {name=l258 lab=d2_b}
C {lab_pin.sym} 4620 170 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 4620 140 0 1 {name=l260 lab=vdd}
T {6 fins: drives mixb through the TG} 4720 128 0 0 0.2 0.2 {}
C {nfet.sym} 4600 270 0 0 {name=N25n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 240 0 1 {name=l261 lab=mixb2}
C {lab_pin.sym} 4580 270 0 0 {name=l262 lab=d2_b}
C {lab_pin.sym} 4620 300 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 4620 270 0 1 {name=l264 lab=vss}
T {6 fins: drives mixb through the TG} 4720 258 0 0 0.2 0.2 {}
C {nfet.sym} 4600 400 0 0 {name=N26a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 370 0 1 {name=l265 lab=mixb}
C {lab_pin.sym} 4580 400 0 0 {name=l266 lab=open2}
C {lab_pin.sym} 4620 430 0 1 {name=l267 lab=mixb2}
C {lab_pin.sym} 4620 400 0 1 {name=l268 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 4720 388 0 0 0.2 0.2 {}
C {pfet.sym} 4600 530 0 0 {name=N26b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 500 0 1 {name=l269 lab=mixb}
C {lab_pin.sym} 4580 530 0 0 {name=l270 lab=open2_b}
C {lab_pin.sym} 4620 560 0 1 {name=l271 lab=mixb2}
C {lab_pin.sym} 4620 530 0 1 {name=l272 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 4720 518 0 0 0.2 0.2 {}
C {pfet.sym} 4600 660 0 0 {name=N27p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4620 630 0 1 {name=l273 lab=d3_b}
C {lab_pin.sym} 4580 660 0 0 {name=l274 lab=d3}
C {lab_pin.sym} 4620 690 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 4620 660 0 1 {name=l276 lab=vdd}
T {2 fins: data settles a UI before its slot} 4720 648 0 0 0.2 0.2 {}
C {nfet.sym} 4600 790 0 0 {name=N27n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 4620 760 0 1 {name=l277 lab=d3_b}
C {lab_pin.sym} 4580 790 0 0 {name=l278 lab=d3}
C {lab_pin.sym} 4620 820 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 4620 790 0 1 {name=l280 lab=vss}
T {2 fins: data settles a UI before its slot} 4720 778 0 0 0.2 0.2 {}
C {pfet.sym} 4600 920 0 0 {name=N28p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 890 0 1 {name=l281 lab=mixb3}
C {lab_pin.sym} 4580 920 0 0 {name=l282 lab=d3_b}
C {lab_pin.sym} 4620 950 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 4620 920 0 1 {name=l284 lab=vdd}
T {6 fins: drives mixb through the TG} 4720 908 0 0 0.2 0.2 {}
C {nfet.sym} 4600 1050 0 0 {name=N28n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 1020 0 1 {name=l285 lab=mixb3}
C {lab_pin.sym} 4580 1050 0 0 {name=l286 lab=d3_b}
C {lab_pin.sym} 4620 1080 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 4620 1050 0 1 {name=l288 lab=vss}
T {6 fins: drives mixb through the TG} 4720 1038 0 0 0.2 0.2 {}
C {nfet.sym} 4600 1180 0 0 {name=N29a model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 1150 0 1 {name=l289 lab=mixb}
C {lab_pin.sym} 4580 1180 0 0 {name=l290 lab=open3}
C {lab_pin.sym} 4620 1210 0 1 {name=l291 lab=mixb3}
C {lab_pin.sym} 4620 1180 0 1 {name=l292 lab=vss}
T {6 fins: 0.5 ps data-dependent jitter} 4720 1168 0 0 0.2 0.2 {}
C {pfet.sym} 4600 1310 0 0 {name=N29b model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} 4620 1280 0 1 {name=l293 lab=mixb}
C {lab_pin.sym} 4580 1310 0 0 {name=l294 lab=open3_b}
C {lab_pin.sym} 4620 1340 0 1 {name=l295 lab=mixb3}
C {lab_pin.sym} 4620 1310 0 1 {name=l296 lab=vdd}
T {6 fins: 0.5 ps data-dependent jitter} 4720 1298 0 0 0.2 0.2 {}
T {outb driver} 5120 -230 0 0 0.3 0.3 {}
C {pfet.sym} 5160 -120 0 0 {name=N30p model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 5180 -150 0 1 {name=l297 lab=outb}
C {lab_pin.sym} 5140 -120 0 0 {name=l298 lab=mixb}
C {lab_pin.sym} 5180 -90 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 5180 -120 0 1 {name=l300 lab=vdd}
T {16 fins: 14 ps edge into 10 fF} 5280 -132 0 0 0.2 0.2 {}
C {nfet.sym} 5160 10 0 0 {name=N30n model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 5180 -20 0 1 {name=l301 lab=outb}
C {lab_pin.sym} 5140 10 0 0 {name=l302 lab=mixb}
C {lab_pin.sym} 5180 40 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 5180 10 0 1 {name=l304 lab=vss}
T {16 fins: same as pull-up} 5280 -2 0 0 0.2 0.2 {}
