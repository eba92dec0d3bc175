v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=gp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=gn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vcasc}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vtail}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=pada}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=padb}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 -200 0 0 {name=N1 model=nmos_slvt nfin=24 m=\{mult\}}
C {lab_pin.sym} 20 -230 0 1 {name=l8 lab=pada}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=vcasc}
C {lab_pin.sym} 20 -170 0 1 {name=l10 lab=mid_a}
C {lab_pin.sym} 20 -200 0 1 {name=l11 lab=vss}
T {24 slvt fins: small drain capacitance on the pad, yet the full current at a 0.35 V pad} 90 -210 0 0 0.2 0.2 {}
C {nfet.sym} 400 -200 0 0 {name=N2 model=nmos_slvt nfin=24 m=\{mult\}}
C {lab_pin.sym} 420 -230 0 1 {name=l12 lab=padb}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=vcasc}
C {lab_pin.sym} 420 -170 0 1 {name=l14 lab=mid_b}
C {lab_pin.sym} 420 -200 0 1 {name=l15 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N3 model=nmos_slvt nfin=36 m=\{mult\}}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=mid_a}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=vss}
T {36 slvt fins: lifts the tail node, so the tail tracks the DAC diode at slow} 90 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N4 model=nmos_slvt nfin=36 m=\{mult\}}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=mid_b}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 420 30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l23 lab=vss}
C {nfet.sym} 200 200 0 0 {name=N5 model=nmos_lvt nfin=24 m=\{4*mult\}}
C {lab_pin.sym} 220 170 0 1 {name=lt0d lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=lt0g lab=vtail}
C {lab_pin.sym} 220 230 0 1 {name=lt0s lab=tail_low}
C {lab_pin.sym} 220 200 0 1 {name=lt0b lab=vss}
C {nfet.sym} 200 320 0 0 {name=N6 model=nmos_lvt nfin=24 m=\{4*mult\}}
C {lab_pin.sym} 220 290 0 1 {name=lt1d lab=tail_low}
C {lab_pin.sym} 180 320 0 0 {name=lt1g lab=vtail}
C {lab_pin.sym} 220 350 0 1 {name=lt1s lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=lt1b lab=vss}
T {stack of 2: the lower device sees a few tens of mV whatever the code} 290 190 0 0 0.2 0.2 {}
T {96 fins each: 0.34 mA} 290 210 0 0 0.2 0.2 {}
C {nfet.sym} 700 0 0 0 {name=N7 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 720 -30 0 1 {name=lb1 lab=mid_a}
C {lab_pin.sym} 680 0 0 0 {name=lb2 lab=gn}
C {lab_pin.sym} 720 30 0 1 {name=lb3 lab=bleed_a}
C {lab_pin.sym} 720 0 0 1 {name=lb4 lab=vss}
C {nfet.sym} 700 120 0 0 {name=N8 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 720 90 0 1 {name=lb5 lab=bleed_a}
C {lab_pin.sym} 680 120 0 0 {name=lb6 lab=vtail}
C {lab_pin.sym} 720 150 0 1 {name=lb7 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=lb8 lab=vss}
C {nfet.sym} 900 0 0 0 {name=N9 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 920 -30 0 1 {name=lb9 lab=mid_b}
C {lab_pin.sym} 880 0 0 0 {name=lb10 lab=gp}
C {lab_pin.sym} 920 30 0 1 {name=lb11 lab=bleed_b}
C {lab_pin.sym} 920 0 0 1 {name=lb12 lab=vss}
C {nfet.sym} 900 120 0 0 {name=N10 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 920 90 0 1 {name=lb13 lab=bleed_b}
C {lab_pin.sym} 880 120 0 0 {name=lb14 lab=vtail}
C {lab_pin.sym} 920 150 0 1 {name=lb15 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=lb16 lab=vss}
T {bleed under each cascode, switched by the other side's gate, so it draws only while its own switch is off} 990 -10 0 0 0.2 0.2 {}
T {a few uA: without it the off switch's drain floats above vcasc in long runs and idle, and its gate-drain pair passes 0.77 V at low VDD and high R} 990 10 0 0 0.2 0.2 {}
T {1 fin on vtail, unstacked: about 1/45 of the segment tail (7 uA at slow, mod 56), 2% of the swing} 990 110 0 0 0.2 0.2 {}
T {1 fin under the gate: its source stays a threshold under VDD, so neither device sees the cascode's drain} 990 130 0 0 0.2 0.2 {}
