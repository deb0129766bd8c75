#!/bin/sh
# CPU seconds of the ngspice run above this script

# find ngspice among the parents, past the shell that its shell command starts
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat "/proc/$pid/comm")" != ngspice ]; do
    pid=$(awk '{ print $4 }' "/proc/$pid/stat")
done
if [ "$pid" -le 1 ]; then
    echo "cpu_seconds: no ngspice process above this script" >&2
    exit 1
fi

# print its user and system time, the fields after the command name in /proc/PID/stat
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_seconds = %.1f\n", ($14 + $15) / tick }' "/proc/$pid/stat"
