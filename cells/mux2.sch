v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 mux, transmission gates} -260 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=sel}
C {opin.sym} -60 -40 0 0 {name=p4 lab=y}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p6 lab=vss}
T {select complement} 80 -230 0 0 0.3 0.3 {}
C {pfet.sym} 120 -120 0 0 {name=N1p model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 140 -150 0 1 {name=l1 lab=sel_b}
C {lab_pin.sym} 100 -120 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 140 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 -120 0 1 {name=l4 lab=vdd}
T {1 fin: a slow sel_b does not overshoot} 240 -132 0 0 0.2 0.2 {}
C {nfet.sym} 120 30 0 0 {name=N1n model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 140 0 0 1 {name=l5 lab=sel_b}
C {lab_pin.sym} 100 30 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 140 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=l8 lab=vss}
T {1 fin: a slow sel_b does not overshoot} 240 18 0 0 0.2 0.2 {}
T {input buffers} 640 -230 0 0 0.3 0.3 {}
C {pfet.sym} 680 -120 0 0 {name=N2p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 -150 0 1 {name=l9 lab=a_b}
C {lab_pin.sym} 660 -120 0 0 {name=l10 lab=a}
C {lab_pin.sym} 700 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 -120 0 1 {name=l12 lab=vdd}
T {2 fins: holds a_b against the gate kick} 800 -132 0 0 0.2 0.2 {}
C {nfet.sym} 680 30 0 0 {name=N2n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 0 0 1 {name=l13 lab=a_b}
C {lab_pin.sym} 660 30 0 0 {name=l14 lab=a}
C {lab_pin.sym} 700 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=vss}
T {2 fins: holds a_b against the gate kick} 800 18 0 0 0.2 0.2 {}
C {pfet.sym} 680 180 0 0 {name=N3p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 150 0 1 {name=l17 lab=b_b}
C {lab_pin.sym} 660 180 0 0 {name=l18 lab=b}
C {lab_pin.sym} 700 210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 700 180 0 1 {name=l20 lab=vdd}
T {2 fins: holds b_b against the gate kick} 800 168 0 0 0.2 0.2 {}
C {nfet.sym} 680 330 0 0 {name=N3n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 300 0 1 {name=l21 lab=b_b}
C {lab_pin.sym} 660 330 0 0 {name=l22 lab=b}
C {lab_pin.sym} 700 360 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 700 330 0 1 {name=l24 lab=vss}
T {2 fins: holds b_b against the gate kick} 800 318 0 0 0.2 0.2 {}
T {transmission gates} 1200 -230 0 0 0.3 0.3 {}
C {nfet.sym} 1240 -120 0 0 {name=N4n model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1260 -150 0 1 {name=l25 lab=y_b}
C {lab_pin.sym} 1220 -120 0 0 {name=l26 lab=sel_b}
C {lab_pin.sym} 1260 -90 0 1 {name=l27 lab=a_b}
C {lab_pin.sym} 1260 -120 0 1 {name=l28 lab=vss}
T {1 fin: a while sel is low, three UI to settle} 1360 -132 0 0 0.2 0.2 {}
C {pfet.sym} 1240 30 0 0 {name=N4p model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1260 0 0 1 {name=l29 lab=y_b}
C {lab_pin.sym} 1220 30 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 1260 60 0 1 {name=l31 lab=a_b}
C {lab_pin.sym} 1260 30 0 1 {name=l32 lab=vdd}
T {1 fin: a while sel is low, three UI to settle} 1360 18 0 0 0.2 0.2 {}
C {nfet.sym} 1240 180 0 0 {name=N5n model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1260 150 0 1 {name=l33 lab=y_b}
C {lab_pin.sym} 1220 180 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 1260 210 0 1 {name=l35 lab=b_b}
C {lab_pin.sym} 1260 180 0 1 {name=l36 lab=vss}
T {1 fin: b while sel is high, three UI to settle} 1360 168 0 0 0.2 0.2 {}
C {pfet.sym} 1240 330 0 0 {name=N5p model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1260 300 0 1 {name=l37 lab=y_b}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=sel_b}
C {lab_pin.sym} 1260 360 0 1 {name=l39 lab=b_b}
C {lab_pin.sym} 1260 330 0 1 {name=l40 lab=vdd}
T {1 fin: b while sel is high, three UI to settle} 1360 318 0 0 0.2 0.2 {}
T {output} 1760 -230 0 0 0.3 0.3 {}
C {pfet.sym} 1800 -120 0 0 {name=N6p model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 -150 0 1 {name=l41 lab=y}
C {lab_pin.sym} 1780 -120 0 0 {name=l42 lab=y_b}
C {lab_pin.sym} 1820 -90 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 -120 0 1 {name=l44 lab=vdd}
T {3 fins: one flop input, and weight on y_b} 1920 -132 0 0 0.2 0.2 {}
C {nfet.sym} 1800 30 0 0 {name=N6n model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 0 0 1 {name=l45 lab=y}
C {lab_pin.sym} 1780 30 0 0 {name=l46 lab=y_b}
C {lab_pin.sym} 1820 60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l48 lab=vss}
T {3 fins: one flop input, and weight on y_b} 1920 18 0 0 0.2 0.2 {}
