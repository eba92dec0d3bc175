* transistor copy of the serializer clock load on one phase, about 10 fF
.subckt clk_load ck vdd vss
* gate inputs, 15 of 5+5 fins
Nload_pmos vdd ck gate_out vdd pmos_lvt l=20n nfin=5 m=15 asej={5*1.2e-15} adej={5*1.2e-15} psej={5*88e-9} pdej={5*88e-9}
Nload_nmos gate_out ck vss vss nmos_lvt l=20n nfin=5 m=15 asej={5*1.2e-15} adej={5*1.2e-15} psej={5*88e-9} pdej={5*88e-9}
Cgate_out gate_out vss 8f
* clock wire
Cwire ck vss 1f
.ends
