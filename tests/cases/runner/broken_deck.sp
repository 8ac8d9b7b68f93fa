* rageta test deck: a driver that names a model which does not exist
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
m1 vdd vdd 0 0 nomodel
.end
