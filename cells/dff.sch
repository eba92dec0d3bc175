v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retime flop, master-slave with transmission gates} -260 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=clk}
C {opin.sym} -60 -80 0 0 {name=p3 lab=q}
C {opin.sym} -60 -40 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p6 lab=vss}
T {local clock} 80 -230 0 0 0.3 0.3 {}
C {pfet.sym} 120 -120 0 0 {name=N1p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 140 -150 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 100 -120 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 140 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 -120 0 1 {name=l4 lab=vdd}
T {2 fins: drives 5 gate fins} 240 -132 0 0 0.2 0.2 {}
C {nfet.sym} 120 30 0 0 {name=N1n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 140 0 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 100 30 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 140 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=l8 lab=vss}
T {2 fins: same as pull-up} 240 18 0 0 0.2 0.2 {}
T {master} 640 -230 0 0 0.3 0.3 {}
C {pfet.sym} 680 -120 0 0 {name=N3p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 -150 0 1 {name=l9 lab=d_b}
C {lab_pin.sym} 660 -120 0 0 {name=l10 lab=d}
C {lab_pin.sym} 700 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 -120 0 1 {name=l12 lab=vdd}
T {2 fins: input buffer, sets setup} 800 -132 0 0 0.2 0.2 {}
C {nfet.sym} 680 30 0 0 {name=N3n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 0 0 1 {name=l13 lab=d_b}
C {lab_pin.sym} 660 30 0 0 {name=l14 lab=d}
C {lab_pin.sym} 700 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=vss}
T {2 fins: input buffer, sets setup} 800 18 0 0 0.2 0.2 {}
C {nfet.sym} 680 180 0 0 {name=N4n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 150 0 1 {name=l17 lab=master}
C {lab_pin.sym} 660 180 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 700 210 0 1 {name=l19 lab=d_b}
C {lab_pin.sym} 700 180 0 1 {name=l20 lab=vss}
T {2 fins: open while clk is low, twice the keeper} 800 168 0 0 0.2 0.2 {}
C {pfet.sym} 680 330 0 0 {name=N4p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 700 300 0 1 {name=l21 lab=master}
C {lab_pin.sym} 660 330 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 700 360 0 1 {name=l23 lab=d_b}
C {lab_pin.sym} 700 330 0 1 {name=l24 lab=vdd}
T {2 fins: open while clk is low, twice the keeper} 800 318 0 0 0.2 0.2 {}
C {pfet.sym} 680 480 0 0 {name=N5p model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 700 450 0 1 {name=l25 lab=master_b}
C {lab_pin.sym} 660 480 0 0 {name=l26 lab=master}
C {lab_pin.sym} 700 510 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 700 480 0 1 {name=l28 lab=vdd}
T {4 fins: holds master_b when the slave opens} 800 468 0 0 0.2 0.2 {}
C {nfet.sym} 680 630 0 0 {name=N5n model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 700 600 0 1 {name=l29 lab=master_b}
C {lab_pin.sym} 660 630 0 0 {name=l30 lab=master}
C {lab_pin.sym} 700 660 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 700 630 0 1 {name=l32 lab=vss}
T {4 fins: holds master_b when the slave opens} 800 618 0 0 0.2 0.2 {}
T {master keeper} 1200 -230 0 0 0.3 0.3 {}
C {pfet.sym} 1240 -120 0 0 {name=N6p model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1260 -150 0 1 {name=l33 lab=master}
C {lab_pin.sym} 1220 -120 0 0 {name=l34 lab=master_b}
C {lab_pin.sym} 1260 -90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1260 -120 0 1 {name=l36 lab=vdd}
T {1 fin: always on, overdriven by the input gate} 1360 -132 0 0 0.2 0.2 {}
C {nfet.sym} 1240 30 0 0 {name=N6n model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1260 0 0 1 {name=l37 lab=master}
C {lab_pin.sym} 1220 30 0 0 {name=l38 lab=master_b}
C {lab_pin.sym} 1260 60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1260 30 0 1 {name=l40 lab=vss}
T {1 fin: always on, overdriven by the input gate} 1360 18 0 0 0.2 0.2 {}
T {slave} 1760 -230 0 0 0.3 0.3 {}
C {nfet.sym} 1800 -120 0 0 {name=N8n model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 -150 0 1 {name=l41 lab=slave}
C {lab_pin.sym} 1780 -120 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1820 -90 0 1 {name=l43 lab=master_b}
C {lab_pin.sym} 1820 -120 0 1 {name=l44 lab=vss}
T {3 fins: opens on the clk pin, clock-to-q path} 1920 -132 0 0 0.2 0.2 {}
C {pfet.sym} 1800 30 0 0 {name=N8p model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 0 0 1 {name=l45 lab=slave}
C {lab_pin.sym} 1780 30 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 1820 60 0 1 {name=l47 lab=master_b}
C {lab_pin.sym} 1820 30 0 1 {name=l48 lab=vdd}
T {3 fins: opens a clkb delay later} 1920 18 0 0 0.2 0.2 {}
C {pfet.sym} 1800 180 0 0 {name=N9p model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 150 0 1 {name=l49 lab=slave_b}
C {lab_pin.sym} 1780 180 0 0 {name=l50 lab=slave}
C {lab_pin.sym} 1820 210 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 180 0 1 {name=l52 lab=vdd}
T {3 fins: drives q} 1920 168 0 0 0.2 0.2 {}
C {nfet.sym} 1800 330 0 0 {name=N9n model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1820 300 0 1 {name=l53 lab=slave_b}
C {lab_pin.sym} 1780 330 0 0 {name=l54 lab=slave}
C {lab_pin.sym} 1820 360 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 330 0 1 {name=l56 lab=vss}
T {3 fins: drives q} 1920 318 0 0 0.2 0.2 {}
T {slave keeper} 2320 -230 0 0 0.3 0.3 {}
C {pfet.sym} 2360 -120 0 0 {name=N10p model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2380 -150 0 1 {name=l57 lab=slave}
C {lab_pin.sym} 2340 -120 0 0 {name=l58 lab=slave_b}
C {lab_pin.sym} 2380 -90 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2380 -120 0 1 {name=l60 lab=vdd}
T {1 fin: always on, overdriven by the slave gate} 2480 -132 0 0 0.2 0.2 {}
C {nfet.sym} 2360 30 0 0 {name=N10n model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2380 0 0 1 {name=l61 lab=slave}
C {lab_pin.sym} 2340 30 0 0 {name=l62 lab=slave_b}
C {lab_pin.sym} 2380 60 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2380 30 0 1 {name=l64 lab=vss}
T {1 fin: always on, overdriven by the slave gate} 2480 18 0 0 0.2 0.2 {}
T {outputs} 2880 -230 0 0 0.3 0.3 {}
C {pfet.sym} 2920 -120 0 0 {name=N12p model=pmos_lvt nfin=5 m=1}
C {lab_pin.sym} 2940 -150 0 1 {name=l65 lab=q}
C {lab_pin.sym} 2900 -120 0 0 {name=l66 lab=slave_b}
C {lab_pin.sym} 2940 -90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2940 -120 0 1 {name=l68 lab=vdd}
T {5 fins: two mux4 lanes} 3040 -132 0 0 0.2 0.2 {}
C {nfet.sym} 2920 30 0 0 {name=N12n model=nmos_lvt nfin=5 m=1}
C {lab_pin.sym} 2940 0 0 1 {name=l69 lab=q}
C {lab_pin.sym} 2900 30 0 0 {name=l70 lab=slave_b}
C {lab_pin.sym} 2940 60 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2940 30 0 1 {name=l72 lab=vss}
T {5 fins: same as pull-up} 3040 18 0 0 0.2 0.2 {}
C {pfet.sym} 2920 180 0 0 {name=N13p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2940 150 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 2900 180 0 0 {name=l74 lab=q}
C {lab_pin.sym} 2940 210 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2940 180 0 1 {name=l76 lab=vdd}
T {2 fins: one flop input at most, kept off the slave node} 3040 168 0 0 0.2 0.2 {}
C {nfet.sym} 2920 330 0 0 {name=N13n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2940 300 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 2900 330 0 0 {name=l78 lab=q}
C {lab_pin.sym} 2940 360 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2940 330 0 1 {name=l80 lab=vss}
T {2 fins: one flop input at most, kept off the slave node} 3040 318 0 0 0.2 0.2 {}
