* rageta three-state check deck: {{cell}} {{arc}} [{{state}}] at {{slew}} ns and {{load}} pF, {{corner}}
* the related edge is a fixed PWL of the written library's driver waveform
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}}

* supplies, side inputs and the related edge
vdd vdd 0 {{vdd}}
vss vss 0 0
{{side_sources}}vrelated related 0 pwl({{related_pwl}})

* cell and the part of the load outside the output pin
xdut {{ports}} {{cell}}
cload out 0 {{load_farads}}
{{initial}}.end
