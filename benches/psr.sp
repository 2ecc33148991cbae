* shuquad psr: supply-to-output transadmittance of one conveyor
.param vdd=1.8 acy=0 acvdd=1
.include conveyor.spice

.control
save i(vzp3) v(vdd)
ac lin 3 19k 21k
let gm = mag(i(vzp3) / v(vdd))
meas ac gm_at find gm at=20k
let gm_vdd_us = gm_at * 1e6
print gm_vdd_us
.endc
.end
