#!/bin/sh
# ------------------------------------------------------------------------------
# ngspice_cpu.sh    CPU seconds of the calling ngspice process
# ------------------------------------------------------------------------------
# Called from a deck's control section by `shell`, so the ngspice process is an
# ancestor a level or two up. Prints "cpu_NAME_s = seconds" and fails when no
# ngspice ancestor is found.

name=$1
tick=$(getconf CLK_TCK)
process=$PPID

while [ "$process" -gt 1 ]; do
    if [ "$(cat /proc/$process/comm)" = "ngspice" ]; then
        awk -v tick="$tick" -v name="$name" \
            '{ printf "cpu_%s_s = %.1f\n", name, ($14 + $15) / tick }' /proc/$process/stat
        exit 0
    fi
    process=$(awk '{ print $4 }' /proc/$process/stat)
done

echo "ngspice_cpu.sh: no ngspice process above $$" >&2
exit 1
