* shuquad poweron: VDD ramps from 0 in 1 ms with EN tied to it, start-up and steady I and Q
.include ../cells/shuquad.spice
.include fixture.spice
.param vdd=1.8 tramp=1m

* supply ramps from 0 through its source impedance
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 1

* EN tied to the macro's VDD through 1 kOhm
Ren vdd en 1k

Xbench vdd en iout_i iout_q vcm shuquad_fixture

.control
save v(iout_i) v(iout_q) v(vcm) v(vdd) i(vsup)
tran 200n 3.5m 0 200n
write poweron.raw v(iout_i) v(iout_q) v(vcm) v(vdd) i(vsup)
.endc
.end
