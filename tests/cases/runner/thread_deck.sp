* rageta test deck: thread settings of a direct run
v1 a 0 1
r1 a 0 1k
.control
op
echo num_threads = $num_threads
shell echo omp_threads = $OMP_NUM_THREADS
.endc
.end
