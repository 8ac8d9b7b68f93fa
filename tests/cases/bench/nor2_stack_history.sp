* nor2_1 A to Y rising output, started from the operating point and after an earlier edge
* Hand-written case for tests/lib: the aged sg13g2_nor2_1 netlist of typ_stress
* is included as cell.sp, and A falls at 407.25 ps slew (20 to 80 %) into 1.7 fF
* with the bench's edge shape, whose PWL pairs the test fills in.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
vdd vdd 0 1.2
vss vss 0 0
vb b 0 0
va a 0 pwl(0 1.2 {{falling_edge}} 1 0)
xdut y a b vdd vss sg13g2_nor2_1
cload y 0 1.7f
.end
