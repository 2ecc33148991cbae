* shuquad ripple: one macro run twice, on a clean supply and then with a 20 mVpp 20 kHz square
.include ../cells/shuquad.spice
.include fixture.spice
.param vdd=1.8

* supply through 1 Ohm; the square source stays flat for the first run
Vsup vsrc 0 {vdd}
Vrip vsrc vrip pulse(0 0 0 100n 100n 24.9u 50u)
Rsup vrip vdd 1

* one enable edge at 10 us through 1 kOhm
Ven ensrc 0 pwl(0 0 10u 0 10.1u {vdd})
Ren ensrc en 1k

Xbench vdd en iout_i iout_q vcm shuquad_fixture

.control
save v(iout_i) v(iout_q) v(vcm) v(vdd)
tran 200n 8.8m 0 200n
write ripple.raw v(iout_i) v(iout_q) v(vcm) v(vdd)

* rerun the same sample, so both runs share one mismatch draw and one start-up
alter @vrip[pulse] = [ -0.01 0.01 0 100n 100n 24.9u 50u ]
tran 200n 8.8m 0 200n
set appendwrite
write ripple.raw v(iout_i) v(iout_q) v(vcm) v(vdd)
.endc
.end
