v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=idle}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbias}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {one slice for each of mult segments} -400 -560 0 0 0.3 0.3 {}
T {loads} -20 -520 0 0 0.25 0.25 {}
C {res.sym} 0 -420 0 0 {name=R1 value=6.25k/mult}
C {lab_pin.sym} 0 -450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 -390 0 1 {name=l10 lab=outn}
C {res.sym} 400 -420 0 0 {name=R2 value=6.25k/mult}
C {lab_pin.sym} 400 -450 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 400 -390 0 1 {name=l12 lab=outp}
T {the tail holds I x R at 0.67 VDD (replica in idac_mod), so the swing does not follow rscale} 60 -470 0 0 0.2 0.2 {}
T {data pair} -20 -340 0 0 0.25 0.25 {}
C {nfet.sym} -20 -280 0 0 {name=N1 model=nmos_slvt nfin=8 m=\{mult\}}
C {lab_pin.sym} 0 -310 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -40 -280 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 0 -250 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 0 -280 0 1 {name=l16 lab=vss}
C {nfet.sym} 380 -280 0 0 {name=N2 model=nmos_slvt nfin=8 m=\{mult\}}
C {lab_pin.sym} 400 -310 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 360 -280 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 400 -250 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 400 -280 0 1 {name=l20 lab=vss}
T {8 slvt fins, switched by full-swing CMOS: the on switch drops about 70 mV at SS, 85 C, where 4 fins dropped 0.17 V of the stack's 0.24 V} 470 -290 0 0 0.2 0.2 {}
T {idle pair} 580 -240 0 0 0.25 0.25 {}
C {nfet.sym} 180 -140 0 0 {name=N3 model=nmos_lvt nfin=12 m=\{mult\}}
C {lab_pin.sym} 200 -170 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 160 -140 0 0 {name=l22 lab=idle_n}
C {lab_pin.sym} 200 -110 0 1 {name=l23 lab=foot}
C {lab_pin.sym} 200 -140 0 1 {name=l24 lab=vss}
C {nfet.sym} 700 -140 0 0 {name=N4 model=nmos_lvt nfin=12 m=\{mult\}}
C {lab_pin.sym} 720 -170 0 1 {name=l25 lab=idle_mid}
C {lab_pin.sym} 680 -140 0 0 {name=l26 lab=idle_on}
C {lab_pin.sym} 720 -110 0 1 {name=l27 lab=foot}
C {lab_pin.sym} 720 -140 0 1 {name=l28 lab=vss}
T {idle steers the whole tail into outn, so every segment goes to the laser side with the data swing} 790 -170 0 0 0.2 0.2 {}
T {and the outputs' common mode never moves: with both outputs at VDD a segment's kick would ride outn past VDD} 790 -150 0 0 0.2 0.2 {}
T {12 lvt fins: about 40 mV at a full VDD gate, which leaves the tail its headroom at SS, 0.665 V} 790 -130 0 0 0.2 0.2 {}
C {nfet.sym} 440 40 0 0 {name=N5 model=nmos_lvt nfin=24 m=\{mult\}}
C {lab_pin.sym} 460 10 0 1 {name=l29 lab=foot}
C {lab_pin.sym} 420 40 0 0 {name=l30 lab=vbias}
C {lab_pin.sym} 460 70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 460 40 0 1 {name=l32 lab=vss}
T {tail, 24 fins: wide, so it keeps a small saturation voltage at SS, 0.665 V with every resistor 15% low} 530 30 0 0 0.2 0.2 {}
C {nfet.sym} 700 -280 0 0 {name=N6 model=nmos_slvt nfin=8 m=\{mult\}}
C {lab_pin.sym} 720 -310 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 680 -280 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 720 -250 0 1 {name=l67 lab=idle_mid}
C {lab_pin.sym} 720 -280 0 1 {name=l68 lab=vss}
T {always on, a copy of the data switch: idle and data then drop the same voltage over the stack, so the idle level is the replica's too} 790 -290 0 0 0.2 0.2 {}
T {idle drivers} 1580 -460 0 0 0.25 0.25 {}
C {pfet.sym} 1600 -400 0 0 {name=N9 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1620 -430 0 1 {name=l100 lab=idle_n}
C {lab_pin.sym} 1580 -400 0 0 {name=l101 lab=idle}
C {lab_pin.sym} 1620 -370 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l103 lab=vdd}
C {nfet.sym} 1600 -280 0 0 {name=N10 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 1620 -310 0 1 {name=l104 lab=idle_n}
C {lab_pin.sym} 1580 -280 0 0 {name=l105 lab=idle}
C {lab_pin.sym} 1620 -250 0 1 {name=l106 lab=idle_n_low}
C {lab_pin.sym} 1620 -280 0 1 {name=l107 lab=vss}
C {res.sym} 1620 -160 0 0 {name=R3 value=80k/mult}
C {lab_pin.sym} 1620 -190 0 1 {name=l108 lab=idle_n_low}
C {lab_pin.sym} 1620 -130 0 1 {name=l109 lab=vss}
C {cap.sym} 1750 -160 0 0 {name=C1 value="20f*mult"}
C {lab_pin.sym} 1750 -190 0 1 {name=l110 lab=idle_n}
C {lab_pin.sym} 1750 -130 0 1 {name=l111 lab=vss}
C {pfet.sym} 1900 -400 0 0 {name=N13 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1920 -430 0 1 {name=l69 lab=idle_x}
C {lab_pin.sym} 1880 -400 0 0 {name=l70 lab=idle}
C {lab_pin.sym} 1920 -370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1920 -400 0 1 {name=l72 lab=vdd}
C {nfet.sym} 1900 -280 0 0 {name=N14 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1920 -310 0 1 {name=l73 lab=idle_x}
C {lab_pin.sym} 1880 -280 0 0 {name=l74 lab=idle}
C {lab_pin.sym} 1920 -250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1920 -280 0 1 {name=l76 lab=vss}
C {pfet.sym} 2200 -400 0 0 {name=N11 model=pmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 2220 -430 0 1 {name=l200 lab=idle_on}
C {lab_pin.sym} 2180 -400 0 0 {name=l201 lab=idle_x}
C {lab_pin.sym} 2220 -370 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2220 -400 0 1 {name=l203 lab=vdd}
C {nfet.sym} 2200 -280 0 0 {name=N12 model=nmos_lvt nfin=2 m=\{mult\}}
C {lab_pin.sym} 2220 -310 0 1 {name=l204 lab=idle_on}
C {lab_pin.sym} 2180 -280 0 0 {name=l205 lab=idle_x}
C {lab_pin.sym} 2220 -250 0 1 {name=l206 lab=idle_on_low}
C {lab_pin.sym} 2220 -280 0 1 {name=l207 lab=vss}
C {res.sym} 2220 -160 0 0 {name=R4 value=80k/mult}
C {lab_pin.sym} 2220 -190 0 1 {name=l208 lab=idle_on_low}
C {lab_pin.sym} 2220 -130 0 1 {name=l209 lab=vss}
C {cap.sym} 2350 -160 0 0 {name=C2 value="20f*mult"}
C {lab_pin.sym} 2350 -190 0 1 {name=l210 lab=idle_on}
C {lab_pin.sym} 2350 -130 0 1 {name=l211 lab=vss}
T {Each idle switch turns on through a 1-fin pmos into 20 fF a slice (about 0.2 ns) and off through 80k/mult (about 1.6 ns), so the tail is handed over} 1590 -600 0 0 0.2 0.2 {}
T {make before break, and the pads move over some hundreds of ps. A handover in under 0.1 ns steps pad A up from about 0.36 V while the} 1590 -580 0 0 0.2 0.2 {}
T {post groups' stacks sit in triode, which rides their high gates 60 mV over VDD. The capacitors also hold both gates against the data edges' kicks} 1590 -560 0 0 0.2 0.2 {}
