* rageta constraint check deck: {{cell}} {{constraint}} at {{value}} ns, {{corner}}
* every edge is a fixed PWL of the written library's driver waveform
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}} chgtol={{chgtol}} trtol={{trtol}}

* supplies
vdd vdd 0 {{vdd}}
vss vss 0 0

* inputs
{{input_sources}}
* cell and the load on every output of its state
xdut {{ports}} {{cell}}
{{loads}}.end
