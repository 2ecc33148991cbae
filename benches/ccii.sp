* shuquad ccii: follower bandwidth of both conveyors in place
.include ../cells/shuquad.spice
.param vdd=1.8 en0={vdd} ten=1
.include pinned.spice

* a test current into node A: Y1 moves, and Y2 through the tank
Iinj 0 xbench.xdut.a dc 0 ac 1n

.control
save v(xbench.xdut.a) v(xbench.xdut.b) v(xbench.xdut.x1) v(xbench.xdut.x2)
ac dec 40 10k 200meg
let h1 = mag(v(xbench.xdut.x1) / v(xbench.xdut.a))
let h2 = mag(v(xbench.xdut.x2) / v(xbench.xdut.b))
meas ac h1_low find h1 at=100k
meas ac h2_low find h2 at=100k
let h1_norm = h1 / h1_low
let h2_norm = h2 / h2_low
meas ac f1 when h1_norm=0.70711 fall=1
meas ac f2 when h2_norm=0.70711 fall=1
let bw1_mhz = f1 / 1e6
let bw2_mhz = f2 / 1e6
print bw1_mhz bw2_mhz
.endc
.end
