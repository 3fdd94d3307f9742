#!/bin/sh
# CPU time of the ngspice process above this shell, from /proc
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk -v hz="$(getconf CLK_TCK)" '{ printf "run time cpu %.2f s\n", ($14 + $15) / hz }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cpu_time.sh: no ngspice process above $$" >&2
exit 1
