v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=an}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=sel}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {one slice for each of mult segments} -400 -560 0 0 0.3 0.3 {}
T {every input drives one inverter, so main and post load the serializer alike at any tap code} -400 -520 0 0 0.2 0.2 {}
C {pfet.sym} 0 -400 0 0 {name=N1 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 20 -430 0 1 {name=l10 lab=sel_n}
C {lab_pin.sym} -20 -400 0 0 {name=l11 lab=sel}
C {lab_pin.sym} 20 -370 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l13 lab=vdd}
C {nfet.sym} 0 -280 0 0 {name=N2 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 20 -310 0 1 {name=l14 lab=sel_n}
C {lab_pin.sym} -20 -280 0 0 {name=l15 lab=sel}
C {lab_pin.sym} 20 -250 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 -280 0 1 {name=l17 lab=vss}
C {nfet.sym} 300 -400 0 0 {name=N3 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 320 -430 0 1 {name=l18 lab=mux_p}
C {lab_pin.sym} 280 -400 0 0 {name=l19 lab=sel_n}
C {lab_pin.sym} 320 -370 0 1 {name=l20 lab=ap_b}
C {lab_pin.sym} 320 -400 0 1 {name=l21 lab=vss}
T {pass gate for a} 390 -410 0 0 0.2 0.2 {}
C {pfet.sym} 300 -280 0 0 {name=N4 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 320 -310 0 1 {name=l22 lab=mux_p}
C {lab_pin.sym} 280 -280 0 0 {name=l23 lab=sel}
C {lab_pin.sym} 320 -250 0 1 {name=l24 lab=ap_b}
C {lab_pin.sym} 320 -280 0 1 {name=l25 lab=vdd}
C {nfet.sym} 550 -400 0 0 {name=N5 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 570 -430 0 1 {name=l26 lab=mux_p}
C {lab_pin.sym} 530 -400 0 0 {name=l27 lab=sel}
C {lab_pin.sym} 570 -370 0 1 {name=l28 lab=bp_b}
C {lab_pin.sym} 570 -400 0 1 {name=l29 lab=vss}
T {pass gate for b} 640 -410 0 0 0.2 0.2 {}
C {pfet.sym} 550 -280 0 0 {name=N6 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 570 -310 0 1 {name=l30 lab=mux_p}
C {lab_pin.sym} 530 -280 0 0 {name=l31 lab=sel_n}
C {lab_pin.sym} 570 -250 0 1 {name=l32 lab=bp_b}
C {lab_pin.sym} 570 -280 0 1 {name=l33 lab=vdd}
C {pfet.sym} 850 -400 0 0 {name=N7 model=pmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 870 -430 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 830 -400 0 0 {name=l35 lab=mux_p}
C {lab_pin.sym} 870 -370 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 870 -400 0 1 {name=l37 lab=vdd}
C {nfet.sym} 850 -280 0 0 {name=N8 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 870 -310 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 830 -280 0 0 {name=l39 lab=mux_p}
C {lab_pin.sym} 870 -250 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 870 -280 0 1 {name=l41 lab=vss}
C {nfet.sym} 1200 -400 0 0 {name=N9 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1220 -430 0 1 {name=l42 lab=mux_n}
C {lab_pin.sym} 1180 -400 0 0 {name=l43 lab=sel_n}
C {lab_pin.sym} 1220 -370 0 1 {name=l44 lab=an_b}
C {lab_pin.sym} 1220 -400 0 1 {name=l45 lab=vss}
C {pfet.sym} 1200 -280 0 0 {name=N10 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1220 -310 0 1 {name=l46 lab=mux_n}
C {lab_pin.sym} 1180 -280 0 0 {name=l47 lab=sel}
C {lab_pin.sym} 1220 -250 0 1 {name=l48 lab=an_b}
C {lab_pin.sym} 1220 -280 0 1 {name=l49 lab=vdd}
C {nfet.sym} 1450 -400 0 0 {name=N11 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1470 -430 0 1 {name=l50 lab=mux_n}
C {lab_pin.sym} 1430 -400 0 0 {name=l51 lab=sel}
C {lab_pin.sym} 1470 -370 0 1 {name=l52 lab=bn_b}
C {lab_pin.sym} 1470 -400 0 1 {name=l53 lab=vss}
C {pfet.sym} 1450 -280 0 0 {name=N12 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1470 -310 0 1 {name=l54 lab=mux_n}
C {lab_pin.sym} 1430 -280 0 0 {name=l55 lab=sel_n}
C {lab_pin.sym} 1470 -250 0 1 {name=l56 lab=bn_b}
C {lab_pin.sym} 1470 -280 0 1 {name=l57 lab=vdd}
C {pfet.sym} 1750 -400 0 0 {name=N13 model=pmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 1770 -430 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 1730 -400 0 0 {name=l59 lab=mux_n}
C {lab_pin.sym} 1770 -370 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1770 -400 0 1 {name=l61 lab=vdd}
C {nfet.sym} 1750 -280 0 0 {name=N14 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 1770 -310 0 1 {name=l62 lab=outn}
C {lab_pin.sym} 1730 -280 0 0 {name=l63 lab=mux_n}
C {lab_pin.sym} 1770 -250 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1770 -280 0 1 {name=l65 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=N15 model=pmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 20 -130 0 1 {name=l66 lab=ap_b}
C {lab_pin.sym} -20 -100 0 0 {name=l67 lab=ap}
C {lab_pin.sym} 20 -70 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l69 lab=vdd}
C {nfet.sym} 0 20 0 0 {name=N16 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 20 -10 0 1 {name=l70 lab=ap_b}
C {lab_pin.sym} -20 20 0 0 {name=l71 lab=ap}
C {lab_pin.sym} 20 50 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l73 lab=vss}
C {pfet.sym} 300 -100 0 0 {name=N17 model=pmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 320 -130 0 1 {name=l74 lab=an_b}
C {lab_pin.sym} 280 -100 0 0 {name=l75 lab=an}
C {lab_pin.sym} 320 -70 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l77 lab=vdd}
C {nfet.sym} 300 20 0 0 {name=N18 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 320 -10 0 1 {name=l78 lab=an_b}
C {lab_pin.sym} 280 20 0 0 {name=l79 lab=an}
C {lab_pin.sym} 320 50 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 320 20 0 1 {name=l81 lab=vss}
C {pfet.sym} 600 -100 0 0 {name=N19 model=pmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 620 -130 0 1 {name=l82 lab=bp_b}
C {lab_pin.sym} 580 -100 0 0 {name=l83 lab=bp}
C {lab_pin.sym} 620 -70 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l85 lab=vdd}
C {nfet.sym} 600 20 0 0 {name=N20 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 620 -10 0 1 {name=l86 lab=bp_b}
C {lab_pin.sym} 580 20 0 0 {name=l87 lab=bp}
C {lab_pin.sym} 620 50 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 620 20 0 1 {name=l89 lab=vss}
C {pfet.sym} 900 -100 0 0 {name=N21 model=pmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 920 -130 0 1 {name=l90 lab=bn_b}
C {lab_pin.sym} 880 -100 0 0 {name=l91 lab=bn}
C {lab_pin.sym} 920 -70 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l93 lab=vdd}
C {nfet.sym} 900 20 0 0 {name=N22 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 920 -10 0 1 {name=l94 lab=bn_b}
C {lab_pin.sym} 880 20 0 0 {name=l95 lab=bn}
C {lab_pin.sym} 920 50 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 920 20 0 1 {name=l97 lab=vss}
T {input inverters, 2 fins: a post-code load that lands on a data edge kicked a 1-fin inverter's output 24 mV over VDD through the pass gate} 0 -180 0 0 0.2 0.2 {}
T {pass gates, 1 fin: each drives only the mux node and one 2-fin output inverter} 300 -480 0 0 0.2 0.2 {}
T {output inverter, 2 fins: one predriver input of 8 slvt fins, whose tail kicks it at every edge} 850 -480 0 0 0.2 0.2 {}
T {select inverter, 1 fin: the select is static} 0 -480 0 0 0.2 0.2 {}
