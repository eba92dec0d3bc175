* pavdrive output stage

.subckt outstage main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0
+ bias5 bias4 bias3 bias2 bias1 bias0 tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd vss

* main group, 17 segments
* sel is tied low and the b inputs still take post, so main and post see the same load and delay
Xsel_main main mainb postb post vss selp_main seln_main vdd vss tapsel mult=17
Xdrv_main selp_main seln_main idle gp_main gn_main vbias vdd vss predrv mult=17
Xseg_main gp_main gn_main vcasc vtail pada padb vss txseg mult=17

* group of 8, on the post tap when tap3 is high
Xsel_8 main mainb postb post tap3 selp_8 seln_8 vdd vss tapsel mult=8
Xdrv_8 selp_8 seln_8 idle gp_8 gn_8 vbias vdd vss predrv mult=8
Xseg_8 gp_8 gn_8 vcasc vtail pada padb vss txseg mult=8

* group of 4, on the post tap when tap2 is high
Xsel_4 main mainb postb post tap2 selp_4 seln_4 vdd vss tapsel mult=4
Xdrv_4 selp_4 seln_4 idle gp_4 gn_4 vbias vdd vss predrv mult=4
Xseg_4 gp_4 gn_4 vcasc vtail pada padb vss txseg mult=4

* group of 2, on the post tap when tap1 is high
Xsel_2 main mainb postb post tap1 selp_2 seln_2 vdd vss tapsel mult=2
Xdrv_2 selp_2 seln_2 idle gp_2 gn_2 vbias vdd vss predrv mult=2
Xseg_2 gp_2 gn_2 vcasc vtail pada padb vss txseg mult=2

* group of 1, on the post tap when tap0 is high
Xsel_1 main mainb postb post tap0 selp_1 seln_1 vdd vss tapsel mult=1
Xdrv_1 selp_1 seln_1 idle gp_1 gn_1 vbias vdd vss predrv mult=1
Xseg_1 gp_1 gn_1 vcasc vtail pada padb vss txseg mult=1

* current DACs and cascode bias
Xmod mod5 mod4 mod3 mod2 mod1 mod0 iref vtail vbias vdd vss idac_mod
Xbias bias5 bias4 bias3 bias2 bias1 bias0 iref pada padb vcasc vdd vss idac_bias
Xcasc vanode vcasc vdd vss vcasc

* back termination
Xterm pada padb ct vss term
.ends outstage
