* rageta test control: a job that sleeps past the time-out backstop
.control
set noaskquit
source deck.sp
shell sleep 30
echo "rageta_point 0 1"
quit
.endc
.end
