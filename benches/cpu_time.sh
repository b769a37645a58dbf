#!/bin/sh
# Prints the CPU time of the ngspice run that calls it through `shell`, for the CI time notes.
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{ printf "\nngspice cpu time %.2f s\n", ($14 + $15) / tick }' "/proc/$pid/stat"
    exit 0
  fi
  pid=$(awk '{ print $4 }' "/proc/$pid/stat")
done
echo "cpu_time.sh: no ngspice process above this shell" >&2
exit 1
