v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 300 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -40 0 0 {name=N1 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -10 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
