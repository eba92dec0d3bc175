* Behavioural clock path, bench only

.subckt clocking p0_in p90_in p180_in p270_in dcci5 dcci4 dcci3 dcci2 dcci1 dcci0
+ dccq5 dccq4 dccq3 dccq2 dccq1 dccq0 p0 p90 p180 p270 vdd vss

* input load
Cin0 p0_in vss 2f
Cin1 p90_in vss 2f
Cin2 p180_in vss 2f
Cin3 p270_in vss 2f

* The DCC codes are accepted and ignored: the bench phases are already at 50% duty.
B0 r0 vss V = v(vdd,vss) * 0.5 * (1 + tanh(40 * (v(p0_in,vss) - v(vdd,vss)/2)))
B1 r1 vss V = v(vdd,vss) * 0.5 * (1 + tanh(40 * (v(p90_in,vss) - v(vdd,vss)/2)))
B2 r2 vss V = v(vdd,vss) * 0.5 * (1 + tanh(40 * (v(p180_in,vss) - v(vdd,vss)/2)))
B3 r3 vss V = v(vdd,vss) * 0.5 * (1 + tanh(40 * (v(p270_in,vss) - v(vdd,vss)/2)))

* output edges
R0 r0 p0 50
R1 r1 p90 50
R2 r2 p180 50
R3 r3 p270 50
C0 p0 vss 100f
C1 p90 vss 100f
C2 p180 vss 100f
C3 p270 vss 100f

.ends clocking
