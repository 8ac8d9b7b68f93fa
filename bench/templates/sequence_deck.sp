* rageta sequence deck: {{cell}} {{arc}}, models {{models}}
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}} chgtol={{chgtol}} trtol={{trtol}}

* supplies
vdd vdd 0 {{vdd}}
vss vss 0 0

* inputs, each a PWL source that the control script sets for every run
{{input_sources}}
* cell and load on the measured output
xdut {{ports}} {{cell}}
cload {{output_node}} 0 1f
.end
