* rageta flip-flop charge control: {{cell}} {{pin}} {{edge}} [{{state}}]
.control
set noaskquit
set num_threads=1
source deck.sp
tran {{tstep}} {{tstop}} 0 {{tstep}}

* integrator reading at the start and end of the ramp, stored output at its start
meas tran before find v(charge) at={{start}}
meas tran after find v(charge) at={{ramp_end}}
meas tran stored find v({{output_node}}) at={{start}}
echo "rageta_point 0 $&before $&after $&stored"
quit
.endc
.end
