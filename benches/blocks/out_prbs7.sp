* PRBS7 pattern sources for the output-stage benches (x^7 + x^6 + 1, 127 bits, 62.5 ps UI, 15 ps edges)

.subckt out_prbs7_true out params: delay=0
Vpattern out 0 pwl(
+ 0p {vdd} 15p 0 375p 0 390p {vdd} 437.5p {vdd} 452.5p 0 750p 0 765p {vdd} 875p {vdd}
+ 890p 0 1125p 0 1140p {vdd} 1187.5p {vdd} 1202.5p 0 1250p 0 1265p {vdd} 1312.5p {vdd}
+ 1327.5p 0 1500p 0 1515p {vdd} 1750p {vdd} 1765p 0 1875p 0 1890p {vdd} 1937.5p {vdd}
+ 1952.5p 0 2125p 0 2140p {vdd} 2187.5p {vdd} 2202.5p 0 2250p 0 2265p {vdd} 2375p {vdd}
+ 2390p 0 2500p 0 2515p {vdd} 2687.5p {vdd} 2702.5p 0 2750p 0 2765p {vdd} 2812.5p {vdd}
+ 2827.5p 0 2875p 0 2890p {vdd} 2937.5p {vdd} 2952.5p 0 3062.5p 0 3077.5p {vdd} 3375p {vdd}
+ 3390p 0 3437.5p 0 3452.5p {vdd} 3500p {vdd} 3515p 0 3750p 0 3765p {vdd} 3937.5p {vdd}
+ 3952.5p 0 4125p 0 4140p {vdd} 4187.5p {vdd} 4202.5p 0 4312.5p 0 4327.5p {vdd} 4375p {vdd}
+ 4390p 0 4500p 0 4515p {vdd} 4625p {vdd} 4640p 0 4687.5p 0 4702.5p {vdd} 4812.5p {vdd}
+ 4827.5p 0 4875p 0 4890p {vdd} 4937.5p {vdd} 4952.5p 0 5000p 0 5015p {vdd} 5125p {vdd}
+ 5140p 0 5187.5p 0 5202.5p {vdd} 5437.5p {vdd} 5452.5p 0 5500p 0 5515p {vdd} 5625p {vdd}
+ 5640p 0 5812.5p 0 5827.5p {vdd} 5937.5p {vdd} 5952.5p 0 6000p 0 6015p {vdd} 6062.5p {vdd}
+ 6077.5p 0 6187.5p 0 6202.5p {vdd} 6250p {vdd} 6265p 0 6312.5p 0 6327.5p {vdd} 6500p {vdd}
+ 6515p 0 6562.5p 0 6577.5p {vdd} 6750p {vdd} 6765p 0 6875p 0 6890p {vdd} 7000p {vdd}
+ 7015p 0 7125p 0 7140p {vdd} 7187.5p {vdd} 7202.5p 0 7250p 0 7265p {vdd} 7312.5p {vdd}
+ 7327.5p 0 7375p 0 7390p {vdd} 7437.5p {vdd} 7452.5p 0 7500p 0 7515p {vdd} 7937.5p {vdd}
+ ) r=0 td={delay}
.ends out_prbs7_true

.subckt out_prbs7_comp out params: delay=0
Vpattern out 0 pwl(
+ 0p 0 15p {vdd} 375p {vdd} 390p 0 437.5p 0 452.5p {vdd} 750p {vdd} 765p 0 875p 0
+ 890p {vdd} 1125p {vdd} 1140p 0 1187.5p 0 1202.5p {vdd} 1250p {vdd} 1265p 0 1312.5p 0
+ 1327.5p {vdd} 1500p {vdd} 1515p 0 1750p 0 1765p {vdd} 1875p {vdd} 1890p 0 1937.5p 0
+ 1952.5p {vdd} 2125p {vdd} 2140p 0 2187.5p 0 2202.5p {vdd} 2250p {vdd} 2265p 0 2375p 0
+ 2390p {vdd} 2500p {vdd} 2515p 0 2687.5p 0 2702.5p {vdd} 2750p {vdd} 2765p 0 2812.5p 0
+ 2827.5p {vdd} 2875p {vdd} 2890p 0 2937.5p 0 2952.5p {vdd} 3062.5p {vdd} 3077.5p 0 3375p 0
+ 3390p {vdd} 3437.5p {vdd} 3452.5p 0 3500p 0 3515p {vdd} 3750p {vdd} 3765p 0 3937.5p 0
+ 3952.5p {vdd} 4125p {vdd} 4140p 0 4187.5p 0 4202.5p {vdd} 4312.5p {vdd} 4327.5p 0 4375p 0
+ 4390p {vdd} 4500p {vdd} 4515p 0 4625p 0 4640p {vdd} 4687.5p {vdd} 4702.5p 0 4812.5p 0
+ 4827.5p {vdd} 4875p {vdd} 4890p 0 4937.5p 0 4952.5p {vdd} 5000p {vdd} 5015p 0 5125p 0
+ 5140p {vdd} 5187.5p {vdd} 5202.5p 0 5437.5p 0 5452.5p {vdd} 5500p {vdd} 5515p 0 5625p 0
+ 5640p {vdd} 5812.5p {vdd} 5827.5p 0 5937.5p 0 5952.5p {vdd} 6000p {vdd} 6015p 0 6062.5p 0
+ 6077.5p {vdd} 6187.5p {vdd} 6202.5p 0 6250p 0 6265p {vdd} 6312.5p {vdd} 6327.5p 0 6500p 0
+ 6515p {vdd} 6562.5p {vdd} 6577.5p 0 6750p 0 6765p {vdd} 6875p {vdd} 6890p 0 7000p 0
+ 7015p {vdd} 7125p {vdd} 7140p 0 7187.5p 0 7202.5p {vdd} 7250p {vdd} 7265p 0 7312.5p 0
+ 7327.5p {vdd} 7375p {vdd} 7390p 0 7437.5p 0 7452.5p {vdd} 7500p {vdd} 7515p 0 7937.5p 0
+ ) r=0 td={delay}
.ends out_prbs7_comp
