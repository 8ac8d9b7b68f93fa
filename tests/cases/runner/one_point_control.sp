* rageta test control: one transient, one point
.control
set noaskquit
source deck.sp
tran 1p 1n
echo "rageta_point 0 1"
quit
.endc
.end
