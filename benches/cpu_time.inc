* CPU time of the run, as the figure cpu_seconds
.control
shell sh $ROOT/benches/cpu_seconds.sh
.endc
