* eurus-span bench/ngspice_cpu.sp: the ngspice process's own CPU time, for bench/cpu_report.py.
*
* Included by each deck bench after its own .control block, so that this block runs last. This
* ngspice (45, an OpenMP build) prints only elapsed time: `rusage cputime` and every "analysis time"
* are wall clock (4.95 s printed for 1.71 s user + 0.37 s system on a core shared with a busy loop), and a
* deck run's wall time grows with the machine's load. The kernel's count is read instead: the shell this
* command runs in is ngspice's child, so the first cat's parent is that shell and the shell's parent is
* ngspice; its /proc stat gives the process name and the user and system clock ticks (fields 2, 14, 15),
* printed as one line "ngspice_cpu_ticks (ngspice) USER SYSTEM" (no "=": not a figure). The command holds
* no $, comma, semicolon, quote or bracket: ngspice's command line would substitute or split them.
.control
shell cat /proc/self/stat | xargs -n 1 | sed -n 4p | xargs -I P cat /proc/P/stat | xargs -n 1 | sed -n 4p | xargs -I Q cat /proc/Q/stat | xargs -n 1 | sed -n -e 2p -e 14p -e 15p | xargs echo ngspice_cpu_ticks
.endc
