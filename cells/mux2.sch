v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 mux, static} -260 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=sel}
C {opin.sym} -60 -40 0 0 {name=p4 lab=y}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p6 lab=vss}
T {select complement} 80 -230 0 0 0.3 0.3 {}
C {pfet.sym} 120 -120 0 0 {name=N1p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 140 -150 0 1 {name=l1 lab=sel_b}
C {lab_pin.sym} 100 -120 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 140 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 -120 0 1 {name=l4 lab=vdd}
T {2 fins: two gate pairs} 240 -132 0 0 0.2 0.2 {}
C {nfet.sym} 120 30 0 0 {name=N1n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 140 0 0 1 {name=l5 lab=sel_b}
C {lab_pin.sym} 100 30 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 140 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=l8 lab=vss}
T {2 fins: two gate pairs} 240 18 0 0 0.2 0.2 {}
T {and-or-invert} 640 -230 0 0 0.3 0.3 {}
C {pfet.sym} 680 -120 0 0 {name=N2a model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 -150 0 1 {name=l9 lab=pull_up}
C {lab_pin.sym} 660 -120 0 0 {name=l10 lab=a}
C {lab_pin.sym} 700 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 -120 0 1 {name=l12 lab=vdd}
T {2 fins: three UI to settle} 800 -132 0 0 0.2 0.2 {}
C {pfet.sym} 680 30 0 0 {name=N2b model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 0 0 1 {name=l13 lab=pull_up}
C {lab_pin.sym} 660 30 0 0 {name=l14 lab=sel_b}
C {lab_pin.sym} 700 60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=vdd}
T {2 fins: three UI to settle} 800 18 0 0 0.2 0.2 {}
C {pfet.sym} 680 180 0 0 {name=N2c model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 150 0 1 {name=l17 lab=y_b}
C {lab_pin.sym} 660 180 0 0 {name=l18 lab=b}
C {lab_pin.sym} 700 210 0 1 {name=l19 lab=pull_up}
C {lab_pin.sym} 700 180 0 1 {name=l20 lab=vdd}
T {2 fins: three UI to settle} 800 168 0 0 0.2 0.2 {}
C {pfet.sym} 680 330 0 0 {name=N2d model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 300 0 1 {name=l21 lab=y_b}
C {lab_pin.sym} 660 330 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 700 360 0 1 {name=l23 lab=pull_up}
C {lab_pin.sym} 700 330 0 1 {name=l24 lab=vdd}
T {2 fins: three UI to settle} 800 318 0 0 0.2 0.2 {}
C {nfet.sym} 680 480 0 0 {name=N3a model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 450 0 1 {name=l25 lab=y_b}
C {lab_pin.sym} 660 480 0 0 {name=l26 lab=a}
C {lab_pin.sym} 700 510 0 1 {name=l27 lab=pass_a}
C {lab_pin.sym} 700 480 0 1 {name=l28 lab=vss}
T {2 fins: three UI to settle} 800 468 0 0 0.2 0.2 {}
C {nfet.sym} 680 630 0 0 {name=N3b model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 600 0 1 {name=l29 lab=pass_a}
C {lab_pin.sym} 660 630 0 0 {name=l30 lab=sel_b}
C {lab_pin.sym} 700 660 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 700 630 0 1 {name=l32 lab=vss}
T {2 fins: three UI to settle} 800 618 0 0 0.2 0.2 {}
C {nfet.sym} 680 780 0 0 {name=N3c model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 750 0 1 {name=l33 lab=y_b}
C {lab_pin.sym} 660 780 0 0 {name=l34 lab=b}
C {lab_pin.sym} 700 810 0 1 {name=l35 lab=pass_b}
C {lab_pin.sym} 700 780 0 1 {name=l36 lab=vss}
T {2 fins: three UI to settle} 800 768 0 0 0.2 0.2 {}
C {nfet.sym} 680 930 0 0 {name=N3d model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 900 0 1 {name=l37 lab=pass_b}
C {lab_pin.sym} 660 930 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 700 960 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 700 930 0 1 {name=l40 lab=vss}
T {2 fins: three UI to settle} 800 918 0 0 0.2 0.2 {}
T {output} 1200 -230 0 0 0.3 0.3 {}
C {pfet.sym} 1240 -120 0 0 {name=N4p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1260 -150 0 1 {name=l41 lab=y}
C {lab_pin.sym} 1220 -120 0 0 {name=l42 lab=y_b}
C {lab_pin.sym} 1260 -90 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1260 -120 0 1 {name=l44 lab=vdd}
T {2 fins: one flop input} 1360 -132 0 0 0.2 0.2 {}
C {nfet.sym} 1240 30 0 0 {name=N4n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1260 0 0 1 {name=l45 lab=y}
C {lab_pin.sym} 1220 30 0 0 {name=l46 lab=y_b}
C {lab_pin.sym} 1260 60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1260 30 0 1 {name=l48 lab=vss}
T {2 fins: one flop input} 1360 18 0 0 0.2 0.2 {}
