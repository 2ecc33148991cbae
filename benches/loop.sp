* shuquad loop: phase margin of both conveyors and of the mid-rail buffer in place
.include ../cells/shuquad.spice
.param vdd=1.8 en0={vdd} ten=1
.include pinned.spice

* test currents into node A, the buffer's divider tap and the limiter's loop nodes, one at a time
Iinja 0 xbench.xdut.a dc 0 ac 1n
Iinjd 0 xbench.xdut.xvb.div dc 0 ac 0
Iinjxa 0 xbench.xdut.xlim.xa dc 0 ac 0
Iinjda 0 xbench.xdut.xlim.da dc 0 ac 0
Iinjxb 0 xbench.xdut.xlim.xb dc 0 ac 0
Iinjdb 0 xbench.xdut.xlim.db dc 0 ac 0

.control
save v(xbench.xdut.a) v(xbench.xdut.b) v(xbench.xdut.x1) v(xbench.xdut.x2) v(vcm) v(xbench.xdut.xvb.div) v(xbench.xdut.xlim.xa) v(xbench.xdut.xlim.da) v(xbench.xdut.xlim.xb) v(xbench.xdut.xlim.db)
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
* cph unwraps from the sweep's first point, so bring each margin into -180..180
let pm1_deg = 180 + ph1 - 360*floor((360 + ph1)/360)
let pm2_deg = 180 + ph2 - 360*floor((360 + ph2)/360)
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
let pm_vcm_deg = 180 + phv - 360*floor((360 + phv)/360)
print pm_vcm_deg

* Each limiter follower closes its loop through two nodes, x (source) and d (drain, the feedback gates).
* With z the impedance matrix of that node pair, the return ratio is T = -z_dx z_xd / (z_xx z_dd).
alter @iinjd[acmag] = 0
alter @iinjxa[acmag] = 1n
alter @iinjxb[acmag] = 1n
ac dec 40 10k 1g
set xplot = $curplot
alter @iinjxa[acmag] = 0
alter @iinjxb[acmag] = 0
alter @iinjda[acmag] = 1n
alter @iinjdb[acmag] = 1n
ac dec 40 10k 1g
let ta = -{$xplot}.v(xbench.xdut.xlim.da) * v(xbench.xdut.xlim.xa) / ({$xplot}.v(xbench.xdut.xlim.xa) * v(xbench.xdut.xlim.da))
let tb = -{$xplot}.v(xbench.xdut.xlim.db) * v(xbench.xdut.xlim.xb) / ({$xplot}.v(xbench.xdut.xlim.xb) * v(xbench.xdut.xlim.db))
let ta_db = db(ta)
let tb_db = db(tb)
let ta_deg = 180 / pi * cph(ta)
let tb_deg = 180 / pi * cph(tb)
meas ac ugfa when ta_db=0 fall=1
meas ac ugfb when tb_db=0 fall=1
meas ac pha find ta_deg at=ugfa
meas ac phb find tb_deg at=ugfb
let pm_lim_a = 180 + pha - 360*floor((360 + pha)/360)
let pm_lim_b = 180 + phb - 360*floor((360 + phb)/360)
let pm_lim_deg = (pm_lim_a + pm_lim_b - abs(pm_lim_a - pm_lim_b)) / 2
print pm_lim_deg
.endc
.end
