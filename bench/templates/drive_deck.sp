* rageta drive deck: {{cell}} {{pin}} {{edge}} [{{state}}], {{corner}}, {{load_name}}
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}}

* supplies and side inputs
vdd vdd 0 {{vdd}}
vss vss 0 0
{{side_sources}}

* kit inverter as the driver, renamed so that it cannot clash with an aged cell
{{driver}}
vramp drive_in 0 pwl({{driver_pwl}})
xdrive {{driver_ports}} {{driver_cell}}

* load on the driven pin
{{load}}
.end
