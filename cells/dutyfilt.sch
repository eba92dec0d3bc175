v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=ckp}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=ckn}
C {opin.sym} -700 -520 0 0 {name=p3 lab=avgp}
C {opin.sym} -700 -480 0 0 {name=p4 lab=avgn}
C {iopin.sym} -700 -440 0 0 {name=p5 lab=vss}
T {ckp filter} -60 -320 0 0 0.4 0.4 {}
C {res.sym} 0 -200 0 0 {name=R1p value=36k}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=ckp}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=midp}
T {36k: the DCC output sees under 10 uA and the resistor end, not C1} 40 -210 0 0 0.2 0.2 {}
C {cap.sym} 0 0 0 0 {name=C1p value=200f}
C {lab_pin.sym} 0 -30 0 1 {name=l3 lab=midp}
C {lab_pin.sym} 0 30 0 1 {name=l4 lab=vss}
T {200f: first 7 ns pole; C1 holds most of the area} 40 -10 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=R2p value=480k}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=midp}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=avgp}
T {480k: 13x R1, so the second section hardly loads the first} 40 190 0 0 0.2 0.2 {}
C {cap.sym} 0 400 0 0 {name=C2p value=10f}
C {lab_pin.sym} 0 370 0 1 {name=l7 lab=avgp}
C {lab_pin.sym} 0 430 0 1 {name=l8 lab=vss}
T {10f: second pole with the comparator 4 fF and wiring, 15 fF} 40 390 0 0 0.2 0.2 {}
T {ckn filter} 640 -320 0 0 0.4 0.4 {}
C {res.sym} 700 -200 0 0 {name=R1n value=36k}
C {lab_pin.sym} 700 -230 0 1 {name=l9 lab=ckn}
C {lab_pin.sym} 700 -170 0 1 {name=l10 lab=midn}
T {36k: the DCC output sees under 10 uA and the resistor end, not C1} 740 -210 0 0 0.2 0.2 {}
C {cap.sym} 700 0 0 0 {name=C1n value=200f}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=midn}
C {lab_pin.sym} 700 30 0 1 {name=l12 lab=vss}
T {200f: first 7 ns pole; C1 holds most of the area} 740 -10 0 0 0.2 0.2 {}
C {res.sym} 700 200 0 0 {name=R2n value=480k}
C {lab_pin.sym} 700 170 0 1 {name=l13 lab=midn}
C {lab_pin.sym} 700 230 0 1 {name=l14 lab=avgn}
T {480k: 13x R1, so the second section hardly loads the first} 740 190 0 0 0.2 0.2 {}
C {cap.sym} 700 400 0 0 {name=C2n value=10f}
C {lab_pin.sym} 700 370 0 1 {name=l15 lab=avgn}
C {lab_pin.sym} 700 430 0 1 {name=l16 lab=vss}
T {10f: second pole with the comparator 4 fF and wiring, 15 fF} 740 390 0 0 0.2 0.2 {}
