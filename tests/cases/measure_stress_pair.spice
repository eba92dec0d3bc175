* two devices on nets of their own, one a level further down
.subckt pair d1 g1 s1 d2 g2 s2 b
Nfirst d1 g1 s1 b nmos_lvt l=20n nfin=2
xinner d2 g2 s2 b
+ inner
.ends pair

.subckt inner drain gate source bulk
Nsecond drain gate source bulk pmos_lvt l=20n nfin=4 m=2
.ends inner

xdut a1 b1 c1 a2 b2 c2 0 pair
