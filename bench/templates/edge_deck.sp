* rageta edge shape: kit sg13g2_inv_1 chain, models {{models}}
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* three kit inverters shape the edge at node a, which drives one inverter
* loaded by one more, so the edge is that of an inverter with a fanout of one
vin in0 0 pwl(0 0 1 0)
x1 in1 in0 vdd vss sg13g2_inv_1
x2 in2 in1 vdd vss sg13g2_inv_1
x3 a in2 vdd vss sg13g2_inv_1
xdut y a vdd vss sg13g2_inv_1
xload z y vdd vss sg13g2_inv_1
.end
