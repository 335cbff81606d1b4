#!/bin/sh
# Prints the CPU time of the ngspice run that calls it through its shell command, read from /proc, since
# ngspice itself reports only elapsed time, which a loaded machine stretches.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{ print $4 }' "/proc/$pid/stat")
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{ printf "cost_core_s = %.1f\n", ($14 + $15) / tick }' "/proc/$pid/stat"
    exit 0
  fi
done
echo "ERROR: the cost script found no ngspice run above it"
exit 1
