* rageta constraint check control: {{cell}} {{constraint}} at {{value}} ns
.control
set noaskquit
set num_threads=1
source deck.sp
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo "rageta_point 0 {{echoed}}"
quit
.endc
.end
