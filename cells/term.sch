v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=pada}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=padb}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ct}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {res.sym} 0 -200 0 0 {name=R1 value=87.5}
C {lab_pin.sym} 0 -230 0 1 {name=l5 lab=pada}
C {lab_pin.sym} 0 -170 0 1 {name=l6 lab=ct}
C {res.sym} 200 -200 0 0 {name=R2 value=87.5}
C {lab_pin.sym} 200 -230 0 1 {name=l7 lab=padb}
C {lab_pin.sym} 200 -170 0 1 {name=l8 lab=ct}
C {cap.sym} 100 -60 0 0 {name=C1 value=4p}
C {lab_pin.sym} 100 -90 0 1 {name=l9 lab=ct}
C {lab_pin.sym} 100 -30 0 1 {name=l10 lab=vss}
T {RT 175 ohm: keeps enough of the segment current in the laser for the slow eye with every resistor 15% low; larger lowers pad A in idle} 40 -260 0 0 0.2 0.2 {}
