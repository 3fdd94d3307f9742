* RUN TIME
* no transient in this deck, then the process's CPU time, which ngspice's own rusage
* can't give on this build (it reports wall time)
echo "run time simulated none"
shell sh $ROOT/benches/cpu_time.sh
