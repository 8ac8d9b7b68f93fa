* rageta path control: {{design}} ({{corner}})
.control
set noaskquit
source deck.sp

* Each edge starts from the operating point, as every table point does.
* rising input edge
alter @vin[pwl] = [ {{rising_pwl}} ]
tran {{tstep}} {{tstop}} 0 {{tstep}}
meas tran delay_1 trig v(in) val={{input_rise}} rise=1 targ v(out) val={{output_level_1}} {{output_edge_1}}=1
meas tran start_1 find v(out) at={{before}}
meas tran level_1 find v(out) at={{last}}
set rising = "$&delay_1 $&start_1 $&level_1"
destroy all

* falling input edge
alter @vin[pwl] = [ {{falling_pwl}} ]
tran {{tstep}} {{tstop}} 0 {{tstep}}
meas tran delay_2 trig v(in) val={{input_fall}} fall=1 targ v(out) val={{output_level_2}} {{output_edge_2}}=1
meas tran start_2 find v(out) at={{before}}
meas tran level_2 find v(out) at={{last}}
echo "rageta_point 0 $rising $&delay_2 $&start_2 $&level_2"
quit
.endc
.end
