* shuquad loop: phase margin of both conveyors and of the mid-rail buffer in place
.include ../cells/shuquad.spice
.param vdd=1.8 en0={vdd} ten=1
.include pinned.spice

* test currents into node A and into the buffer's divider tap, one at a time
Iinja 0 xbench.xdut.a dc 0 ac 1n
Iinjd 0 xbench.xdut.xvb.div dc 0 ac 0

.control
save v(xbench.xdut.a) v(xbench.xdut.b) v(xbench.xdut.x1) v(xbench.xdut.x2) v(vcm) v(xbench.xdut.xvb.div)
* each follower feeds X straight back, so its loop gain is L = H / (1 - H) with H = Vx / Vy
ac dec 40 10k 500meg
let h1 = v(xbench.xdut.x1) / v(xbench.xdut.a)
let h2 = v(xbench.xdut.x2) / v(xbench.xdut.b)
let l1 = h1 / (1 - h1)
let l2 = h2 / (1 - h2)
let l1_db = db(l1)
let l2_db = db(l2)
let l1_deg = 180 / pi * cph(l1)
let l2_deg = 180 / pi * cph(l2)
meas ac ugf1 when l1_db=0 fall=1
meas ac ugf2 when l2_db=0 fall=1
meas ac ph1 find l1_deg at=ugf1
meas ac ph2 find l2_deg at=ugf2
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2
print pm1_deg pm2_deg

* the buffer follows its divider tap in unity feedback too
alter @iinja[acmag] = 0
alter @iinjd[acmag] = 1n
ac dec 40 1k 500meg
let hv = v(vcm) / v(xbench.xdut.xvb.div)
let lv = hv / (1 - hv)
let lv_db = db(lv)
let lv_deg = 180 / pi * cph(lv)
meas ac ugfv when lv_db=0 fall=1
meas ac phv find lv_deg at=ugfv
let pm_vcm_deg = 180 + phv
print pm_vcm_deg
.endc
.end
