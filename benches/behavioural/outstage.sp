* Behavioural output stage, bench only

.subckt outstage main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0
+ bias5 bias4 bias3 bias2 bias1 bias0 tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd vss

* static codes
Bmod modcode vss V = (v(mod5,vss) > v(vdd,vss)/2 ? 32 : 0) + (v(mod4,vss) > v(vdd,vss)/2 ? 16 : 0)
+ + (v(mod3,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(mod2,vss) > v(vdd,vss)/2 ? 4 : 0)
+ + (v(mod1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(mod0,vss) > v(vdd,vss)/2 ? 1 : 0)
Bbias biascode vss V = (v(bias5,vss) > v(vdd,vss)/2 ? 32 : 0) + (v(bias4,vss) > v(vdd,vss)/2 ? 16 : 0)
+ + (v(bias3,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(bias2,vss) > v(vdd,vss)/2 ? 4 : 0)
+ + (v(bias1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(bias0,vss) > v(vdd,vss)/2 ? 1 : 0)
Btap tapcode vss V = min(10, (v(tap3,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(tap2,vss) > v(vdd,vss)/2 ? 4 : 0)
+ + (v(tap1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(tap0,vss) > v(vdd,vss)/2 ? 1 : 0))

* reference, 100 uA in
Viref iref irefsense 0
Riref irefsense vss 4k

* tail current, forced to the full modulation code while idle, and the bias on each pad
Bidle idling vss V = 0.5 * (1 + tanh(40 * (v(idle,vss) - v(vdd,vss)/2)))
Btail tail vss V = i(viref) / 100u * (v(modcode,vss) + v(idling,vss) * (63 - v(modcode,vss))) / 63 * 11m
Bpadbias padbias vss V = i(viref) / 100u * v(biascode,vss) / 63 * 3m

* predriver and segment bandwidth
Bmain mainlevel vss V = 0.5 * (1 + tanh(20 * (v(main,vss) - v(mainb,vss))))
Bpost postlevel vss V = 0.5 * (1 + tanh(20 * (v(post,vss) - v(postb,vss))))
Rmain mainlevel mainslow 1k
Cmain mainslow vss 8f
Rpost postlevel postslow 1k
Cpost postslow vss 8f

* share of the tail on pad A: 32-k segments on main, k on inverted post
Bshare share vss V = v(idling,vss) + (1 - v(idling,vss))
+ * ((32 - v(tapcode,vss)) * v(mainslow,vss) + v(tapcode,vss) * (1 - v(postslow,vss))) / 32

* steering into the pads
Bpada pada vss I = v(padbias,vss) + v(tail,vss) * v(share,vss)
Bpadb padb vss I = v(padbias,vss) + v(tail,vss) * (1 - v(share,vss))
Cpada pada vss {60f*cscale}
Cpadb padb vss {60f*cscale}

* back termination
Rterma pada centre {87.5*rscale}
Rtermb padb centre {87.5*rscale}
Ccentre centre vss {4p*cscale}

.ends outstage
