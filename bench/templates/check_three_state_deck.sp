* rageta three-state check deck: {{cell}} {{arc}} [{{state}}] at {{slew}} ns and {{load}} pF, {{corner}}
* the enable edge is a fixed PWL of the written library's driver waveform
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}}

* supplies, side inputs and the enable edge
vdd vdd 0 {{vdd}}
vss vss 0 0
{{side_sources}}venable enable 0 pwl({{enable_pwl}})

* cell and the part of the load outside the output pin
xdut {{ports}} {{cell}}
cload out 0 {{load_farads}}

* pull resistor to the other rail
rpull out pull {{pull_ohms}}
vpull pull 0 {{pull_level}}
.end
