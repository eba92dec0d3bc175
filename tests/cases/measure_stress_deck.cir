measure raw reader and stress scan on a two-level hierarchy
.param vdd=0.7 rscale=1.0 cscale=1.0
.include ../../build/kit/models_TT.inc
.include measure_stress_leaf.spice

* two inverters in a row
.subckt stage in out vdd vss
xfirst in mid vdd vss inverter
xsecond mid out vdd vss inverter $ drives the load
Cmid mid 0 {1f*cscale}
.ends stage

* laser stand-in with its junction current probe
.subckt load anode cathode
Vjunc anode junction 0
Rseries junction cathode {2k*rscale}
.ends

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 20p 15p 15p 50p 130p)
Rin in drive 100
xtx drive out vdd 0 stage
xfe vdd out load

.tran 0.5p 300p
.control
run
write measure_binary.raw
set filetype=ascii
write measure_ascii.raw
.endc
.end
