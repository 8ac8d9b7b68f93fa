* control for nor2_stack_history.sp
.control
set noaskquit
set num_threads=1
source deck.sp

* falling A from the operating point with A high
tran 1p 3n 0 2.36p
meas tran operating_point trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
set first = "$&operating_point"
destroy all

* rising A, then falling A where the two-edge bench placed it (1.70 ns after the ramp)
alter @va[pwl] = [ 0 0 1e-10 0 7.7875e-10 1.2 2.4795e-9 1.2 3.15825e-9 0 1 0 ]
tran 1p 5.5n 0 2.36p
meas tran after_edge trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
echo "rageta_point 0 $first $&after_edge"
quit
.endc
.end
