* shuquad qfg: high-pass corner of each quasi-floating PMOS gate in place
.include ../cells/shuquad.spice
.param vdd=1.8 en0={vdd} ten=1
.include pinned.spice

* a test current into node A moves both conveyors
Iinj 0 xbench.xdut.a dc 0 ac 1n

.control
save v(xbench.xdut.xc1.ota) v(xbench.xdut.xc1.qfg) v(xbench.xdut.xc2.ota) v(xbench.xdut.xc2.qfg) v(vdd)
ac dec 40 0.1 1meg
let g1 = mag((v(xbench.xdut.xc1.qfg) - v(vdd)) / (v(xbench.xdut.xc1.ota) - v(vdd)))
let g2 = mag((v(xbench.xdut.xc2.qfg) - v(vdd)) / (v(xbench.xdut.xc2.ota) - v(vdd)))
meas ac g1_high find g1 at=200k
meas ac g2_high find g2 at=200k
let g1_norm = g1 / g1_high
let g2_norm = g2 / g2_high
meas ac corner1 when g1_norm=0.70711 rise=1
meas ac corner2 when g2_norm=0.70711 rise=1
let corner_hz = (corner1 + corner2 + abs(corner1 - corner2)) / 2
print corner_hz
.endc
.end
