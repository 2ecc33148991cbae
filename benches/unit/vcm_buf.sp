Mid-rail buffer
.param vdd=1.8
.param cload=20p

* supplies, the buffers on their own
VS vsup 0 {vdd}
RS vsup VDD 1
VSB vsupb 0 {vdd}
RSB vsupb VDDB 1
IREF VDD IREF 2u
RREF VDD IREF 10meg

* enabled copy for the operating point and the small-signal runs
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

* switched copy for the transient: enabled at 5 us, disabled at 301 us, 100 ns edges through 1 kOhm
VST vsupt 0 {vdd}
RST vsupt VDDT 1
VSBT vsupbt 0 {vdd}
RSBT vsupbt VDDBT 1
IREFT VDDT IREFT 2u
RREFT VDDT IREFT 10meg
VPDT pdts 0 PULSE({vdd} 0 5u 100n 100n 296u 1)
RPDT pdts PDT 1k
VPDBT pdbts 0 PULSE(0 {vdd} 5u 100n 100n 296u 1)
RPDBT pdbts PDBT 1k
xbt VDDT 0 IREFT PDT PDBT t1 t2 IBVT tl IBKT tns bias
XDT1 t1 t1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDT2 t2 t2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDTL tl tl 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VNST tns 0 0.4
xvbt VDDBT 0 IBVT IBKT PDT PDBT VCMT VKICKT vcm_buf
CLT VCMT 0 20p
RLT VCMT vfolt 50k
VFOLT vfolt 0 {0.6*vdd}
RKLT VKICKT 0 100meg

* 12 uA peak at 50 kHz from 100 us
ILD 0 VCMT SIN(0 12u 50k 100u 0 0)

.control
* level, kick and quiescent point
op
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

* loop gain and output impedance at 10, 20 and 60 pF
foreach load 10 20 60
  let cval = $load*1e-12
  alter CL = $&cval
  alter IOUT ac = 0
  alter IDIV ac = 1
  ac dec 40 100 100meg
  let h = v(VCM)/v(xvb.div)
  let lg = h/(1-h)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac ugf_hz when lgdb=0
  meas ac ph_at_ugf find lgph when lgdb=0
  meas ac loop_gain_db find lgdb at=100
  let pm = 180 + ph_at_ugf
  echo "ugf_{$load}p_hz = $&ugf_hz"
  echo "dc_loop_gain_{$load}p_db = $&loop_gain_db"
  echo "pm_vcm_{$load}p_deg = $&pm"
  alter IDIV ac = 0
  alter IOUT ac = 1
  ac dec 40 100 10meg
  let zmag = mag(v(VCM))
  meas ac zout_50k find zmag at=50e3
  meas ac zout_max max zmag from=100 to=200e3
  echo "zout_50k_{$load}p_ohm = $&zout_50k"
  echo "zout_max_{$load}p_ohm = $&zout_max"
end

* enable settling and 50 kHz load current
save v(VCMT) v(VKICKT) v(VDDBT) i(VSBT)
tran 20n 300u 0 50n
meas tran vcm_final find v(VCMT) at=95u
let vtgt = vcm_final - 0.005
meas tran t_on when v(VCMT)=vtgt rise=1
let t_settle_us = (t_on - 5.05e-6)*1e6
meas tran vcm_lo min v(VCMT) from=220u to=300u
meas tran vcm_hi max v(VCMT) from=220u to=300u
let vcm_ripple_mvpp = (vcm_hi - vcm_lo)*1000
let zout_50k_ohm = (vcm_hi - vcm_lo)/24e-6
meas tran vkick_final find v(VKICKT) at=95u
let vkick_on_mv = (vkick_final - vcm_final)*1000
meas tran vdd_at find v(VDDBT) at=95u
let vcm_err_on_mv = (vcm_final - 0.6*vdd_at)*1000
meas tran idd_avg avg i(VSBT) from=220u to=300u
let idd_buf_load_ua = -idd_avg*1e6
print t_settle_us vcm_err_on_mv vcm_ripple_mvpp zout_50k_ohm vkick_on_mv idd_buf_load_ua
linearize v(VCMT)
fourier 50k v(VCMT)

* powered down again
tran 20n 320u 0 50n
meas tran vcm_off find v(VCMT) at=311u
meas tran vkick_off find v(VKICKT) at=311u
let vcm_off_mv = vcm_off*1000
let vkick_off_mv = vkick_off*1000
print vcm_off_mv vkick_off_mv
.endc
.end
