* rageta test deck: kit inverter whose transient stalls at a 1 fs input edge
* One Newton iteration a time point and tolerances far below the defaults
* cannot follow the edge, so ngspice 45 stops the transient at 100 ps with
* "Timestep too small". Without the .option line the same deck finishes.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.option itl4=1 chgtol=1e-30 reltol=1e-9 vntol=1e-12
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 100p 0 100.001p 1.2)
cl y 0 1f
xdut y a vdd vss sg13g2_inv_1
.end
