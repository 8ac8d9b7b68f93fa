* rageta three-state sensitivity control: {{cell}} {{arc}}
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
    let tmax = {{tstep}} + (ramp + load * {{settle_ohms}}) * {{tstep_per_ramp}}
    let before = edge / 2
    let last = tstop - tmax
{{edge_times}}
    * The table's load is the whole net, of which Z's own capacitance is part
    let edge_load = load - {{load_offset}}
    alter cload $&edge_load

    * one edge of the enable pin, from the operating point
    alter @vin[pwl] = [ {{input_pwl}} ]
    tran $&tstep $&tstop 0 $&tmax
{{measures}}
    echo "rageta_point $&index $&delay_1 $&slew_1 $&start_1 $&level_1"
    destroy all
    let point = point + 1
  end
  let run = run + 1
end
quit
.endc
.end
