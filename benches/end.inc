* Deck ending
* Quit at the end, because in batch mode ngspice runs the analysis a second time after a control section that
* has already run it, and the second pass reports the parameter measures as failed.
.control
rusage time
quit
.endc
