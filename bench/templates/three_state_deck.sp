* rageta three-state deck: {{cell}} {{arc}}, models {{models}}
.lib cornerMOSlv.lib {{models}}
.include cell.sp
.temp {{temperature}}
.option itl1={{itl1}} itl4={{itl4}} chgtol={{chgtol}} trtol={{trtol}}

* supplies and side inputs
vdd vdd 0 {{vdd}}
vss vss 0 0
{{side_sources}}

* driver, cell and load
vin {{related_node}} 0 pwl(0 0 1 0)
xdut {{ports}} {{cell}}
{{load_line}}
{{fixture}}.end
