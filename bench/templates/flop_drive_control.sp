* rageta flip-flop drive control: {{cell}} {{pin}} {{edge}} [{{state}}], {{load_name}}
.control
set noaskquit
set num_threads=1
source deck.sp
tran {{tstep}} {{tstop}} 0 {{tstep}}

* driver delay from its input to the pin on the measured edge, after the
* events that set the state; stored output at the edge
meas tran delay trig v(drive_in) val={{input_level}} {{input_edge}}=1 td={{start}} targ v(pin) val={{pin_level}} {{pin_edge}}=1 td={{start}}
meas tran stored find v(out) at={{start}}
echo "rageta_point 0 $&delay $&stored"
quit
.endc
.end
