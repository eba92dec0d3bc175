v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=ckp_in}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=ckn_in}
C {opin.sym} -700 -520 0 0 {name=p3 lab=ckp_out}
C {opin.sym} -700 -480 0 0 {name=p4 lab=ckn_out}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=c5}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=c4}
C {ipin.sym} -700 -360 0 0 {name=p7 lab=c3}
C {ipin.sym} -700 -320 0 0 {name=p8 lab=c2}
C {ipin.sym} -700 -280 0 0 {name=p9 lab=c1}
C {ipin.sym} -700 -240 0 0 {name=p10 lab=c0}
C {iopin.sym} -700 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p12 lab=vss}
T {code complement} -300 -820 0 0 0.4 0.4 {}
C {pfet.sym} 160 -700 0 0 {name=Ncode0_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 180 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 140 -700 0 0 {name=l2 lab=c0}
C {lab_pin.sym} 180 -670 0 1 {name=l3 lab=c0b}
C {lab_pin.sym} 180 -700 0 1 {name=l4 lab=vdd}
T {1+1 fins: static line} 100 -655 0 0 0.2 0.2 {}
C {nfet.sym} 160 -580 0 0 {name=Ncode0_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 180 -610 0 1 {name=l5 lab=c0b}
C {lab_pin.sym} 140 -580 0 0 {name=l6 lab=c0}
C {lab_pin.sym} 180 -550 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 -580 0 1 {name=l8 lab=vss}
C {pfet.sym} 460 -700 0 0 {name=Ncode1_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 480 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 440 -700 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 480 -670 0 1 {name=l11 lab=c1b}
C {lab_pin.sym} 480 -700 0 1 {name=l12 lab=vdd}
T {1+1 fins: static line} 400 -655 0 0 0.2 0.2 {}
C {nfet.sym} 460 -580 0 0 {name=Ncode1_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 480 -610 0 1 {name=l13 lab=c1b}
C {lab_pin.sym} 440 -580 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 480 -550 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 -580 0 1 {name=l16 lab=vss}
C {pfet.sym} 760 -700 0 0 {name=Ncode2_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 780 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 740 -700 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 780 -670 0 1 {name=l19 lab=c2b}
C {lab_pin.sym} 780 -700 0 1 {name=l20 lab=vdd}
T {1+1 fins: static line} 700 -655 0 0 0.2 0.2 {}
C {nfet.sym} 760 -580 0 0 {name=Ncode2_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 780 -610 0 1 {name=l21 lab=c2b}
C {lab_pin.sym} 740 -580 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 780 -550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -580 0 1 {name=l24 lab=vss}
C {pfet.sym} 1060 -700 0 0 {name=Ncode3_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1080 -730 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1040 -700 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 1080 -670 0 1 {name=l27 lab=c3b}
C {lab_pin.sym} 1080 -700 0 1 {name=l28 lab=vdd}
T {1+1 fins: static line} 1000 -655 0 0 0.2 0.2 {}
C {nfet.sym} 1060 -580 0 0 {name=Ncode3_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1080 -610 0 1 {name=l29 lab=c3b}
C {lab_pin.sym} 1040 -580 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 1080 -550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1080 -580 0 1 {name=l32 lab=vss}
C {pfet.sym} 1360 -700 0 0 {name=Ncode4_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1380 -730 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1340 -700 0 0 {name=l34 lab=c4}
C {lab_pin.sym} 1380 -670 0 1 {name=l35 lab=c4b}
C {lab_pin.sym} 1380 -700 0 1 {name=l36 lab=vdd}
T {1+1 fins: static line} 1300 -655 0 0 0.2 0.2 {}
C {nfet.sym} 1360 -580 0 0 {name=Ncode4_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1380 -610 0 1 {name=l37 lab=c4b}
C {lab_pin.sym} 1340 -580 0 0 {name=l38 lab=c4}
C {lab_pin.sym} 1380 -550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1380 -580 0 1 {name=l40 lab=vss}
C {pfet.sym} 1660 -700 0 0 {name=Ncode5_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1680 -730 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1640 -700 0 0 {name=l42 lab=c5}
C {lab_pin.sym} 1680 -670 0 1 {name=l43 lab=c5b}
C {lab_pin.sym} 1680 -700 0 1 {name=l44 lab=vdd}
T {1+1 fins: static line} 1600 -655 0 0 0.2 0.2 {}
C {nfet.sym} 1660 -580 0 0 {name=Ncode5_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1680 -610 0 1 {name=l45 lab=c5b}
C {lab_pin.sym} 1640 -580 0 0 {name=l46 lab=c5}
C {lab_pin.sym} 1680 -550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1680 -580 0 1 {name=l48 lab=vss}
T {ckp half} -300 -260 0 0 0.4 0.4 {}
T {up ramp} -300 -120 0 0 0.4 0.4 {}
C {pfet.sym} -200 0 0 0 {name=Nup_reset_p model=pmos_lvt nfin=8 m=1}
C {lab_pin.sym} -180 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l50 lab=ckp_in}
C {lab_pin.sym} -180 30 0 1 {name=l51 lab=up_p}
C {lab_pin.sym} -180 0 0 1 {name=l52 lab=vdd}
T {8 fins: recharges the full bank in a half period} -260 45 0 0 0.2 0.2 {}
C {res.sym} -180 90 0 0 {name=Rup_p value=1.5k}
C {lab_pin.sym} -180 60 0 1 {name=l53 lab=up_p}
C {lab_pin.sym} -180 120 0 1 {name=l54 lab=up_res_p}
T {1.5k: ramp slope, keeps the range flat over corners} -140 80 0 0 0.2 0.2 {}
C {nfet.sym} -200 180 0 0 {name=Nup_pull_p model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} -180 150 0 1 {name=l55 lab=up_res_p}
C {lab_pin.sym} -220 180 0 0 {name=l56 lab=ckp_in}
C {lab_pin.sym} -180 210 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -180 180 0 1 {name=l58 lab=vss}
T {6 fins: small against 1.5k} -260 225 0 0 0.2 0.2 {}
T {down ramp} -300 400 0 0 0.4 0.4 {}
C {pfet.sym} -200 520 0 0 {name=Ndown_pull_p model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} -180 490 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -220 520 0 0 {name=l60 lab=ckp_in}
C {lab_pin.sym} -180 550 0 1 {name=l61 lab=down_res_p}
C {lab_pin.sym} -180 520 0 1 {name=l62 lab=vdd}
T {6 fins: small against 1.5k} -260 565 0 0 0.2 0.2 {}
C {res.sym} -180 610 0 0 {name=Rdown_p value=1.5k}
C {lab_pin.sym} -180 580 0 1 {name=l63 lab=down_res_p}
C {lab_pin.sym} -180 640 0 1 {name=l64 lab=down_p}
T {1.5k: ramp slope, keeps the range flat over corners} -140 600 0 0 0.2 0.2 {}
C {nfet.sym} -200 700 0 0 {name=Ndown_reset_p model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} -180 670 0 1 {name=l65 lab=down_p}
C {lab_pin.sym} -220 700 0 0 {name=l66 lab=ckp_in}
C {lab_pin.sym} -180 730 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=l68 lab=vss}
T {8 fins: discharges the full bank in a half period} -260 745 0 0 0.2 0.2 {}
T {up bank (complement)} 100 -120 0 0 0.4 0.4 {}
C {nfet.sym} 160 0 0 0 {name=Nup_var0_p model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 180 -30 0 1 {name=l69 lab=up_plate0_p}
C {lab_pin.sym} 140 0 0 0 {name=l70 lab=up_p}
C {lab_pin.sym} 180 30 0 1 {name=l71 lab=up_plate0_p}
C {lab_pin.sym} 180 0 0 1 {name=l72 lab=vss}
T {4 fins a unit: 0.34% duty a code} 100 45 0 0 0.2 0.2 {}
C {pfet.sym} 160 150 0 0 {name=Nup_plate_pmos0_p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 120 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 140 150 0 0 {name=l74 lab=c0b}
C {lab_pin.sym} 180 180 0 1 {name=l75 lab=up_plate0_p}
C {lab_pin.sym} 180 150 0 1 {name=l76 lab=vdd}
T {2+2 fins a unit: plate held within 20 mV} 100 195 0 0 0.2 0.2 {}
C {nfet.sym} 160 270 0 0 {name=Nup_plate_nmos0_p model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 240 0 1 {name=l77 lab=up_plate0_p}
C {lab_pin.sym} 140 270 0 0 {name=l78 lab=c0b}
C {lab_pin.sym} 180 300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 180 270 0 1 {name=l80 lab=vss}
C {nfet.sym} 460 0 0 0 {name=Nup_var1_p model=nmos_lvt nfin=4 m=2}
C {lab_pin.sym} 480 -30 0 1 {name=l81 lab=up_plate1_p}
C {lab_pin.sym} 440 0 0 0 {name=l82 lab=up_p}
C {lab_pin.sym} 480 30 0 1 {name=l83 lab=up_plate1_p}
C {lab_pin.sym} 480 0 0 1 {name=l84 lab=vss}
T {m=2: binary weight of bit 1} 400 45 0 0 0.2 0.2 {}
C {pfet.sym} 460 150 0 0 {name=Nup_plate_pmos1_p model=pmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 120 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 440 150 0 0 {name=l86 lab=c1b}
C {lab_pin.sym} 480 180 0 1 {name=l87 lab=up_plate1_p}
C {lab_pin.sym} 480 150 0 1 {name=l88 lab=vdd}
T {m=2: follows its varactor} 400 195 0 0 0.2 0.2 {}
C {nfet.sym} 460 270 0 0 {name=Nup_plate_nmos1_p model=nmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 240 0 1 {name=l89 lab=up_plate1_p}
C {lab_pin.sym} 440 270 0 0 {name=l90 lab=c1b}
C {lab_pin.sym} 480 300 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 480 270 0 1 {name=l92 lab=vss}
C {nfet.sym} 760 0 0 0 {name=Nup_var2_p model=nmos_lvt nfin=4 m=4}
C {lab_pin.sym} 780 -30 0 1 {name=l93 lab=up_plate2_p}
C {lab_pin.sym} 740 0 0 0 {name=l94 lab=up_p}
C {lab_pin.sym} 780 30 0 1 {name=l95 lab=up_plate2_p}
C {lab_pin.sym} 780 0 0 1 {name=l96 lab=vss}
T {m=4: binary weight of bit 2} 700 45 0 0 0.2 0.2 {}
C {pfet.sym} 760 150 0 0 {name=Nup_plate_pmos2_p model=pmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 120 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 740 150 0 0 {name=l98 lab=c2b}
C {lab_pin.sym} 780 180 0 1 {name=l99 lab=up_plate2_p}
C {lab_pin.sym} 780 150 0 1 {name=l100 lab=vdd}
T {m=4: follows its varactor} 700 195 0 0 0.2 0.2 {}
C {nfet.sym} 760 270 0 0 {name=Nup_plate_nmos2_p model=nmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 240 0 1 {name=l101 lab=up_plate2_p}
C {lab_pin.sym} 740 270 0 0 {name=l102 lab=c2b}
C {lab_pin.sym} 780 300 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 780 270 0 1 {name=l104 lab=vss}
C {nfet.sym} 1060 0 0 0 {name=Nup_var3_p model=nmos_lvt nfin=4 m=8}
C {lab_pin.sym} 1080 -30 0 1 {name=l105 lab=up_plate3_p}
C {lab_pin.sym} 1040 0 0 0 {name=l106 lab=up_p}
C {lab_pin.sym} 1080 30 0 1 {name=l107 lab=up_plate3_p}
C {lab_pin.sym} 1080 0 0 1 {name=l108 lab=vss}
T {m=8: binary weight of bit 3} 1000 45 0 0 0.2 0.2 {}
C {pfet.sym} 1060 150 0 0 {name=Nup_plate_pmos3_p model=pmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 120 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1040 150 0 0 {name=l110 lab=c3b}
C {lab_pin.sym} 1080 180 0 1 {name=l111 lab=up_plate3_p}
C {lab_pin.sym} 1080 150 0 1 {name=l112 lab=vdd}
T {m=8: follows its varactor} 1000 195 0 0 0.2 0.2 {}
C {nfet.sym} 1060 270 0 0 {name=Nup_plate_nmos3_p model=nmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 240 0 1 {name=l113 lab=up_plate3_p}
C {lab_pin.sym} 1040 270 0 0 {name=l114 lab=c3b}
C {lab_pin.sym} 1080 300 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1080 270 0 1 {name=l116 lab=vss}
C {nfet.sym} 1360 0 0 0 {name=Nup_var4_p model=nmos_lvt nfin=4 m=16}
C {lab_pin.sym} 1380 -30 0 1 {name=l117 lab=up_plate4_p}
C {lab_pin.sym} 1340 0 0 0 {name=l118 lab=up_p}
C {lab_pin.sym} 1380 30 0 1 {name=l119 lab=up_plate4_p}
C {lab_pin.sym} 1380 0 0 1 {name=l120 lab=vss}
T {m=16: binary weight of bit 4} 1300 45 0 0 0.2 0.2 {}
C {pfet.sym} 1360 150 0 0 {name=Nup_plate_pmos4_p model=pmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 120 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1340 150 0 0 {name=l122 lab=c4b}
C {lab_pin.sym} 1380 180 0 1 {name=l123 lab=up_plate4_p}
C {lab_pin.sym} 1380 150 0 1 {name=l124 lab=vdd}
T {m=16: follows its varactor} 1300 195 0 0 0.2 0.2 {}
C {nfet.sym} 1360 270 0 0 {name=Nup_plate_nmos4_p model=nmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 240 0 1 {name=l125 lab=up_plate4_p}
C {lab_pin.sym} 1340 270 0 0 {name=l126 lab=c4b}
C {lab_pin.sym} 1380 300 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1380 270 0 1 {name=l128 lab=vss}
C {nfet.sym} 1660 0 0 0 {name=Nup_var5_p model=nmos_lvt nfin=4 m=32}
C {lab_pin.sym} 1680 -30 0 1 {name=l129 lab=up_plate5_p}
C {lab_pin.sym} 1640 0 0 0 {name=l130 lab=up_p}
C {lab_pin.sym} 1680 30 0 1 {name=l131 lab=up_plate5_p}
C {lab_pin.sym} 1680 0 0 1 {name=l132 lab=vss}
T {m=32: binary weight of bit 5} 1600 45 0 0 0.2 0.2 {}
C {pfet.sym} 1660 150 0 0 {name=Nup_plate_pmos5_p model=pmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 120 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1640 150 0 0 {name=l134 lab=c5b}
C {lab_pin.sym} 1680 180 0 1 {name=l135 lab=up_plate5_p}
C {lab_pin.sym} 1680 150 0 1 {name=l136 lab=vdd}
T {m=32: follows its varactor} 1600 195 0 0 0.2 0.2 {}
C {nfet.sym} 1660 270 0 0 {name=Nup_plate_nmos5_p model=nmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 240 0 1 {name=l137 lab=up_plate5_p}
C {lab_pin.sym} 1640 270 0 0 {name=l138 lab=c5b}
C {lab_pin.sym} 1680 300 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1680 270 0 1 {name=l140 lab=vss}
T {down bank (code)} 100 400 0 0 0.4 0.4 {}
C {pfet.sym} 160 520 0 0 {name=Ndown_var0_p model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 180 490 0 1 {name=l141 lab=down_plate0_p}
C {lab_pin.sym} 140 520 0 0 {name=l142 lab=down_p}
C {lab_pin.sym} 180 550 0 1 {name=l143 lab=down_plate0_p}
C {lab_pin.sym} 180 520 0 1 {name=l144 lab=vdd}
T {4 fins a unit: 0.34% duty a code} 100 565 0 0 0.2 0.2 {}
C {pfet.sym} 160 670 0 0 {name=Ndown_plate_pmos0_p model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 640 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 140 670 0 0 {name=l146 lab=c0b}
C {lab_pin.sym} 180 700 0 1 {name=l147 lab=down_plate0_p}
C {lab_pin.sym} 180 670 0 1 {name=l148 lab=vdd}
T {2+2 fins a unit: plate held within 20 mV} 100 715 0 0 0.2 0.2 {}
C {nfet.sym} 160 790 0 0 {name=Ndown_plate_nmos0_p model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 760 0 1 {name=l149 lab=down_plate0_p}
C {lab_pin.sym} 140 790 0 0 {name=l150 lab=c0b}
C {lab_pin.sym} 180 820 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 180 790 0 1 {name=l152 lab=vss}
C {pfet.sym} 460 520 0 0 {name=Ndown_var1_p model=pmos_lvt nfin=4 m=2}
C {lab_pin.sym} 480 490 0 1 {name=l153 lab=down_plate1_p}
C {lab_pin.sym} 440 520 0 0 {name=l154 lab=down_p}
C {lab_pin.sym} 480 550 0 1 {name=l155 lab=down_plate1_p}
C {lab_pin.sym} 480 520 0 1 {name=l156 lab=vdd}
T {m=2: binary weight of bit 1} 400 565 0 0 0.2 0.2 {}
C {pfet.sym} 460 670 0 0 {name=Ndown_plate_pmos1_p model=pmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 640 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 440 670 0 0 {name=l158 lab=c1b}
C {lab_pin.sym} 480 700 0 1 {name=l159 lab=down_plate1_p}
C {lab_pin.sym} 480 670 0 1 {name=l160 lab=vdd}
T {m=2: follows its varactor} 400 715 0 0 0.2 0.2 {}
C {nfet.sym} 460 790 0 0 {name=Ndown_plate_nmos1_p model=nmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 760 0 1 {name=l161 lab=down_plate1_p}
C {lab_pin.sym} 440 790 0 0 {name=l162 lab=c1b}
C {lab_pin.sym} 480 820 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 480 790 0 1 {name=l164 lab=vss}
C {pfet.sym} 760 520 0 0 {name=Ndown_var2_p model=pmos_lvt nfin=4 m=4}
C {lab_pin.sym} 780 490 0 1 {name=l165 lab=down_plate2_p}
C {lab_pin.sym} 740 520 0 0 {name=l166 lab=down_p}
C {lab_pin.sym} 780 550 0 1 {name=l167 lab=down_plate2_p}
C {lab_pin.sym} 780 520 0 1 {name=l168 lab=vdd}
T {m=4: binary weight of bit 2} 700 565 0 0 0.2 0.2 {}
C {pfet.sym} 760 670 0 0 {name=Ndown_plate_pmos2_p model=pmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 640 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 740 670 0 0 {name=l170 lab=c2b}
C {lab_pin.sym} 780 700 0 1 {name=l171 lab=down_plate2_p}
C {lab_pin.sym} 780 670 0 1 {name=l172 lab=vdd}
T {m=4: follows its varactor} 700 715 0 0 0.2 0.2 {}
C {nfet.sym} 760 790 0 0 {name=Ndown_plate_nmos2_p model=nmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 760 0 1 {name=l173 lab=down_plate2_p}
C {lab_pin.sym} 740 790 0 0 {name=l174 lab=c2b}
C {lab_pin.sym} 780 820 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 780 790 0 1 {name=l176 lab=vss}
C {pfet.sym} 1060 520 0 0 {name=Ndown_var3_p model=pmos_lvt nfin=4 m=8}
C {lab_pin.sym} 1080 490 0 1 {name=l177 lab=down_plate3_p}
C {lab_pin.sym} 1040 520 0 0 {name=l178 lab=down_p}
C {lab_pin.sym} 1080 550 0 1 {name=l179 lab=down_plate3_p}
C {lab_pin.sym} 1080 520 0 1 {name=l180 lab=vdd}
T {m=8: binary weight of bit 3} 1000 565 0 0 0.2 0.2 {}
C {pfet.sym} 1060 670 0 0 {name=Ndown_plate_pmos3_p model=pmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 640 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1040 670 0 0 {name=l182 lab=c3b}
C {lab_pin.sym} 1080 700 0 1 {name=l183 lab=down_plate3_p}
C {lab_pin.sym} 1080 670 0 1 {name=l184 lab=vdd}
T {m=8: follows its varactor} 1000 715 0 0 0.2 0.2 {}
C {nfet.sym} 1060 790 0 0 {name=Ndown_plate_nmos3_p model=nmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 760 0 1 {name=l185 lab=down_plate3_p}
C {lab_pin.sym} 1040 790 0 0 {name=l186 lab=c3b}
C {lab_pin.sym} 1080 820 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1080 790 0 1 {name=l188 lab=vss}
C {pfet.sym} 1360 520 0 0 {name=Ndown_var4_p model=pmos_lvt nfin=4 m=16}
C {lab_pin.sym} 1380 490 0 1 {name=l189 lab=down_plate4_p}
C {lab_pin.sym} 1340 520 0 0 {name=l190 lab=down_p}
C {lab_pin.sym} 1380 550 0 1 {name=l191 lab=down_plate4_p}
C {lab_pin.sym} 1380 520 0 1 {name=l192 lab=vdd}
T {m=16: binary weight of bit 4} 1300 565 0 0 0.2 0.2 {}
C {pfet.sym} 1360 670 0 0 {name=Ndown_plate_pmos4_p model=pmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 640 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1340 670 0 0 {name=l194 lab=c4b}
C {lab_pin.sym} 1380 700 0 1 {name=l195 lab=down_plate4_p}
C {lab_pin.sym} 1380 670 0 1 {name=l196 lab=vdd}
T {m=16: follows its varactor} 1300 715 0 0 0.2 0.2 {}
C {nfet.sym} 1360 790 0 0 {name=Ndown_plate_nmos4_p model=nmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 760 0 1 {name=l197 lab=down_plate4_p}
C {lab_pin.sym} 1340 790 0 0 {name=l198 lab=c4b}
C {lab_pin.sym} 1380 820 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1380 790 0 1 {name=l200 lab=vss}
C {pfet.sym} 1660 520 0 0 {name=Ndown_var5_p model=pmos_lvt nfin=4 m=32}
C {lab_pin.sym} 1680 490 0 1 {name=l201 lab=down_plate5_p}
C {lab_pin.sym} 1640 520 0 0 {name=l202 lab=down_p}
C {lab_pin.sym} 1680 550 0 1 {name=l203 lab=down_plate5_p}
C {lab_pin.sym} 1680 520 0 1 {name=l204 lab=vdd}
T {m=32: binary weight of bit 5} 1600 565 0 0 0.2 0.2 {}
C {pfet.sym} 1660 670 0 0 {name=Ndown_plate_pmos5_p model=pmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 640 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1640 670 0 0 {name=l206 lab=c5b}
C {lab_pin.sym} 1680 700 0 1 {name=l207 lab=down_plate5_p}
C {lab_pin.sym} 1680 670 0 1 {name=l208 lab=vdd}
T {m=32: follows its varactor} 1600 715 0 0 0.2 0.2 {}
C {nfet.sym} 1660 790 0 0 {name=Ndown_plate_nmos5_p model=nmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 760 0 1 {name=l209 lab=down_plate5_p}
C {lab_pin.sym} 1640 790 0 0 {name=l210 lab=c5b}
C {lab_pin.sym} 1680 820 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1680 790 0 1 {name=l212 lab=vss}
T {split driver and output} 2000 30 0 0 0.4 0.4 {}
C {pfet.sym} 2100 150 0 0 {name=Npullup_p model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2120 120 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2080 150 0 0 {name=l214 lab=up_p}
C {lab_pin.sym} 2120 180 0 1 {name=l215 lab=mid_p}
C {lab_pin.sym} 2120 150 0 1 {name=l216 lab=vdd}
T {4 fins: turns on as the up ramp falls} 2040 195 0 0 0.2 0.2 {}
C {nfet.sym} 2100 330 0 0 {name=Npulldown_p model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2120 300 0 1 {name=l217 lab=mid_p}
C {lab_pin.sym} 2080 330 0 0 {name=l218 lab=down_p}
C {lab_pin.sym} 2120 360 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2120 330 0 1 {name=l220 lab=vss}
T {4 fins: turns on as the down ramp rises} 2040 375 0 0 0.2 0.2 {}
C {pfet.sym} 2400 150 0 0 {name=Nbuf1_p_pmos model=pmos_lvt nfin=8 m=1}
C {lab_pin.sym} 2420 120 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 2380 150 0 0 {name=l222 lab=mid_p}
C {lab_pin.sym} 2420 180 0 1 {name=l223 lab=drive_p}
C {lab_pin.sym} 2420 150 0 1 {name=l224 lab=vdd}
T {6+8 fins: ratio puts the pair crossing at VDD/2} 2340 195 0 0 0.2 0.2 {}
C {nfet.sym} 2400 270 0 0 {name=Nbuf1_p_nmos model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2420 240 0 1 {name=l225 lab=drive_p}
C {lab_pin.sym} 2380 270 0 0 {name=l226 lab=mid_p}
C {lab_pin.sym} 2420 300 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2420 270 0 1 {name=l228 lab=vss}
C {pfet.sym} 2700 150 0 0 {name=Nbuf2_p_pmos model=pmos_lvt nfin=22 m=1}
C {lab_pin.sym} 2720 120 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2680 150 0 0 {name=l230 lab=drive_p}
C {lab_pin.sym} 2720 180 0 1 {name=l231 lab=ckp_out}
C {lab_pin.sym} 2720 150 0 1 {name=l232 lab=vdd}
T {16+22 fins: 10 ps edge into 10 fF, 13 ps at slow} 2640 195 0 0 0.2 0.2 {}
C {nfet.sym} 2700 270 0 0 {name=Nbuf2_p_nmos model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 2720 240 0 1 {name=l233 lab=ckp_out}
C {lab_pin.sym} 2680 270 0 0 {name=l234 lab=drive_p}
C {lab_pin.sym} 2720 300 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2720 270 0 1 {name=l236 lab=vss}
T {ckn half} -300 1040 0 0 0.4 0.4 {}
T {up ramp} -300 1180 0 0 0.4 0.4 {}
C {pfet.sym} -200 1300 0 0 {name=Nup_reset_n model=pmos_lvt nfin=8 m=1}
C {lab_pin.sym} -180 1270 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} -220 1300 0 0 {name=l238 lab=ckn_in}
C {lab_pin.sym} -180 1330 0 1 {name=l239 lab=up_n}
C {lab_pin.sym} -180 1300 0 1 {name=l240 lab=vdd}
T {8 fins: recharges the full bank in a half period} -260 1345 0 0 0.2 0.2 {}
C {res.sym} -180 1390 0 0 {name=Rup_n value=1.5k}
C {lab_pin.sym} -180 1360 0 1 {name=l241 lab=up_n}
C {lab_pin.sym} -180 1420 0 1 {name=l242 lab=up_res_n}
T {1.5k: ramp slope, keeps the range flat over corners} -140 1380 0 0 0.2 0.2 {}
C {nfet.sym} -200 1480 0 0 {name=Nup_pull_n model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} -180 1450 0 1 {name=l243 lab=up_res_n}
C {lab_pin.sym} -220 1480 0 0 {name=l244 lab=ckn_in}
C {lab_pin.sym} -180 1510 0 1 {name=l245 lab=vss}
C {lab_pin.sym} -180 1480 0 1 {name=l246 lab=vss}
T {6 fins: small against 1.5k} -260 1525 0 0 0.2 0.2 {}
T {down ramp} -300 1700 0 0 0.4 0.4 {}
C {pfet.sym} -200 1820 0 0 {name=Ndown_pull_n model=pmos_lvt nfin=6 m=1}
C {lab_pin.sym} -180 1790 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} -220 1820 0 0 {name=l248 lab=ckn_in}
C {lab_pin.sym} -180 1850 0 1 {name=l249 lab=down_res_n}
C {lab_pin.sym} -180 1820 0 1 {name=l250 lab=vdd}
T {6 fins: small against 1.5k} -260 1865 0 0 0.2 0.2 {}
C {res.sym} -180 1910 0 0 {name=Rdown_n value=1.5k}
C {lab_pin.sym} -180 1880 0 1 {name=l251 lab=down_res_n}
C {lab_pin.sym} -180 1940 0 1 {name=l252 lab=down_n}
T {1.5k: ramp slope, keeps the range flat over corners} -140 1900 0 0 0.2 0.2 {}
C {nfet.sym} -200 2000 0 0 {name=Ndown_reset_n model=nmos_lvt nfin=8 m=1}
C {lab_pin.sym} -180 1970 0 1 {name=l253 lab=down_n}
C {lab_pin.sym} -220 2000 0 0 {name=l254 lab=ckn_in}
C {lab_pin.sym} -180 2030 0 1 {name=l255 lab=vss}
C {lab_pin.sym} -180 2000 0 1 {name=l256 lab=vss}
T {8 fins: discharges the full bank in a half period} -260 2045 0 0 0.2 0.2 {}
T {up bank (code)} 100 1180 0 0 0.4 0.4 {}
C {nfet.sym} 160 1300 0 0 {name=Nup_var0_n model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 180 1270 0 1 {name=l257 lab=up_plate0_n}
C {lab_pin.sym} 140 1300 0 0 {name=l258 lab=up_n}
C {lab_pin.sym} 180 1330 0 1 {name=l259 lab=up_plate0_n}
C {lab_pin.sym} 180 1300 0 1 {name=l260 lab=vss}
T {4 fins a unit: 0.34% duty a code} 100 1345 0 0 0.2 0.2 {}
C {pfet.sym} 160 1450 0 0 {name=Nup_plate_pmos0_n model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 1420 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 140 1450 0 0 {name=l262 lab=c0}
C {lab_pin.sym} 180 1480 0 1 {name=l263 lab=up_plate0_n}
C {lab_pin.sym} 180 1450 0 1 {name=l264 lab=vdd}
T {2+2 fins a unit: plate held within 20 mV} 100 1495 0 0 0.2 0.2 {}
C {nfet.sym} 160 1570 0 0 {name=Nup_plate_nmos0_n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 1540 0 1 {name=l265 lab=up_plate0_n}
C {lab_pin.sym} 140 1570 0 0 {name=l266 lab=c0}
C {lab_pin.sym} 180 1600 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 180 1570 0 1 {name=l268 lab=vss}
C {nfet.sym} 460 1300 0 0 {name=Nup_var1_n model=nmos_lvt nfin=4 m=2}
C {lab_pin.sym} 480 1270 0 1 {name=l269 lab=up_plate1_n}
C {lab_pin.sym} 440 1300 0 0 {name=l270 lab=up_n}
C {lab_pin.sym} 480 1330 0 1 {name=l271 lab=up_plate1_n}
C {lab_pin.sym} 480 1300 0 1 {name=l272 lab=vss}
T {m=2: binary weight of bit 1} 400 1345 0 0 0.2 0.2 {}
C {pfet.sym} 460 1450 0 0 {name=Nup_plate_pmos1_n model=pmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 1420 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 440 1450 0 0 {name=l274 lab=c1}
C {lab_pin.sym} 480 1480 0 1 {name=l275 lab=up_plate1_n}
C {lab_pin.sym} 480 1450 0 1 {name=l276 lab=vdd}
T {m=2: follows its varactor} 400 1495 0 0 0.2 0.2 {}
C {nfet.sym} 460 1570 0 0 {name=Nup_plate_nmos1_n model=nmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 1540 0 1 {name=l277 lab=up_plate1_n}
C {lab_pin.sym} 440 1570 0 0 {name=l278 lab=c1}
C {lab_pin.sym} 480 1600 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 480 1570 0 1 {name=l280 lab=vss}
C {nfet.sym} 760 1300 0 0 {name=Nup_var2_n model=nmos_lvt nfin=4 m=4}
C {lab_pin.sym} 780 1270 0 1 {name=l281 lab=up_plate2_n}
C {lab_pin.sym} 740 1300 0 0 {name=l282 lab=up_n}
C {lab_pin.sym} 780 1330 0 1 {name=l283 lab=up_plate2_n}
C {lab_pin.sym} 780 1300 0 1 {name=l284 lab=vss}
T {m=4: binary weight of bit 2} 700 1345 0 0 0.2 0.2 {}
C {pfet.sym} 760 1450 0 0 {name=Nup_plate_pmos2_n model=pmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 1420 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 740 1450 0 0 {name=l286 lab=c2}
C {lab_pin.sym} 780 1480 0 1 {name=l287 lab=up_plate2_n}
C {lab_pin.sym} 780 1450 0 1 {name=l288 lab=vdd}
T {m=4: follows its varactor} 700 1495 0 0 0.2 0.2 {}
C {nfet.sym} 760 1570 0 0 {name=Nup_plate_nmos2_n model=nmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 1540 0 1 {name=l289 lab=up_plate2_n}
C {lab_pin.sym} 740 1570 0 0 {name=l290 lab=c2}
C {lab_pin.sym} 780 1600 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 780 1570 0 1 {name=l292 lab=vss}
C {nfet.sym} 1060 1300 0 0 {name=Nup_var3_n model=nmos_lvt nfin=4 m=8}
C {lab_pin.sym} 1080 1270 0 1 {name=l293 lab=up_plate3_n}
C {lab_pin.sym} 1040 1300 0 0 {name=l294 lab=up_n}
C {lab_pin.sym} 1080 1330 0 1 {name=l295 lab=up_plate3_n}
C {lab_pin.sym} 1080 1300 0 1 {name=l296 lab=vss}
T {m=8: binary weight of bit 3} 1000 1345 0 0 0.2 0.2 {}
C {pfet.sym} 1060 1450 0 0 {name=Nup_plate_pmos3_n model=pmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 1420 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1040 1450 0 0 {name=l298 lab=c3}
C {lab_pin.sym} 1080 1480 0 1 {name=l299 lab=up_plate3_n}
C {lab_pin.sym} 1080 1450 0 1 {name=l300 lab=vdd}
T {m=8: follows its varactor} 1000 1495 0 0 0.2 0.2 {}
C {nfet.sym} 1060 1570 0 0 {name=Nup_plate_nmos3_n model=nmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 1540 0 1 {name=l301 lab=up_plate3_n}
C {lab_pin.sym} 1040 1570 0 0 {name=l302 lab=c3}
C {lab_pin.sym} 1080 1600 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1080 1570 0 1 {name=l304 lab=vss}
C {nfet.sym} 1360 1300 0 0 {name=Nup_var4_n model=nmos_lvt nfin=4 m=16}
C {lab_pin.sym} 1380 1270 0 1 {name=l305 lab=up_plate4_n}
C {lab_pin.sym} 1340 1300 0 0 {name=l306 lab=up_n}
C {lab_pin.sym} 1380 1330 0 1 {name=l307 lab=up_plate4_n}
C {lab_pin.sym} 1380 1300 0 1 {name=l308 lab=vss}
T {m=16: binary weight of bit 4} 1300 1345 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1450 0 0 {name=Nup_plate_pmos4_n model=pmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 1420 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1340 1450 0 0 {name=l310 lab=c4}
C {lab_pin.sym} 1380 1480 0 1 {name=l311 lab=up_plate4_n}
C {lab_pin.sym} 1380 1450 0 1 {name=l312 lab=vdd}
T {m=16: follows its varactor} 1300 1495 0 0 0.2 0.2 {}
C {nfet.sym} 1360 1570 0 0 {name=Nup_plate_nmos4_n model=nmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 1540 0 1 {name=l313 lab=up_plate4_n}
C {lab_pin.sym} 1340 1570 0 0 {name=l314 lab=c4}
C {lab_pin.sym} 1380 1600 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1380 1570 0 1 {name=l316 lab=vss}
C {nfet.sym} 1660 1300 0 0 {name=Nup_var5_n model=nmos_lvt nfin=4 m=32}
C {lab_pin.sym} 1680 1270 0 1 {name=l317 lab=up_plate5_n}
C {lab_pin.sym} 1640 1300 0 0 {name=l318 lab=up_n}
C {lab_pin.sym} 1680 1330 0 1 {name=l319 lab=up_plate5_n}
C {lab_pin.sym} 1680 1300 0 1 {name=l320 lab=vss}
T {m=32: binary weight of bit 5} 1600 1345 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1450 0 0 {name=Nup_plate_pmos5_n model=pmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 1420 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1640 1450 0 0 {name=l322 lab=c5}
C {lab_pin.sym} 1680 1480 0 1 {name=l323 lab=up_plate5_n}
C {lab_pin.sym} 1680 1450 0 1 {name=l324 lab=vdd}
T {m=32: follows its varactor} 1600 1495 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1570 0 0 {name=Nup_plate_nmos5_n model=nmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 1540 0 1 {name=l325 lab=up_plate5_n}
C {lab_pin.sym} 1640 1570 0 0 {name=l326 lab=c5}
C {lab_pin.sym} 1680 1600 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1680 1570 0 1 {name=l328 lab=vss}
T {down bank (complement)} 100 1700 0 0 0.4 0.4 {}
C {pfet.sym} 160 1820 0 0 {name=Ndown_var0_n model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 180 1790 0 1 {name=l329 lab=down_plate0_n}
C {lab_pin.sym} 140 1820 0 0 {name=l330 lab=down_n}
C {lab_pin.sym} 180 1850 0 1 {name=l331 lab=down_plate0_n}
C {lab_pin.sym} 180 1820 0 1 {name=l332 lab=vdd}
T {4 fins a unit: 0.34% duty a code} 100 1865 0 0 0.2 0.2 {}
C {pfet.sym} 160 1970 0 0 {name=Ndown_plate_pmos0_n model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 1940 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 140 1970 0 0 {name=l334 lab=c0}
C {lab_pin.sym} 180 2000 0 1 {name=l335 lab=down_plate0_n}
C {lab_pin.sym} 180 1970 0 1 {name=l336 lab=vdd}
T {2+2 fins a unit: plate held within 20 mV} 100 2015 0 0 0.2 0.2 {}
C {nfet.sym} 160 2090 0 0 {name=Ndown_plate_nmos0_n model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 180 2060 0 1 {name=l337 lab=down_plate0_n}
C {lab_pin.sym} 140 2090 0 0 {name=l338 lab=c0}
C {lab_pin.sym} 180 2120 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 180 2090 0 1 {name=l340 lab=vss}
C {pfet.sym} 460 1820 0 0 {name=Ndown_var1_n model=pmos_lvt nfin=4 m=2}
C {lab_pin.sym} 480 1790 0 1 {name=l341 lab=down_plate1_n}
C {lab_pin.sym} 440 1820 0 0 {name=l342 lab=down_n}
C {lab_pin.sym} 480 1850 0 1 {name=l343 lab=down_plate1_n}
C {lab_pin.sym} 480 1820 0 1 {name=l344 lab=vdd}
T {m=2: binary weight of bit 1} 400 1865 0 0 0.2 0.2 {}
C {pfet.sym} 460 1970 0 0 {name=Ndown_plate_pmos1_n model=pmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 1940 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 440 1970 0 0 {name=l346 lab=c1}
C {lab_pin.sym} 480 2000 0 1 {name=l347 lab=down_plate1_n}
C {lab_pin.sym} 480 1970 0 1 {name=l348 lab=vdd}
T {m=2: follows its varactor} 400 2015 0 0 0.2 0.2 {}
C {nfet.sym} 460 2090 0 0 {name=Ndown_plate_nmos1_n model=nmos_lvt nfin=2 m=2}
C {lab_pin.sym} 480 2060 0 1 {name=l349 lab=down_plate1_n}
C {lab_pin.sym} 440 2090 0 0 {name=l350 lab=c1}
C {lab_pin.sym} 480 2120 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 480 2090 0 1 {name=l352 lab=vss}
C {pfet.sym} 760 1820 0 0 {name=Ndown_var2_n model=pmos_lvt nfin=4 m=4}
C {lab_pin.sym} 780 1790 0 1 {name=l353 lab=down_plate2_n}
C {lab_pin.sym} 740 1820 0 0 {name=l354 lab=down_n}
C {lab_pin.sym} 780 1850 0 1 {name=l355 lab=down_plate2_n}
C {lab_pin.sym} 780 1820 0 1 {name=l356 lab=vdd}
T {m=4: binary weight of bit 2} 700 1865 0 0 0.2 0.2 {}
C {pfet.sym} 760 1970 0 0 {name=Ndown_plate_pmos2_n model=pmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 1940 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 740 1970 0 0 {name=l358 lab=c2}
C {lab_pin.sym} 780 2000 0 1 {name=l359 lab=down_plate2_n}
C {lab_pin.sym} 780 1970 0 1 {name=l360 lab=vdd}
T {m=4: follows its varactor} 700 2015 0 0 0.2 0.2 {}
C {nfet.sym} 760 2090 0 0 {name=Ndown_plate_nmos2_n model=nmos_lvt nfin=2 m=4}
C {lab_pin.sym} 780 2060 0 1 {name=l361 lab=down_plate2_n}
C {lab_pin.sym} 740 2090 0 0 {name=l362 lab=c2}
C {lab_pin.sym} 780 2120 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 780 2090 0 1 {name=l364 lab=vss}
C {pfet.sym} 1060 1820 0 0 {name=Ndown_var3_n model=pmos_lvt nfin=4 m=8}
C {lab_pin.sym} 1080 1790 0 1 {name=l365 lab=down_plate3_n}
C {lab_pin.sym} 1040 1820 0 0 {name=l366 lab=down_n}
C {lab_pin.sym} 1080 1850 0 1 {name=l367 lab=down_plate3_n}
C {lab_pin.sym} 1080 1820 0 1 {name=l368 lab=vdd}
T {m=8: binary weight of bit 3} 1000 1865 0 0 0.2 0.2 {}
C {pfet.sym} 1060 1970 0 0 {name=Ndown_plate_pmos3_n model=pmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 1940 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 1040 1970 0 0 {name=l370 lab=c3}
C {lab_pin.sym} 1080 2000 0 1 {name=l371 lab=down_plate3_n}
C {lab_pin.sym} 1080 1970 0 1 {name=l372 lab=vdd}
T {m=8: follows its varactor} 1000 2015 0 0 0.2 0.2 {}
C {nfet.sym} 1060 2090 0 0 {name=Ndown_plate_nmos3_n model=nmos_lvt nfin=2 m=8}
C {lab_pin.sym} 1080 2060 0 1 {name=l373 lab=down_plate3_n}
C {lab_pin.sym} 1040 2090 0 0 {name=l374 lab=c3}
C {lab_pin.sym} 1080 2120 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1080 2090 0 1 {name=l376 lab=vss}
C {pfet.sym} 1360 1820 0 0 {name=Ndown_var4_n model=pmos_lvt nfin=4 m=16}
C {lab_pin.sym} 1380 1790 0 1 {name=l377 lab=down_plate4_n}
C {lab_pin.sym} 1340 1820 0 0 {name=l378 lab=down_n}
C {lab_pin.sym} 1380 1850 0 1 {name=l379 lab=down_plate4_n}
C {lab_pin.sym} 1380 1820 0 1 {name=l380 lab=vdd}
T {m=16: binary weight of bit 4} 1300 1865 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1970 0 0 {name=Ndown_plate_pmos4_n model=pmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 1940 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 1340 1970 0 0 {name=l382 lab=c4}
C {lab_pin.sym} 1380 2000 0 1 {name=l383 lab=down_plate4_n}
C {lab_pin.sym} 1380 1970 0 1 {name=l384 lab=vdd}
T {m=16: follows its varactor} 1300 2015 0 0 0.2 0.2 {}
C {nfet.sym} 1360 2090 0 0 {name=Ndown_plate_nmos4_n model=nmos_lvt nfin=2 m=16}
C {lab_pin.sym} 1380 2060 0 1 {name=l385 lab=down_plate4_n}
C {lab_pin.sym} 1340 2090 0 0 {name=l386 lab=c4}
C {lab_pin.sym} 1380 2120 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 1380 2090 0 1 {name=l388 lab=vss}
C {pfet.sym} 1660 1820 0 0 {name=Ndown_var5_n model=pmos_lvt nfin=4 m=32}
C {lab_pin.sym} 1680 1790 0 1 {name=l389 lab=down_plate5_n}
C {lab_pin.sym} 1640 1820 0 0 {name=l390 lab=down_n}
C {lab_pin.sym} 1680 1850 0 1 {name=l391 lab=down_plate5_n}
C {lab_pin.sym} 1680 1820 0 1 {name=l392 lab=vdd}
T {m=32: binary weight of bit 5} 1600 1865 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1970 0 0 {name=Ndown_plate_pmos5_n model=pmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 1940 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 1640 1970 0 0 {name=l394 lab=c5}
C {lab_pin.sym} 1680 2000 0 1 {name=l395 lab=down_plate5_n}
C {lab_pin.sym} 1680 1970 0 1 {name=l396 lab=vdd}
T {m=32: follows its varactor} 1600 2015 0 0 0.2 0.2 {}
C {nfet.sym} 1660 2090 0 0 {name=Ndown_plate_nmos5_n model=nmos_lvt nfin=2 m=32}
C {lab_pin.sym} 1680 2060 0 1 {name=l397 lab=down_plate5_n}
C {lab_pin.sym} 1640 2090 0 0 {name=l398 lab=c5}
C {lab_pin.sym} 1680 2120 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 1680 2090 0 1 {name=l400 lab=vss}
T {split driver and output} 2000 1330 0 0 0.4 0.4 {}
C {pfet.sym} 2100 1450 0 0 {name=Npullup_n model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2120 1420 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 2080 1450 0 0 {name=l402 lab=up_n}
C {lab_pin.sym} 2120 1480 0 1 {name=l403 lab=mid_n}
C {lab_pin.sym} 2120 1450 0 1 {name=l404 lab=vdd}
T {4 fins: turns on as the up ramp falls} 2040 1495 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1630 0 0 {name=Npulldown_n model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2120 1600 0 1 {name=l405 lab=mid_n}
C {lab_pin.sym} 2080 1630 0 0 {name=l406 lab=down_n}
C {lab_pin.sym} 2120 1660 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 2120 1630 0 1 {name=l408 lab=vss}
T {4 fins: turns on as the down ramp rises} 2040 1675 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1450 0 0 {name=Nbuf1_n_pmos model=pmos_lvt nfin=8 m=1}
C {lab_pin.sym} 2420 1420 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 2380 1450 0 0 {name=l410 lab=mid_n}
C {lab_pin.sym} 2420 1480 0 1 {name=l411 lab=drive_n}
C {lab_pin.sym} 2420 1450 0 1 {name=l412 lab=vdd}
T {6+8 fins: ratio puts the pair crossing at VDD/2} 2340 1495 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1570 0 0 {name=Nbuf1_n_nmos model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 2420 1540 0 1 {name=l413 lab=drive_n}
C {lab_pin.sym} 2380 1570 0 0 {name=l414 lab=mid_n}
C {lab_pin.sym} 2420 1600 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 2420 1570 0 1 {name=l416 lab=vss}
C {pfet.sym} 2700 1450 0 0 {name=Nbuf2_n_pmos model=pmos_lvt nfin=22 m=1}
C {lab_pin.sym} 2720 1420 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 2680 1450 0 0 {name=l418 lab=drive_n}
C {lab_pin.sym} 2720 1480 0 1 {name=l419 lab=ckn_out}
C {lab_pin.sym} 2720 1450 0 1 {name=l420 lab=vdd}
T {16+22 fins: 10 ps edge into 10 fF, 13 ps at slow} 2640 1495 0 0 0.2 0.2 {}
C {nfet.sym} 2700 1570 0 0 {name=Nbuf2_n_nmos model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 2720 1540 0 1 {name=l421 lab=ckn_out}
C {lab_pin.sym} 2680 1570 0 0 {name=l422 lab=drive_n}
C {lab_pin.sym} 2720 1600 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 2720 1570 0 1 {name=l424 lab=vss}
T {fixed unit} 1900 580 0 0 0.4 0.4 {}
T {fixed unit} 1900 1880 0 0 0.4 0.4 {}
C {nfet.sym} 2000 700 0 0 {name=Nup_fixed_p model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2020 670 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l426 lab=up_p}
C {lab_pin.sym} 2020 730 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l428 lab=vss}
T {one unit, always on: centres code 32} 1940 745 0 0 0.2 0.2 {}
C {pfet.sym} 2000 2000 0 0 {name=Ndown_fixed_n model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2020 1970 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 1980 2000 0 0 {name=l430 lab=down_n}
C {lab_pin.sym} 2020 2030 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 2020 2000 0 1 {name=l432 lab=vdd}
T {one unit, always on: centres code 32} 1940 2045 0 0 0.2 0.2 {}
T {pair keeper} 2700 950 0 0 0.4 0.4 {}
C {pfet.sym} 2700 1050 0 0 {name=Nkeep_pn_pmos model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 2720 1020 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 2680 1050 0 0 {name=l434 lab=mid_p}
C {lab_pin.sym} 2720 1080 0 1 {name=l435 lab=mid_n}
C {lab_pin.sym} 2720 1050 0 1 {name=l436 lab=vdd}
T {3+3 fins: ties the halves, crossing near VDD/2} 2640 1095 0 0 0.2 0.2 {}
C {nfet.sym} 2700 1170 0 0 {name=Nkeep_pn_nmos model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 2720 1140 0 1 {name=l437 lab=mid_n}
C {lab_pin.sym} 2680 1170 0 0 {name=l438 lab=mid_p}
C {lab_pin.sym} 2720 1200 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 2720 1170 0 1 {name=l440 lab=vss}
C {pfet.sym} 3000 1050 0 0 {name=Nkeep_np_pmos model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 3020 1020 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} 2980 1050 0 0 {name=l442 lab=mid_n}
C {lab_pin.sym} 3020 1080 0 1 {name=l443 lab=mid_p}
C {lab_pin.sym} 3020 1050 0 1 {name=l444 lab=vdd}
C {nfet.sym} 3000 1170 0 0 {name=Nkeep_np_nmos model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 3020 1140 0 1 {name=l445 lab=mid_p}
C {lab_pin.sym} 2980 1170 0 0 {name=l446 lab=mid_n}
C {lab_pin.sym} 3020 1200 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 3020 1170 0 1 {name=l448 lab=vss}
