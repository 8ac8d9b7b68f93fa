* rageta stress control: {{cell}}
.control
set noaskquit
* ngspice starts two OpenMP threads unless told otherwise
set num_threads=1
source deck.sp

* one transient through every step
let tstop = {{steps}} * step
let tstep = step / 100
let tmax = step / 20
tran $&tstep $&tstop 0 $&tmax

* each point sampled at the end of its step
{{samples}}
quit
.endc
.end
