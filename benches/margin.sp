* shuquad margin: small-signal excess conductance at node A and the frequency it oscillates at
.include ../cells/shuquad.spice
.param vdd=1.8 en0={vdd} ten=1
.include pinned.spice

* a test current into node A; the admittance it sees crosses zero reactance at f0
Iinj 0 xbench.xdut.a dc 0 ac 1

.control
save v(xbench.xdut.a)
ac lin 501 30k 80k
let y = 1 / v(xbench.xdut.a)
let b = imag(y)
let g = real(y)
meas ac f0 when b=0 cross=1
meas ac g0 find g at=f0
let f_small_khz = f0 / 1e3
let excess_pct = -100 * g0 * 159e3
print f_small_khz excess_pct
.endc
.end
