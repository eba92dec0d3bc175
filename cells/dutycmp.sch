v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -860 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -820 0 0 {name=p3 lab=swap}
C {ipin.sym} -900 -780 0 0 {name=p4 lab=clk}
C {opin.sym} -900 -740 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -700 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p7 lab=vss}
T {swap and clock drivers} -700 -560 0 0 0.4 0.4 {}
C {pfet.sym} -600 -440 0 0 {name=Nswapb_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} -580 -470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -440 0 0 {name=l2 lab=swap}
C {lab_pin.sym} -580 -410 0 1 {name=l3 lab=swapb}
C {lab_pin.sym} -580 -440 0 1 {name=l4 lab=vdd}
C {nfet.sym} -600 -320 0 0 {name=Nswapb_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} -580 -350 0 1 {name=l5 lab=swapb}
C {lab_pin.sym} -620 -320 0 0 {name=l6 lab=swap}
C {lab_pin.sym} -580 -290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -580 -320 0 1 {name=l8 lab=vss}
T {1+1 fins: swap moves only between decisions} -660 -255 0 0 0.2 0.2 {}
C {nfet.sym} -600 -200 0 0 {name=Nswapt_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} -580 -230 0 1 {name=l9 lab=swap}
C {lab_pin.sym} -620 -200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -580 -170 0 1 {name=l11 lab=swapt}
C {lab_pin.sym} -580 -200 0 1 {name=l12 lab=vss}
C {pfet.sym} -440 -200 0 0 {name=Nswapt_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} -420 -230 0 1 {name=l13 lab=swap}
C {lab_pin.sym} -460 -200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -420 -170 0 1 {name=l15 lab=swapt}
C {lab_pin.sym} -420 -200 0 1 {name=l16 lab=vdd}
T {1+1 fins, always on: delays swapt as the inverter delays swapb} -660 -140 0 0 0.2 0.2 {}
C {pfet.sym} -300 -440 0 0 {name=Nclkb_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} -280 -470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -320 -440 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -280 -410 0 1 {name=l19 lab=clkb}
C {lab_pin.sym} -280 -440 0 1 {name=l20 lab=vdd}
C {nfet.sym} -300 -320 0 0 {name=Nclkb_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} -280 -350 0 1 {name=l21 lab=clkb}
C {lab_pin.sym} -320 -320 0 0 {name=l22 lab=clk}
C {lab_pin.sym} -280 -290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 -320 0 1 {name=l24 lab=vss}
T {1+1 fins: light load on the logic} -360 -255 0 0 0.2 0.2 {}
C {pfet.sym} 0 -440 0 0 {name=Nclki_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 -470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 20 -410 0 1 {name=l27 lab=clki}
C {lab_pin.sym} 20 -440 0 1 {name=l28 lab=vdd}
C {nfet.sym} 0 -320 0 0 {name=Nclki_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 -350 0 1 {name=l29 lab=clki}
C {lab_pin.sym} -20 -320 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 20 -290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l32 lab=vss}
T {1+1 fins: a slower edge kicks the latch nodes less} -60 -255 0 0 0.2 0.2 {}
T {input crossing} 400 -560 0 0 0.4 0.4 {}
C {nfet.sym} 400 -440 0 0 {name=Ntg_pa_nmos model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 420 -470 0 1 {name=l33 lab=inp}
C {lab_pin.sym} 380 -440 0 0 {name=l34 lab=swapb}
C {lab_pin.sym} 420 -410 0 1 {name=l35 lab=ga}
C {lab_pin.sym} 420 -440 0 1 {name=l36 lab=vss}
C {pfet.sym} 560 -440 0 0 {name=Ntg_pa_pmos model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 580 -470 0 1 {name=l37 lab=inp}
C {lab_pin.sym} 540 -440 0 0 {name=l38 lab=swapt}
C {lab_pin.sym} 580 -410 0 1 {name=l39 lab=ga}
C {lab_pin.sym} 580 -440 0 1 {name=l40 lab=vdd}
T {2+2 fins a gate: low resistance, so its mismatch hardly changes the kickback} 340 -380 0 0 0.2 0.2 {}
C {nfet.sym} 800 -440 0 0 {name=Ntg_na_nmos model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 820 -470 0 1 {name=l41 lab=inn}
C {lab_pin.sym} 780 -440 0 0 {name=l42 lab=swapt}
C {lab_pin.sym} 820 -410 0 1 {name=l43 lab=ga}
C {lab_pin.sym} 820 -440 0 1 {name=l44 lab=vss}
C {pfet.sym} 960 -440 0 0 {name=Ntg_na_pmos model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 -470 0 1 {name=l45 lab=inn}
C {lab_pin.sym} 940 -440 0 0 {name=l46 lab=swapb}
C {lab_pin.sym} 980 -410 0 1 {name=l47 lab=ga}
C {lab_pin.sym} 980 -440 0 1 {name=l48 lab=vdd}
C {nfet.sym} 400 -260 0 0 {name=Ntg_nb_nmos model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 420 -290 0 1 {name=l49 lab=inn}
C {lab_pin.sym} 380 -260 0 0 {name=l50 lab=swapb}
C {lab_pin.sym} 420 -230 0 1 {name=l51 lab=gb}
C {lab_pin.sym} 420 -260 0 1 {name=l52 lab=vss}
C {pfet.sym} 560 -260 0 0 {name=Ntg_nb_pmos model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 580 -290 0 1 {name=l53 lab=inn}
C {lab_pin.sym} 540 -260 0 0 {name=l54 lab=swapt}
C {lab_pin.sym} 580 -230 0 1 {name=l55 lab=gb}
C {lab_pin.sym} 580 -260 0 1 {name=l56 lab=vdd}
C {nfet.sym} 800 -260 0 0 {name=Ntg_pb_nmos model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 820 -290 0 1 {name=l57 lab=inp}
C {lab_pin.sym} 780 -260 0 0 {name=l58 lab=swapt}
C {lab_pin.sym} 820 -230 0 1 {name=l59 lab=gb}
C {lab_pin.sym} 820 -260 0 1 {name=l60 lab=vss}
C {pfet.sym} 960 -260 0 0 {name=Ntg_pb_pmos model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 -290 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 940 -260 0 0 {name=l62 lab=swapb}
C {lab_pin.sym} 980 -230 0 1 {name=l63 lab=gb}
C {lab_pin.sym} 980 -260 0 1 {name=l64 lab=vdd}
C {cap.sym} 1200 -440 0 0 {name=Cga value=4f}
C {lab_pin.sym} 1200 -470 0 1 {name=l65 lab=ga}
C {lab_pin.sym} 1200 -410 0 1 {name=l66 lab=vss}
T {4f: takes the pair kickback, so gate mismatch does not survive the swap} 1240 -450 0 0 0.2 0.2 {}
C {cap.sym} 1200 -260 0 0 {name=Cgb value=4f}
C {lab_pin.sym} 1200 -290 0 1 {name=l67 lab=gb}
C {lab_pin.sym} 1200 -230 0 1 {name=l68 lab=vss}
T {strongarm latch} -700 0 0 0 0.4 0.4 {}
C {nfet.sym} -400 600 0 0 {name=Ntail model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} -380 570 0 1 {name=l69 lab=tail}
C {lab_pin.sym} -420 600 0 0 {name=l70 lab=clki}
C {lab_pin.sym} -380 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -380 600 0 1 {name=l72 lab=vss}
T {6 fins: pulls the pair sources to ground early in the decision} -460 645 0 0 0.2 0.2 {}
C {nfet.sym} -600 420 0 0 {name=Nin_a model=nmos_slvt nfin=12 m=1}
C {lab_pin.sym} -580 390 0 1 {name=l73 lab=int_a}
C {lab_pin.sym} -620 420 0 0 {name=l74 lab=ga}
C {lab_pin.sym} -580 450 0 1 {name=l75 lab=tail}
C {lab_pin.sym} -580 420 0 1 {name=l76 lab=vss}
T {12 fins slvt: 0.33 V common mode at slow, offset sigma 4.1 mV} -660 465 0 0 0.2 0.2 {}
C {nfet.sym} -200 420 0 0 {name=Nin_b model=nmos_slvt nfin=12 m=1}
C {lab_pin.sym} -180 390 0 1 {name=l77 lab=int_b}
C {lab_pin.sym} -220 420 0 0 {name=l78 lab=gb}
C {lab_pin.sym} -180 450 0 1 {name=l79 lab=tail}
C {lab_pin.sym} -180 420 0 1 {name=l80 lab=vss}
T {12 fins slvt: matches Nin_a} -260 465 0 0 0.2 0.2 {}
C {nfet.sym} -600 260 0 0 {name=Nlatch_na model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} -580 230 0 1 {name=l81 lab=sa_a}
C {lab_pin.sym} -620 260 0 0 {name=l82 lab=sa_b}
C {lab_pin.sym} -580 290 0 1 {name=l83 lab=int_a}
C {lab_pin.sym} -580 260 0 1 {name=l84 lab=vss}
T {4 fins: latch mismatch is divided by the pair gain} -660 305 0 0 0.2 0.2 {}
C {nfet.sym} -200 260 0 0 {name=Nlatch_nb model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} -180 230 0 1 {name=l85 lab=sa_b}
C {lab_pin.sym} -220 260 0 0 {name=l86 lab=sa_a}
C {lab_pin.sym} -180 290 0 1 {name=l87 lab=int_b}
C {lab_pin.sym} -180 260 0 1 {name=l88 lab=vss}
C {pfet.sym} -600 100 0 0 {name=Nlatch_pa model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} -580 70 0 1 {name=l89 lab=sa_a}
C {lab_pin.sym} -620 100 0 0 {name=l90 lab=sa_b}
C {lab_pin.sym} -580 130 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -580 100 0 1 {name=l92 lab=vdd}
T {4 fins: as the nmos half} -660 145 0 0 0.2 0.2 {}
C {pfet.sym} -200 100 0 0 {name=Nlatch_pb model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} -180 70 0 1 {name=l93 lab=sa_b}
C {lab_pin.sym} -220 100 0 0 {name=l94 lab=sa_a}
C {lab_pin.sym} -180 130 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -180 100 0 1 {name=l96 lab=vdd}
C {pfet.sym} -1000 100 0 0 {name=Npre_a model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} -980 70 0 1 {name=l97 lab=sa_a}
C {lab_pin.sym} -1020 100 0 0 {name=l98 lab=clki}
C {lab_pin.sym} -980 130 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -980 100 0 1 {name=l100 lab=vdd}
T {1 fin: precharges well inside the low half, least clock kick} -1060 145 0 0 0.2 0.2 {}
C {pfet.sym} 200 100 0 0 {name=Npre_b model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 220 70 0 1 {name=l101 lab=sa_b}
C {lab_pin.sym} 180 100 0 0 {name=l102 lab=clki}
C {lab_pin.sym} 220 130 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l104 lab=vdd}
C {pfet.sym} -1000 300 0 0 {name=Npre_ia model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} -980 270 0 1 {name=l105 lab=int_a}
C {lab_pin.sym} -1020 300 0 0 {name=l106 lab=clki}
C {lab_pin.sym} -980 330 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -980 300 0 1 {name=l108 lab=vdd}
T {1 fin: drives the middle node high in precharge} -1060 345 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=Npre_ib model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 220 270 0 1 {name=l109 lab=int_b}
C {lab_pin.sym} 180 300 0 0 {name=l110 lab=clki}
C {lab_pin.sym} 220 330 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l112 lab=vdd}
C {cap.sym} -1300 100 0 0 {name=Csa_a value=1f}
C {lab_pin.sym} -1300 70 0 1 {name=l113 lab=sa_a}
C {lab_pin.sym} -1300 130 0 1 {name=l114 lab=vss}
T {1f: holds the clock kick on the latch outputs under 20 mV} -1260 90 0 0 0.2 0.2 {}
C {cap.sym} -1300 300 0 0 {name=Csa_b value=1f}
C {lab_pin.sym} -1300 270 0 1 {name=l115 lab=sa_b}
C {lab_pin.sym} -1300 330 0 1 {name=l116 lab=vss}
C {pfet.sym} -400 -100 0 0 {name=Nequal model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} -380 -130 0 1 {name=l117 lab=sa_a}
C {lab_pin.sym} -420 -100 0 0 {name=l118 lab=clki}
C {lab_pin.sym} -380 -70 0 1 {name=l119 lab=sa_b}
C {lab_pin.sym} -380 -100 0 1 {name=l120 lab=vdd}
T {1 fin: ties the outputs in precharge, so the high one is not kicked above VDD} -460 -55 0 0 0.2 0.2 {}
T {decision buffers} 600 0 0 0 0.4 0.4 {}
C {pfet.sym} 600 100 0 0 {name=Ndec_a_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 620 70 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l122 lab=sa_a}
C {lab_pin.sym} 620 130 0 1 {name=l123 lab=dec_a}
C {lab_pin.sym} 620 100 0 1 {name=l124 lab=vdd}
C {nfet.sym} 600 220 0 0 {name=Ndec_a_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 620 190 0 1 {name=l125 lab=dec_a}
C {lab_pin.sym} 580 220 0 0 {name=l126 lab=sa_a}
C {lab_pin.sym} 620 250 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l128 lab=vss}
T {1+1 fins: equal load on both halves} 540 285 0 0 0.2 0.2 {}
C {pfet.sym} 900 100 0 0 {name=Ndec_b_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 920 70 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l130 lab=sa_b}
C {lab_pin.sym} 920 130 0 1 {name=l131 lab=dec_b}
C {lab_pin.sym} 920 100 0 1 {name=l132 lab=vdd}
C {nfet.sym} 900 220 0 0 {name=Ndec_b_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 920 190 0 1 {name=l133 lab=dec_b}
C {lab_pin.sym} 880 220 0 0 {name=l134 lab=sa_b}
C {lab_pin.sym} 920 250 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l136 lab=vss}
T {output crossing} 1300 0 0 0 0.4 0.4 {}
C {nfet.sym} 1300 100 0 0 {name=Ntg_set_a_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 70 0 1 {name=l137 lab=dec_a}
C {lab_pin.sym} 1280 100 0 0 {name=l138 lab=swapb}
C {lab_pin.sym} 1320 130 0 1 {name=l139 lab=set}
C {lab_pin.sym} 1320 100 0 1 {name=l140 lab=vss}
C {pfet.sym} 1460 100 0 0 {name=Ntg_set_a_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1480 70 0 1 {name=l141 lab=dec_a}
C {lab_pin.sym} 1440 100 0 0 {name=l142 lab=swapt}
C {lab_pin.sym} 1480 130 0 1 {name=l143 lab=set}
C {lab_pin.sym} 1480 100 0 1 {name=l144 lab=vdd}
T {1+1 fins: swap also turns the output, so out means inp above inn} 1240 160 0 0 0.2 0.2 {}
C {nfet.sym} 1700 100 0 0 {name=Ntg_set_b_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1720 70 0 1 {name=l145 lab=dec_b}
C {lab_pin.sym} 1680 100 0 0 {name=l146 lab=swapt}
C {lab_pin.sym} 1720 130 0 1 {name=l147 lab=set}
C {lab_pin.sym} 1720 100 0 1 {name=l148 lab=vss}
C {pfet.sym} 1860 100 0 0 {name=Ntg_set_b_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1880 70 0 1 {name=l149 lab=dec_b}
C {lab_pin.sym} 1840 100 0 0 {name=l150 lab=swapb}
C {lab_pin.sym} 1880 130 0 1 {name=l151 lab=set}
C {lab_pin.sym} 1880 100 0 1 {name=l152 lab=vdd}
C {nfet.sym} 1300 280 0 0 {name=Ntg_reset_b_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 250 0 1 {name=l153 lab=dec_b}
C {lab_pin.sym} 1280 280 0 0 {name=l154 lab=swapb}
C {lab_pin.sym} 1320 310 0 1 {name=l155 lab=reset}
C {lab_pin.sym} 1320 280 0 1 {name=l156 lab=vss}
C {pfet.sym} 1460 280 0 0 {name=Ntg_reset_b_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1480 250 0 1 {name=l157 lab=dec_b}
C {lab_pin.sym} 1440 280 0 0 {name=l158 lab=swapt}
C {lab_pin.sym} 1480 310 0 1 {name=l159 lab=reset}
C {lab_pin.sym} 1480 280 0 1 {name=l160 lab=vdd}
C {nfet.sym} 1700 280 0 0 {name=Ntg_reset_a_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1720 250 0 1 {name=l161 lab=dec_a}
C {lab_pin.sym} 1680 280 0 0 {name=l162 lab=swapt}
C {lab_pin.sym} 1720 310 0 1 {name=l163 lab=reset}
C {lab_pin.sym} 1720 280 0 1 {name=l164 lab=vss}
C {pfet.sym} 1860 280 0 0 {name=Ntg_reset_a_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1880 250 0 1 {name=l165 lab=dec_a}
C {lab_pin.sym} 1840 280 0 0 {name=l166 lab=swapb}
C {lab_pin.sym} 1880 310 0 1 {name=l167 lab=reset}
C {lab_pin.sym} 1880 280 0 1 {name=l168 lab=vdd}
T {set-reset keeper} 600 500 0 0 0.4 0.4 {}
C {nfet.sym} 600 620 0 0 {name=Nset model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 620 590 0 1 {name=l169 lab=hold_b}
C {lab_pin.sym} 580 620 0 0 {name=l170 lab=set}
C {lab_pin.sym} 620 650 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 620 620 0 1 {name=l172 lab=vss}
T {2 fins: overpowers the 1-fin keeper pmos} 540 665 0 0 0.2 0.2 {}
C {nfet.sym} 900 620 0 0 {name=Nreset model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 920 590 0 1 {name=l173 lab=hold}
C {lab_pin.sym} 880 620 0 0 {name=l174 lab=reset}
C {lab_pin.sym} 920 650 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 920 620 0 1 {name=l176 lab=vss}
C {pfet.sym} 1300 560 0 0 {name=Nkeep_f_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 530 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1280 560 0 0 {name=l178 lab=hold}
C {lab_pin.sym} 1320 590 0 1 {name=l179 lab=hold_b}
C {lab_pin.sym} 1320 560 0 1 {name=l180 lab=vdd}
C {nfet.sym} 1300 680 0 0 {name=Nkeep_f_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1320 650 0 1 {name=l181 lab=hold_b}
C {lab_pin.sym} 1280 680 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 1320 710 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1320 680 0 1 {name=l184 lab=vss}
T {1+1 fins: weak keeper, two inverters} 1240 745 0 0 0.2 0.2 {}
C {pfet.sym} 1600 560 0 0 {name=Nkeep_r_pmos model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 530 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1580 560 0 0 {name=l186 lab=hold_b}
C {lab_pin.sym} 1620 590 0 1 {name=l187 lab=hold}
C {lab_pin.sym} 1620 560 0 1 {name=l188 lab=vdd}
C {nfet.sym} 1600 680 0 0 {name=Nkeep_r_nmos model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 650 0 1 {name=l189 lab=hold}
C {lab_pin.sym} 1580 680 0 0 {name=l190 lab=hold_b}
C {lab_pin.sym} 1620 710 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1620 680 0 1 {name=l192 lab=vss}
C {pfet.sym} 1900 560 0 0 {name=Nout_pmos model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1920 530 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1880 560 0 0 {name=l194 lab=hold_b}
C {lab_pin.sym} 1920 590 0 1 {name=l195 lab=out}
C {lab_pin.sym} 1920 560 0 1 {name=l196 lab=vdd}
C {nfet.sym} 1900 680 0 0 {name=Nout_nmos model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1920 650 0 1 {name=l197 lab=out}
C {lab_pin.sym} 1880 680 0 0 {name=l198 lab=hold_b}
C {lab_pin.sym} 1920 710 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1920 680 0 1 {name=l200 lab=vss}
T {2+2 fins: drives the logic input} 1840 745 0 0 0.2 0.2 {}
