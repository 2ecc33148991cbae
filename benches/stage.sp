* shuquad stage: conveyor 1's class-AB output, held and then oscillating at the default code
.include ../cells/shuquad.spice
.param vdd=1.8 en0=0 ten=10u
.include macro.spice

.control
* save the output pair, its cascodes at X, and HOLD
save v(xbench.xdut.hold)
save @m.xbench.xdut.xc1.xmno.msky130_fd_pr__nfet_01v8[id] @m.xbench.xdut.xc1.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbench.xdut.xc1.xmnoc.msky130_fd_pr__nfet_01v8[id] @m.xbench.xdut.xc1.xmpoc.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n 2m 0 100n

* name the drain currents; ngspice gives a conducting device of either type a positive id
let hold = v(xbench.xdut.hold)
let id_no = @m.xbench.xdut.xc1.xmno.msky130_fd_pr__nfet_01v8[id]
let id_po = @m.xbench.xdut.xc1.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
let id_noc = @m.xbench.xdut.xc1.xmnoc.msky130_fd_pr__nfet_01v8[id]
let id_poc = @m.xbench.xdut.xc1.xmpoc.msky130_fd_pr__pfet_01v8_lvt[id]
write stage.raw hold id_no id_po id_noc id_poc
.endc
.end
