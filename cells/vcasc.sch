v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vanode}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vcasc}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {res.sym} 0 -200 0 0 {name=R1 value=39.6k}
C {lab_pin.sym} 0 -230 0 1 {name=l5 lab=vanode}
C {lab_pin.sym} 0 -170 0 1 {name=l6 lab=vcasc}
T {0.317 of VANODE} 60 -210 0 0 0.2 0.2 {}
C {res.sym} 0 -100 0 0 {name=R2 value=18.4k}
C {lab_pin.sym} 0 -130 0 1 {name=l7 lab=vcasc}
C {lab_pin.sym} 0 -70 0 1 {name=l8 lab=vss}
C {cap.sym} 200 -100 0 0 {name=C1 value=4p}
C {lab_pin.sym} 200 -130 0 1 {name=l9 lab=vcasc}
C {lab_pin.sym} 200 -70 0 1 {name=l10 lab=vss}
T {absorbs the cascode gate kicks} 260 -110 0 0 0.2 0.2 {}
