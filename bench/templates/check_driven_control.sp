* rageta three-state check control: {{cell}} {{arc}} [{{state}}]
.control
set noaskquit
set num_threads=1
source deck.sp
tran {{tstep}} {{tstop}} 0 {{tmax}}

meas tran start find v(out) at={{before}}
meas tran delay trig v(related) val={{input_level}} {{input_edge}}=1 targ v(out) val={{output_level}} {{output_edge}}=1
meas tran slew trig v(out) val={{slew_from}} {{output_edge}}=1 targ v(out) val={{slew_to}} {{output_edge}}=1
meas tran level find v(out) at={{last}}
echo "rageta_point 0 $&delay $&slew $&start $&level"
quit
.endc
.end
