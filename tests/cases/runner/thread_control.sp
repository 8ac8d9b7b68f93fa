* rageta test control: num_threads as point 0 and OMP_NUM_THREADS as point 1
.control
set noaskquit
source deck.sp
echo "rageta_point 0 $num_threads"
shell echo rageta_point 1 $OMP_NUM_THREADS
quit
.endc
.end
