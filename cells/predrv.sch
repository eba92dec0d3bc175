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
C {res.sym} 0 -420 0 0 {name=R1 value=6.25k/mult}
C {lab_pin.sym} 0 -450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 -390 0 1 {name=l10 lab=outn}
T {swing is the tail current times R} 60 -430 0 0 0.2 0.2 {}
C {res.sym} 400 -420 0 0 {name=R2 value=6.25k/mult}
C {lab_pin.sym} 400 -450 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 400 -390 0 1 {name=l12 lab=outp}
C {nfet.sym} -20 -280 0 0 {name=N1 model=nmos_slvt nfin=4 m=\{mult\}}
C {lab_pin.sym} 0 -310 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -40 -280 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 0 -250 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 0 -280 0 1 {name=l16 lab=vss}
C {nfet.sym} 380 -280 0 0 {name=N2 model=nmos_slvt nfin=4 m=\{mult\}}
C {lab_pin.sym} 400 -310 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 360 -280 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 400 -250 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 400 -280 0 1 {name=l20 lab=vss}
T {pair switched by full-swing CMOS} 470 -290 0 0 0.2 0.2 {}
C {nfet.sym} 180 -140 0 0 {name=N3 model=nmos_lvt nfin=12 m=\{mult\}}
C {lab_pin.sym} 200 -170 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 160 -140 0 0 {name=l22 lab=gate_data}
C {lab_pin.sym} 200 -110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 200 -140 0 1 {name=l24 lab=vss}
T {data tail, on unless idle} 270 -150 0 0 0.2 0.2 {}
C {nfet.sym} 700 -140 0 0 {name=N4 model=nmos_lvt nfin=6 m=\{mult\}}
C {lab_pin.sym} 720 -170 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 680 -140 0 0 {name=l26 lab=gate_idle}
C {lab_pin.sym} 720 -110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 -140 0 1 {name=l28 lab=vss}
T {idle tail, 6 fins: half the data tail, so outn idles about 0.2 V under vdd} 790 -150 0 0 0.2 0.2 {}
T {the off switch then leaks enough to hold its drain under vcasc, and its gate-drain pair stays near 0.5 V at low VDD and high R} 790 -130 0 0 0.2 0.2 {}
T {idle switches the tail gates, not the data path,} 1000 -600 0 0 0.2 0.2 {}
T {so no stacked node floats while data toggles} 1000 -580 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -400 0 0 {name=N5 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1020 -430 0 1 {name=l29 lab=vbias}
C {lab_pin.sym} 980 -400 0 0 {name=l30 lab=idle_n}
C {lab_pin.sym} 1020 -370 0 1 {name=l31 lab=gate_data}
C {lab_pin.sym} 1020 -400 0 1 {name=l32 lab=vss}
T {scaled with the slice to hold the gates against drain kicks} 1090 -410 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -280 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1020 -310 0 1 {name=l33 lab=gate_data}
C {lab_pin.sym} 980 -280 0 0 {name=l34 lab=idle}
C {lab_pin.sym} 1020 -250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 -280 0 1 {name=l36 lab=vss}
C {nfet.sym} 1300 -400 0 0 {name=N7 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 -430 0 1 {name=l37 lab=vbias}
C {lab_pin.sym} 1280 -400 0 0 {name=l38 lab=idle}
C {lab_pin.sym} 1320 -370 0 1 {name=l39 lab=gate_idle}
C {lab_pin.sym} 1320 -400 0 1 {name=l40 lab=vss}
C {nfet.sym} 1300 -280 0 0 {name=N8 model=nmos_lvt nfin=1 m=\{mult\}}
C {lab_pin.sym} 1320 -310 0 1 {name=l41 lab=gate_idle}
C {lab_pin.sym} 1280 -280 0 0 {name=l42 lab=idle_n}
C {lab_pin.sym} 1320 -250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 -280 0 1 {name=l44 lab=vss}
C {nfet.sym} 180 -560 0 0 {name=N11 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 200 -590 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 160 -560 0 0 {name=l46 lab=idle}
C {lab_pin.sym} 200 -530 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 200 -560 0 1 {name=l48 lab=vss}
T {parks the data tail a threshold below vdd in idle, so data edges cannot kick outp} 270 -570 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -400 0 0 {name=N9 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 -430 0 1 {name=l49 lab=idle_n}
C {lab_pin.sym} 1580 -400 0 0 {name=l50 lab=idle}
C {lab_pin.sym} 1620 -370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l52 lab=vdd}
C {nfet.sym} 1600 -280 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 -310 0 1 {name=l53 lab=idle_n}
C {lab_pin.sym} 1580 -280 0 0 {name=l54 lab=idle}
C {lab_pin.sym} 1620 -250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 -280 0 1 {name=l56 lab=vss}
T {N6 and N11 one unit whatever mult: the data tail then turns off and rises slowly at idle, and its step does not kick outn past vdd} 180 -620 0 0 0.2 0.2 {}
T {N7 one unit whatever mult: the idle tail turns on after outp has risen, so the segment tail never sees both switches off at idle entry} 180 -640 0 0 0.2 0.2 {}
C {cap.sym} 1500 -800 0 0 {name=C1 value="4f*mult"}
C {lab_pin.sym} 1500 -830 0 1 {name=l90 lab=gate_data}
C {lab_pin.sym} 1500 -770 0 1 {name=l91 lab=vss}
T {4f a slice: holds gate_data against tail kicks while the weak N6 holds it in idle} 1540 -810 0 0 0.2 0.2 {}
C {cap.sym} 1700 -800 0 0 {name=C2 value="8f*mult"}
C {lab_pin.sym} 1700 -830 0 1 {name=l92 lab=gate_idle}
C {lab_pin.sym} 1700 -770 0 1 {name=l93 lab=vss}
T {8f a slice: at release the idle tail lets go only as the data tail takes over, so outn does not rise under a data edge and kick outp past vdd} 1740 -810 0 0 0.2 0.2 {}
T {6.25k/mult: with 5k and every resistor 15% low the swing no longer steered the segments fully at SS, 85 C} 60 -470 0 0 0.2 0.2 {}
