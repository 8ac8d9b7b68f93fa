* rageta edge shape control
.control
set noaskquit
source deck.sp

* rising input, so node a falls
alter @vin[pwl] = [ 0 0 {{start}} 0 {{input_end}} {{vdd}} 1 {{vdd}} ]
tran {{tstep}} {{tstop}} 0 {{tstep}}
{{falling_measures}}
set falling = "{{falling_echo}}"
destroy all

* falling input, so node a rises
alter @vin[pwl] = [ 0 {{vdd}} {{start}} {{vdd}} {{input_end}} 0 1 0 ]
tran {{tstep}} {{tstop}} 0 {{tstep}}
{{rising_measures}}
echo "rageta_point 0 {{rising_echo}} $falling"
quit
.endc
.end
