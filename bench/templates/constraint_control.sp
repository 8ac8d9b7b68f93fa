* rageta constraint control: {{cell}} {{constraint}}
.control
set noaskquit
source deck.sp

* Each entry is searched from its neighbour's result: a reference run with
* the constrained edge far away, bracket ends at plus and minus {{half}} s,
* doubled up to {{doublings}} times until one passes and one fails, then
* {{bisections}} bisection steps. Runs echo rageta_step lines and every
* entry one rageta_point line.
let fast = {{fast_slew}} * {{derate}}
let quick = {{settle}} + {{extent}} * fast
let slot = quick + {{load}} * {{settle_ohms}}
let tstep = {{tstep}}
let centre = {{first_centre}}
{{points}}
quit
.endc
.end
