* vcm_buf unit bench: level, kick, supply, loop gain and output impedance
.include ../../cells/bias.spice
.include ../../cells/vcm_buf.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param cload=20p

* supplies, separate for the buffer
VS vsup 0 {vdd}
RS vsup VDD 1
VSB vsupb 0 {vdd}
RSB vsupb VDDB 1
IREF VDD IREF 2u
RREF VDD IREF 10meg
VPDS pds 0 0
RPD pds PD 1k
VPDBS pdbs 0 {vdd}
RPDB pdbs PDB 1k

* bias with its other consumers
xb VDD 0 IREF PD PDB n1 n2 IBV nl IBK ns bias
XD1 n1 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 n2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL nl nl 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VNS ns 0 0.4

* buffer and its load: tank capacitance and 50 kOhm to a node that follows VCM
xvb VDDB 0 IBV IBK PD PDB VCM VKICK vcm_buf
CL VCM 0 {cload}
RL VCM vfol 50k
VFOL vfol 0 {0.6*vdd}
RKL VKICK 0 100meg

* test currents, into the divider node for loop gain and into VCM for output impedance
IDIV 0 xvb.div dc 0 ac 0
IOUT 0 VCM dc 0 ac 0

.control
op
let vd = v(VDD)
let vcm_err_mv = (v(VCM) - 0.6*v(VDD))*1000
let vkick_mv = (v(VKICK) - v(VCM))*1000
let idd_buf_ua = -i(VSB)*1e6
let vgp = v(xvb.GP)
let vgn = v(xvb.GN)
let iq_ua = @m.xvb.xop.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let gmp = @m.xvb.xop.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gmn = @m.xvb.xon.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm1 = @m.xvb.xia.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
print vcm_err_mv vkick_mv idd_buf_ua vgp vgn iq_ua gmp gmn gm1

alter CL = 10e-12
alter IOUT ac = 0
alter IDIV ac = 1
ac dec 40 100 100meg
let h = v(VCM)/v(xvb.div)
let lg = h/(1-h)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_10p_hz when lgdb=0
meas ac ph_at_ugf find lgph when lgdb=0
meas ac dc_loop_gain_db find lgdb at=100
let pm_vcm_10p_deg = 180 + ph_at_ugf
print pm_vcm_10p_deg
alter IDIV ac = 0
alter IOUT ac = 1
ac dec 40 100 10meg
let zmag = mag(v(VCM))
meas ac zout_50k_10p_ohm find zmag at=50e3
meas ac zout_max_10p_ohm max zmag from=100 to=200e3

alter CL = 20e-12
alter IOUT ac = 0
alter IDIV ac = 1
ac dec 40 100 100meg
let h = v(VCM)/v(xvb.div)
let lg = h/(1-h)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_20p_hz when lgdb=0
meas ac ph_at_ugf find lgph when lgdb=0
meas ac dc_loop_gain_db find lgdb at=100
let pm_vcm_20p_deg = 180 + ph_at_ugf
print pm_vcm_20p_deg
alter IDIV ac = 0
alter IOUT ac = 1
ac dec 40 100 10meg
let zmag = mag(v(VCM))
meas ac zout_50k_20p_ohm find zmag at=50e3
meas ac zout_max_20p_ohm max zmag from=100 to=200e3

alter CL = 60e-12
alter IOUT ac = 0
alter IDIV ac = 1
ac dec 40 100 100meg
let h = v(VCM)/v(xvb.div)
let lg = h/(1-h)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_60p_hz when lgdb=0
meas ac ph_at_ugf find lgph when lgdb=0
meas ac dc_loop_gain_db find lgdb at=100
let pm_vcm_60p_deg = 180 + ph_at_ugf
print pm_vcm_60p_deg
alter IDIV ac = 0
alter IOUT ac = 1
ac dec 40 100 10meg
let zmag = mag(v(VCM))
meas ac zout_50k_60p_ohm find zmag at=50e3
meas ac zout_max_60p_ohm max zmag from=100 to=200e3
.endc
.end
