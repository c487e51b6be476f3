#!/bin/sh
# Processor time of a bench run
# Prints the user and system time of a process and of the children that it has waited for, from the
# kernel's count. Give the process id, or none from an ngspice deck's shell command, which runs this
# under sh -c, so the nearest ngspice above this shell is taken. For ngspice it also prints the peak
# resident memory; a script's children are gone by now, so scripts take theirs from GNU time.

pid=${1:-}
if [ -z "$pid" ]; then
    pid=$$
    while [ "$pid" -gt 1 ] && [ "$(cat "/proc/$pid/comm" 2>/dev/null)" != ngspice ]; do
        pid=$(awk '{ print $4 }' "/proc/$pid/stat" 2>/dev/null || echo 1)
    done
fi

# Report a missing process plainly, since the figure is only printed
if [ "$pid" -le 1 ] || [ ! -r "/proc/$pid/stat" ]; then
    echo "processor_time: no process to time (pid ${pid})"
    exit 0
fi

# Start a line of its own, since ngspice's progress on the same file ends with none
# Skip the command name, which may hold spaces, and add utime, stime, cutime and cstime
echo
sed 's/^.*) //' "/proc/$pid/stat" | awk -v tick="$(getconf CLK_TCK)" \
    '{ printf "processor_seconds = %.1f\n", ($12 + $13 + $14 + $15) / tick }'

# Add ngspice's own peak resident memory
if [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = ngspice ]; then
    awk '/^VmHWM:/ { printf "peak_memory_mb = %.0f\n", $2 / 1024 }' "/proc/$pid/status"
fi
