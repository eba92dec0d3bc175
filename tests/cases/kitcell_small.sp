* two cells in the kit's form, for the kit cell converter
.subckt PM_SMALL_A vss 2 3 1
c1 1 vss 0.0005f
r1 2 1 0.62963
r2 3 1 1e-05
.ends

.subckt SMALL_ASAP7 VSS VDD A Y
MM0 Y N_A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0 $Y=0
MM1 Y N_A VDD VDD pmos_rvt L=2e-08 W=2.7e-08
+ nfin=1
x_PM_SMALL_A vss A N_A N_A_1 PM_SMALL_A
.ends
