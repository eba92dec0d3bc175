* pair uses a subckt defined nowhere
.subckt pair d g s b
Nfirst d g s b nmos_lvt l=20n nfin=2
xmissing d g s b cascode
.ends pair

xdut a b c 0 pair
