v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -40 0 0 {name=Nfirst_pmos model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -10 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=vdd}
T {2+3 fins: light load on the source, equal rise and fall delay} -60 5 0 0 0.2 0.2 {}
C {nfet.sym} 0 80 0 0 {name=Nfirst_nmos model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
C {pfet.sym} 260 -40 0 0 {name=Nsecond_pmos model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 280 -70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 240 -40 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 280 -10 0 1 {name=l11 lab=out}
C {lab_pin.sym} 280 -40 0 1 {name=l12 lab=vdd}
T {3+4 fins: 11 ps edge into the dcc at slow} 200 5 0 0 0.2 0.2 {}
C {nfet.sym} 260 80 0 0 {name=Nsecond_nmos model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 280 50 0 1 {name=l13 lab=out}
C {lab_pin.sym} 240 80 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 280 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 80 0 1 {name=l16 lab=vss}
