* rageta flip-flop charge control: {{cell}} {{pin}} {{edge}} [{{state}}]
.control
set noaskquit
set num_threads=1
source deck.sp
tran {{tstep}} {{tstop}} 0 {{tstep}}

* integrator reading at the start of the ramp and at its delay threshold, stored output at its start
meas tran before find v(charge) at={{start}}
meas tran after find v(charge) at={{threshold}}
meas tran stored find v({{output_node}}) at={{start}}
echo "rageta_point 0 $&before $&after $&stored"
quit
.endc
.end
