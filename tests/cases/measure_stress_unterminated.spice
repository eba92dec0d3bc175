* the .ends of pair is missing
.subckt pair d g s b
Nfirst d g s b nmos_lvt l=20n nfin=2

xdut a b c 0 pair
