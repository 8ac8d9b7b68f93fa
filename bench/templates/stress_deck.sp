* rageta stress deck: {{cell}}, models {{models}}
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}

* Each step moves the inputs over one edge and then holds them for the settle
* time, long enough for every internal node of a kit flip-flop to reach a rail.
.param edge=20p settle=2n step={edge+settle}

* The control script cannot read a .param, so step is handed over as a vector
.csparam step={step}

* supplies and inputs
vdd vdd 0 {{vdd}}
vss vss 0 0
{{input_sources}}

* cell with its outputs open
xdut {{ports}} {{cell}}
.end
