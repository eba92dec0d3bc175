* Behavioural 8:4 retimer and 4:1 muxes, bench only

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270 main mainb post postb vdd vss

* inputs to logic
Ain [d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270]
+ [l0 l1 l2 l3 l4 l5 l6 l7 lck2 lck2b lp0 lp90 lp180 lp270] serializer_adc

* byte register W on the fall of CK2, upper half U on its rise
Aw0 l0 lck2b null null w0 null serializer_flop
Aw1 l1 lck2b null null w1 null serializer_flop
Aw2 l2 lck2b null null w2 null serializer_flop
Aw3 l3 lck2b null null w3 null serializer_flop
Aw4 l4 lck2b null null w4 null serializer_flop
Aw5 l5 lck2b null null w5 null serializer_flop
Aw6 l6 lck2b null null w6 null serializer_flop
Aw7 l7 lck2b null null w7 null serializer_flop
Au0 w4 lck2 null null u0 null serializer_flop
Au1 w5 lck2 null null u1 null serializer_flop
Au2 w6 lck2 null null u2 null serializer_flop
Au3 w7 lck2 null null u3 null serializer_flop

* half select, CK2 sampled on P90 and passed round the phases
As0 lck2 lp90 null null s0 s0n serializer_flop
As1 s0 lp180 null null s1 s1n serializer_flop
As2 s1 lp270 null null s2 s2n serializer_flop
As3 s2 lp0 null null s3 s3n serializer_flop

* 2:1 selection
Alow0 [w0 s0n] x0 serializer_and
Alow1 [w1 s1n] x1 serializer_and
Alow2 [w2 s2n] x2 serializer_and
Alow3 [w3 s3n] x3 serializer_and
Ahigh0 [u0 s0] y0 serializer_and
Ahigh1 [u1 s1] y1 serializer_and
Ahigh2 [u2 s2] y2 serializer_and
Ahigh3 [u3 s3] y3 serializer_and
Asel0 [x0 y0] e0 serializer_or
Asel1 [x1 y1] e1 serializer_or
Asel2 [x2 y2] e2 serializer_or
Asel3 [x3 y3] e3 serializer_or

* retime, each lane one slot before its main slot
Ad0 e0 lp270 null null q0 null serializer_flop
Ad1 e1 lp0 null null q1 null serializer_flop
Ad2 e2 lp90 null null q2 null serializer_flop
Ad3 e3 lp180 null null q3 null serializer_flop

* slots, phase k high and phase k+1 low
Anot0 lp0 lp0n serializer_not
Anot1 lp90 lp90n serializer_not
Anot2 lp180 lp180n serializer_not
Anot3 lp270 lp270n serializer_not

* main mux sends lane k in slot k, post mux lane k-1
Amain0 [q0 lp0 lp90n] m0 serializer_and
Amain1 [q1 lp90 lp180n] m1 serializer_and
Amain2 [q2 lp180 lp270n] m2 serializer_and
Amain3 [q3 lp270 lp0n] m3 serializer_and
Apost0 [q3 lp0 lp90n] n0 serializer_and
Apost1 [q0 lp90 lp180n] n1 serializer_and
Apost2 [q1 lp180 lp270n] n2 serializer_and
Apost3 [q2 lp270 lp0n] n3 serializer_and
Amain [m0 m1 m2 m3] lmain serializer_or
Apost [n0 n1 n2 n3] lpost serializer_or
Amainb lmain lmainb serializer_not
Apostb lpost lpostb serializer_not

* outputs
Aout [lmain lmainb lpost lpostb] [main mainb post postb] serializer_dac

* XSPICE delays default to 1 ns, so every one is set here.
.model serializer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model serializer_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model serializer_flop d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=0)
.model serializer_and d_and(rise_delay=4p fall_delay=4p)
.model serializer_or d_or(rise_delay=4p fall_delay=4p)
.model serializer_not d_inverter(rise_delay=4p fall_delay=4p)

.ends serializer
