* run at ff, 1.89 V, -40 C
.control
tran 15p 40n 0 15p
rusage time tranpoints
.endc
.end
