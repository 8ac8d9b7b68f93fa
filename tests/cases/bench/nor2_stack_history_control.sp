* control for nor2_stack_history.sp
.control
set noaskquit
set num_threads=1
source deck.sp

* falling A from the operating point with A high
tran 1p 4n 0 2.36p
meas tran operating_point trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
set first = "$&operating_point"
destroy all

* rising A, then falling A 1.70 ns after the rising edge ends, as the
* two-edge bench placed it
alter @va[pwl] = [ 0 0 {{rising_then_falling}} 1 0 ]
tran 1p 8n 0 2.36p
meas tran after_edge trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
echo "rageta_point 0 $first $&after_edge"
quit
.endc
.end
