* cells of the headroom case deck
.subckt pair in out vcc gnd
xq1 out in tail gnd npn13G2 Nx=2
xcore out mid vcc gnd stage
r1 tail gnd 100
.ends pair
.subckt stage c b vcc gnd
xqlt c b
+ e gnd npn13G2 Nx=8
xr e gnd gnd rppd w=1e-6 l=1e-6
.ends stage
