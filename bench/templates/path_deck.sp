* rageta path deck: {{design}} ({{corner}}), models {{models}}
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}}

* supplies
vdd vdd 0 {{vdd}}
vss vss 0 0

* input edge, placed by the control script
vin in 0 pwl(0 0 1 0)

* design and load
{{instances}}cload out 0 {{load}}
.end
