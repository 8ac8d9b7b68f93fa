* rageta sequence control: {{cell}} {{arc}}
.control
set noaskquit
source deck.sp

* compose makes a scalar of a single value, which cannot be indexed, so each
* list carries one unused value at its end
compose slews values {{slews}} 0
compose loads values {{loads}} 0
let count = length(slews) - 1
let point = 0
while point < count
  * measured edge at the table's slew, the edges before it at {{fast_slew}} s
  let slew = slews[point]
  let load = loads[point]
  let unit = slew * {{derate}}
  let fast = {{fast_slew}} * {{derate}}
  let ramp = {{extent}} * unit
  let quick = {{settle}} + {{extent}} * fast
  let slot = quick + load * {{settle_ohms}}
  let settle = {{settle}} + load * {{settle_ohms}}
  let tstep = {{tstep}}
  let tmax = {{sequence_tmax}} + (ramp + load * {{settle_ohms}}) * {{sequence_tmax_per_window}}
  alter cload $&load
{{runs}}
  echo "rageta_point $&point{{echoed}}"
  let point = point + 1
end
quit
.endc
.end
