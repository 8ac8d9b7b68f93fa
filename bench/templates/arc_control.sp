* rageta arc control: {{cell}} {{arc}}
.control
set noaskquit
* ngspice starts two OpenMP threads unless told otherwise
set num_threads=1
source deck.sp

* compose makes a scalar of a single value, which cannot be indexed, so each
* list carries one unused value at its end
compose slews values {{slews}} 0
compose loads values {{loads}} 0
let count = length(slews) - 1
let point = 0
while point < count
  * ramp whose {{slew_lower}} to {{slew_upper}} % time is the table's slew
  let slew = slews[point]
  let load = loads[point]
  let ramp = slew / {{slew_span}}
  let settle = {{settle}} + ramp + load * {{settle_ohms}}
  let edge1 = {{start}}
  let width = ramp + settle
  let edge2 = edge1 + ramp + width
  let tstop = edge2 + ramp + settle
  let ramp_end1 = edge1 + ramp
  let ramp_end2 = edge2 + ramp
  let tstep = {{tstep}}
  let tmax = {{tstep}} + ramp * {{tstep_per_ramp}}
  let before = edge2 - tmax
  let last = tstop - tmax
  alter @vin[pulse] = [ 0 {{vdd}} $&edge1 $&ramp $&ramp $&width 1 ]
  alter cload $&load
  tran $&tstep $&tstop 0 $&tmax

  * delay, transition, and input charge while each edge ramps
{{measures}}
  echo "rageta_point $&point {{echo}}"
  destroy all
  let point = point + 1
end
quit
.endc
.end
