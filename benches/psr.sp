* shuquad psr: supply-to-output transadmittance of one conveyor at the lines of a 20 kHz square
.param vdd=1.8 acy=0 acvdd=1
.include conveyor.spice

.control
save i(vzp3) v(vdd)
ac lin 181 10k 190k
let gm = mag(i(vzp3) / v(vdd))

* the square's line k has 1/k of the first line's amplitude, so each gm counts as gm / k
meas ac gm1 find gm at=20k
meas ac gm3 find gm at=60k
meas ac gm5 find gm at=100k
meas ac gm7 find gm at=140k
meas ac gm9 find gm at=180k
let line_us = 1e6 * vector(5)
let line_us[0] = gm1 * 1e6
let line_us[1] = gm3 * 1e6 / 3
let line_us[2] = gm5 * 1e6 / 5
let line_us[3] = gm7 * 1e6 / 7
let line_us[4] = gm9 * 1e6 / 9
let gm_vdd_us = vecmax(line_us)
let gm_20k_us = gm1 * 1e6
let gm_60k_us = gm3 * 1e6
print gm_20k_us gm_60k_us gm_vdd_us
.endc
.end
