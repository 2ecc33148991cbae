* THD floor of the measurement on a linear RC network
Vin in mid sin(0 0.2 50k)
Vmid mid 0 1.08
Rs in out 10k
C1 out mid 20p
R2 out mid 160k
.control
set filetype=binary
tran 200n 4m 0 200n
write linear_rc.raw v(out) v(mid)
.endc
.end
