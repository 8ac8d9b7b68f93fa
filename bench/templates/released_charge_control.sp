* rageta released output charge control: {{cell}} {{arc}}
.control
set noaskquit
source deck.sp

* straight ramp whose {{slew_lower}} to {{slew_upper}} % time is the slew {{slew}} s
let ramp = {{ramp}}
let edge = {{start}}
let ramp_end = edge + ramp
let rise_threshold = edge + ramp * {{rise_share}}
let fall_threshold = edge + ramp * {{fall_share}}
let tstop = ramp_end + {{settle}}
let tmax = {{tstep}} + ramp * {{tstep_per_ramp}}

* rising ramp into the released output, charge up to the delay threshold
alter @vin[pwl] = [ 0 0 $&edge 0 $&ramp_end {{vdd}} 1 {{vdd}} ]
tran {{tstep}} $&tstop 0 $&tmax
meas tran charge_1 integ i(vin) from=$&edge to=$&rise_threshold
set rising = "$&charge_1"
destroy all

* falling ramp
alter @vin[pwl] = [ 0 {{vdd}} $&edge {{vdd}} $&ramp_end 0 1 0 ]
tran {{tstep}} $&tstop 0 $&tmax
meas tran charge_2 integ i(vin) from=$&edge to=$&fall_threshold
echo "rageta_point 0 $rising $&charge_2"
quit
.endc
.end
