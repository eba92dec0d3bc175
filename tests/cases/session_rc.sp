session test: RC low pass, 1 kohm and 1 pF
.param rvalue=1k
Vin in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out {rvalue}
C1 out 0 1p
.end
