# Prints the CPU time of the ngspice process that runs this script through its
# shell command, from /proc, since ngspice's own rusage times are wall-clock.
pid=$PPID
while [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/$pid/stat 2>/dev/null)
    if [ -z "$pid" ] || [ "$pid" -le 1 ]; then
        echo "no ngspice process above the shell command, so no CPU time"
        exit 0
    fi
done
awk -v tick="$(getconf CLK_TCK)" '{ printf "\nngspice CPU time (seconds) = %.2f\n", ($14 + $15) / tick }' /proc/$pid/stat
