good deck
V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
meas tran level find v(a) at=5n
echo "result level_v = $&level"
rusage time
.endc
.end
