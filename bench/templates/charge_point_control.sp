* rageta capacitance point control: {{cell}} {{arc}}
.control
set noaskquit
source deck.sp

* straight ramp whose {{slew_lower}} to {{slew_upper}} % time is the slew {{slew}} s
let ramp = {{ramp}}
let edge = {{start}}
let ramp_end = edge + ramp
let rise_threshold = edge + ramp * {{rise_share}}
let fall_threshold = edge + ramp * {{fall_share}}
let settle = {{settle}} + ramp + {{load}} * {{settle_ohms}}
let tstop = ramp_end + settle
let tmax = {{tstep}} + ramp * {{tstep_per_ramp}}
let before = edge / 2
let last = tstop - tmax
alter cload {{load}}

* rising input, from the operating point, charge up to the delay threshold
alter @vin[pwl] = [ 0 0 $&edge 0 $&ramp_end {{vdd}} 1 {{vdd}} ]
tran {{tstep}} $&tstop 0 $&tmax
meas tran charge_1 integ i(vin) from=$&edge to=$&rise_threshold
meas tran start_1 find {{out}} at=$&before
meas tran level_1 find {{out}} at=$&last
set rising = "$&charge_1 $&start_1 $&level_1"
destroy all

* falling input, from the operating point, charge up to the delay threshold
alter @vin[pwl] = [ 0 {{vdd}} $&edge {{vdd}} $&ramp_end 0 1 0 ]
tran {{tstep}} $&tstop 0 $&tmax
meas tran charge_2 integ i(vin) from=$&edge to=$&fall_threshold
meas tran start_2 find {{out}} at=$&before
meas tran level_2 find {{out}} at=$&last
echo "rageta_point 0 $rising $&charge_2 $&start_2 $&level_2"
quit
.endc
.end
