* rageta three-state check control: {{cell}} {{arc}} [{{state}}]
.control
set noaskquit
set num_threads=1
source deck.sp
tran {{tstep}} {{tstop}} 0 {{tmax}}

* level that the driver holds, then the change that counts as released
meas tran start find v(out) at={{before}}
let target = start {{direction}} {{change}}
meas tran delay trig v(enable) val={{input_level}} {{input_edge}}=1 targ v(out) val=$&target {{output_edge}}=1
meas tran slew trig v(out) val={{slew_from}} {{output_edge}}=1 targ v(out) val={{slew_to}} {{output_edge}}=1
meas tran level find v(out) at={{last}}
echo "rageta_point 0 $&delay $&slew $&start $&level"
quit
.endc
.end
