* rageta test control: one point without a simulation
.control
set noaskquit
source deck.sp
echo "rageta_point 0 1"
quit
.endc
.end
