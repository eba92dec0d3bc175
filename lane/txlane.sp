* pavdrive transmitter lane

.subckt pavdrive_tx d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0_in p90_in p180_in p270_in
+ dcci5 dcci4 dcci3 dcci2 dcci1 dcci0 dccq5 dccq4 dccq3 dccq2 dccq1 dccq0
+ mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0 tap3 tap2 tap1 tap0
+ idle iref pada padb vanode vdd vss

* quarter-rate clocks
xclk p0_in p90_in p180_in p270_in dcci5 dcci4 dcci3 dcci2 dcci1 dcci0
+ dccq5 dccq4 dccq3 dccq2 dccq1 dccq0 p0 p90 p180 p270 vdd vss clocking

* 8:4 retimer and main and post muxes
xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270 main mainb post postb vdd vss serializer

* predriver, segments, DACs and termination
xout main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0
+ tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd vss outstage

.ends pavdrive_tx
