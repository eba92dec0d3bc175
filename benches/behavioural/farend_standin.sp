* Far-end stand-in with a lossless trace, bench only

.subckt farend pada padb vanode
Cpada pada 0 {150f*cscale}
Cpadb padb 0 {150f*cscale}
xtracea pada cathode farend_trace
xtraceb padb replicacathode farend_trace
xlaser vanode cathode farend_laser
xreplica vanode replicacathode farend_laser
.ends farend

* 7 mm at 50 ohm with its 10 ohm of DC resistance split over the ends
.subckt farend_trace a b
Rnear a na 5
Tline na 0 nb 0 z0=50 td=47p
Rfar nb b 5
.ends farend_trace

* 2.05 V at 5.5 mA, the diode held at 25 C whatever the corner
.subckt farend_laser anode cathode
Rseries anode junction 130
Cjunction junction cathode 120f
vjunc junction diode 0
Djunction diode cathode farend_diode temp=25
.model farend_diode d(is=2.866e-14 n=2 tnom=25)
.ends farend_laser
