* rageta charge deck: {{cell}} {{pin}} {{edge}} [{{state}}], {{corner}}
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}}

* supplies and side inputs
vdd vdd 0 {{vdd}}
vss vss 0 0
{{side_sources}}

* straight ramp through a sense source into the pin, after any events that
* set a flip-flop's state, output loaded
vramp drive 0 pwl({{ramp_pwl}})
vsense drive pin 0
xcell {{ports}} {{cell}}
{{load_line}}

* charge through the sense source, in fC on a 1 fF integrator held at 0 V at
* the operating point so that the cell's standing leakage leaves no offset
fcharge 0 charge vsense 1
ccharge charge 0 1f
rcharge charge 0 1e15
.ic v(charge)=0
.end
