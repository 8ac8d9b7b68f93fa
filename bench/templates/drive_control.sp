* rageta drive control: {{cell}} {{pin}} {{edge}} [{{state}}], {{load_name}}
.control
set noaskquit
set num_threads=1
source deck.sp
tran {{tstep}} {{tstop}} 0 {{tstep}}

* driver delay from its input to the pin
meas tran delay trig v(drive_in) val={{input_level}} {{input_edge}}=1 targ v(pin) val={{pin_level}} {{pin_edge}}=1
echo "rageta_point 0 $&delay"
quit
.endc
.end
