* Deck ending
* Quit at the end, because in batch mode ngspice runs the analysis a second time after a control section that
* has already run it, and the second pass reports the parameter measures as failed.
* Print the run's elapsed time (scripts/cpu_times.py reads it). `rusage time` would give the last analysis alone,
* because each analysis and each reset starts its count again.
.control
rusage
quit
.endc
