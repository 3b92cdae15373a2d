failing measure
V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
meas tran never when v(a)=5
rusage time
.endc
.end
