* sequential cells in the kit's form, for the kit cell stress bench
.subckt FLOP_ASAP7_75t_R VSS VDD CLK D QN
MM0 QN D VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt SCAN_ASAP7_75t_R VSS VDD CLK SE D
+ SI QN
MM0 QN D VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt TWICE_ASAP7_75t_R VSS VDD CLK D QN
.ends

.subckt TWICE_ASAP7_75t_R VSS VDD CLK D Q
.ends

.subckt EMPTY_ASAP7_75t_R
.ends
