* rageta sequence capacitance control: {{cell}} {{arc}}
.control
set noaskquit
source deck.sp

* straight ramp whose {{slew_lower}} to {{slew_upper}} % time is the slew {{slew}} s,
* after the events that set the state, {{fast_slew}} s edges one slot apart
let fast = {{fast_slew}} * {{derate}}
let quick = {{settle}} + {{extent}} * fast
let slot = quick + {{load}} * {{settle_ohms}}
let ramp = {{ramp}}
let settle = {{settle}} + ramp + {{load}} * {{settle_ohms}}
let tstep = {{tstep}}
let tmax = {{tstep}} + ramp * {{tstep_per_ramp}}
alter cload {{load}}
{{runs}}
echo "rageta_point 0{{echoed}}"
quit
.endc
.end
