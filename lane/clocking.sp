* quarter-rate clock path: four phase buffers and the I and Q duty-cycle correctors

.subckt clocking p0_in p90_in p180_in p270_in dcci5 dcci4 dcci3 dcci2 dcci1 dcci0
+ dccq5 dccq4 dccq3 dccq2 dccq1 dccq0 p0 p90 p180 p270 vdd vss

* phase buffers
Xbuf0 p0_in p0_buf vdd vss clkbuf
Xbuf90 p90_in p90_buf vdd vss clkbuf
Xbuf180 p180_in p180_buf vdd vss clkbuf
Xbuf270 p270_in p270_buf vdd vss clkbuf

* I pair
Xdcci p0_buf p180_buf p0 p180 dcci5 dcci4 dcci3 dcci2 dcci1 dcci0 vdd vss dcc

* Q pair
Xdccq p90_buf p270_buf p90 p270 dccq5 dccq4 dccq3 dccq2 dccq1 dccq0 vdd vss dcc

.ends
