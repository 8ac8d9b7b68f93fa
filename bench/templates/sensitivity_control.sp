* rageta sensitivity control: {{cell}} {{arc}}
.control
set noaskquit
source deck.sp

* compose makes a scalar of a single value, which cannot be indexed, so each
* list carries one unused value at its end
compose slews values {{slews}} 0
compose loads values {{loads}} 0
{{offset_lists}}let count = length(slews) - 1
let runs = {{run_count}}
let run = 0
while run < runs
  * threshold offsets of this run, on every listed device
{{offset_alters}}
  let point = 0
  while point < count
    let index = run * count + point
    * shaped edge whose {{slew_lower}} to {{slew_upper}} % time is the table's slew times the derate
    let slew = slews[point]
    let load = loads[point]
    let unit = slew * {{derate}}
    let ramp = {{extent}} * unit
    let settle = {{settle}} + ramp + load * {{settle_ohms}}
    let edge = {{start}}
    let ramp_end = edge + ramp
    let tstop = ramp_end + settle
    let tstep = {{tstep}}
    * The step limit follows the settle of the load as well as the ramp,
    * because 1 ps steps over a heavy load's settle cost ten times the run
    * time and move no delay by more than 0.1 ps.
    let tmax = {{tstep}} + (ramp + load * {{settle_ohms}}) * {{tstep_per_ramp}}
    let before = edge / 2
    let last = tstop - tmax
{{edge_times}}
    * The table's load is the whole net. An output with a capacitance of its
    * own in Liberty, which a timer adds to the net, gets the rest of it.
    * Each edge starts from the operating point, because a stack node left
    * half discharged by an earlier edge moves the next delay by several ps.
    * rising input edge
    let edge_load = load - {{rising_offset}}
    alter cload $&edge_load
    alter @vin[pwl] = [ 0 0 {{rising_pwl}} 1 {{vdd}} ]
    tran $&tstep $&tstop 0 $&tmax
{{rising_measures}}
    set rising = "$&delay_1 $&slew_1 $&start_1 $&level_1"
    destroy all

    * falling input edge
    let edge_load = load - {{falling_offset}}
    alter cload $&edge_load
    alter @vin[pwl] = [ 0 {{vdd}} {{falling_pwl}} 1 0 ]
    tran $&tstep $&tstop 0 $&tmax
{{falling_measures}}
    echo "rageta_point $&index $rising $&delay_2 $&slew_2 $&start_2 $&level_2"
    destroy all
    let point = point + 1
  end
  let run = run + 1
end
quit
.endc
.end
