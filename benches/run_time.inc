* RUN TIME
* the last transient's stop time, then the process's CPU time, which ngspice's own rusage
* can't give on this build (it reports wall time)
let run_stop = time[length(time) - 1]
echo "run time simulated $&run_stop s"
shell sh $ROOT/benches/cpu_time.sh
