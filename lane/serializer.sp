* pavdrive 8:4 retimer and 4:1 muxes. CK2 must fall 218.75 ps (mod 500 ps) after a P0 rise, as seen at these pins.

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270 main mainb post postb vdd vss

* byte register on the CK2 fall
xw0 d0 ck2b w0 w0_b vdd vss dff
xw1 d1 ck2b w1 w1_b vdd vss dff
xw2 d2 ck2b w2 w2_b vdd vss dff
xw3 d3 ck2b w3 w3_b vdd vss dff
xw4 d4 ck2b w4 w4_b vdd vss dff
xw5 d5 ck2b w5 w5_b vdd vss dff
xw6 d6 ck2b w6 w6_b vdd vss dff
xw7 d7 ck2b w7 w7_b vdd vss dff

* upper half, held one more half cycle
xu0 w4 ck2 u0 u0_b vdd vss dff
xu1 w5 ck2 u1 u1_b vdd vss dff
xu2 w6 ck2 u2 u2_b vdd vss dff
xu3 w7 ck2 u3 u3_b vdd vss dff

* half-cycle select, high while lane k takes the upper half
* CK2 is sampled only on P90 and P180, whose edges are the farthest from both CK2 edges.
* sel_k changes one UI after lane k is retimed, which leaves three UI for the mux2 to settle.
* sel0 is sel2 two phases later and inverted, which equals sel2 six phases later.
xs1 ck2 p90 sel1 sel1_b vdd vss dff
xs2 ck2 p180 sel2 sel2_b vdd vss dff
xs3 sel1 p270 sel3 sel3_b vdd vss dff
xs0 sel2_b p0 sel0 sel0_b vdd vss dff

* lower or upper half
xm0 w0 u0 sel0 next0 vdd vss mux2
xm1 w1 u1 sel1 next1 vdd vss mux2
xm2 w2 u2 sel2 next2 vdd vss mux2
xm3 w3 u3 sel3 next3 vdd vss mux2

* lanes retimed one slot ahead of their main slot
xr0 next0 p270 lane0 lane0_b vdd vss dff
xr1 next1 p0 lane1 lane1_b vdd vss dff
xr2 next2 p90 lane2 lane2_b vdd vss dff
xr3 next3 p180 lane3 lane3_b vdd vss dff

* main and post taps
xmain lane0 lane1 lane2 lane3 p0 p90 p180 p270 main mainb vdd vss mux4
xpost lane3 lane0 lane1 lane2 p0 p90 p180 p270 post postb vdd vss mux4

.ends serializer
