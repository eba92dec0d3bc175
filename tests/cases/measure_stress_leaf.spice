* inverter leaf, the nmos body written as gnd
.subckt inverter in out vdd vss
N1 out in vdd vdd pmos_lvt l=20n
+ nfin=2
N2 out in vss gnd nmos_lvt l=20n nfin={ 2 }
.ends inverter
