* pavdrive far end: pads, module traces, laser and dark replica

* Trace section, 1/30 of a 7 mm RDL trace (50 ohm, 47 ps, 10 ohm at DC).
* Values come from python3 -m pavdrive.channel --subckt and are frozen.
* rskin/lskin pairs give the sqrt(f) skin resistance, rdiel/cdiel the tan delta loss.
.subckt trace_section a b
rdc a s0 0.333333
rskin1 s0 s1 0.398405
lskin1 s0 s1 6.34081e-11
rskin2 s1 s2 0.355271
lskin2 s1 s2 1.13086e-11
rskin3 s2 s3 1.23769
lskin3 s2 s3 7.87937e-12
l1 s3 b 6.70338e-11
c1 b 0 3.03447e-14
rdiel1 b d1 76690.6
cdiel1 d1 0 1.03764e-15
rdiel2 b d2 7395.92
cdiel2 d2 0 1.07596e-15
.ends trace_section

.subckt trace a b
x1 a n1 trace_section
x2 n1 n2 trace_section
x3 n2 n3 trace_section
x4 n3 n4 trace_section
x5 n4 n5 trace_section
x6 n5 n6 trace_section
x7 n6 n7 trace_section
x8 n7 n8 trace_section
x9 n8 n9 trace_section
x10 n9 n10 trace_section
x11 n10 n11 trace_section
x12 n11 n12 trace_section
x13 n12 n13 trace_section
x14 n13 n14 trace_section
x15 n14 n15 trace_section
x16 n15 n16 trace_section
x17 n16 n17 trace_section
x18 n17 n18 trace_section
x19 n18 n19 trace_section
x20 n19 n20 trace_section
x21 n20 n21 trace_section
x22 n21 n22 trace_section
x23 n22 n23 trace_section
x24 n23 n24 trace_section
x25 n24 n25 trace_section
x26 n25 n26 trace_section
x27 n26 n27 trace_section
x28 n27 n28 trace_section
x29 n28 n29 trace_section
x30 n29 b trace_section
.ends trace

* Laser, fixed at every corner
* The diode runs at 25 C whatever the analysis temperature, and vjunc carries
* the conduction current alone (the 120 fF sits outside it).
.subckt laser anode cathode
rseries anode junction 130
cjunction junction cathode 120f
djunction junction cathode_inner dlaser temp=25
vjunc cathode_inner cathode 0
.ends laser

.model dlaser d (is=2.866007e-14 n=2 tnom=25)

* Far end as seen from the pads
.subckt farend pada padb vanode
cpada pada 0 {150f*cscale}
cpadb padb 0 {150f*cscale}
xtracea pada cathode trace
xlaser vanode cathode laser
xtraceb padb replica_cathode trace
xreplica vanode replica_cathode laser
.ends farend
