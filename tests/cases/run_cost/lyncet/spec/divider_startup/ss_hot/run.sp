* run at ss, 1.71 V, 125 C
.control
run
rusage time
destroy all
alterparam on_x=1
reset
run
rusage time
.endc
.end
