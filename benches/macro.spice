* shuquad bench: one macro on a supply with its source impedance, enabled through 1 kOhm
* EN starts at en0 and rises at ten with a 100 ns edge
.include fixture.spice

* supply through its source impedance
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1

* enable through 1 kOhm
* a deck may disable it at toff and enable it again at ton2, each with a 100 ns edge
.param toff=2 ton2=3
Ven ensrc 0 pwl(0 {en0} {ten} {en0} {ten+100n} {vdd} {toff} {vdd} {toff+100n} 0 {ton2} 0 {ton2+100n} {vdd})
Ren ensrc en 1k

Xbench vdd en iout_i iout_q vcm shuquad_fixture
