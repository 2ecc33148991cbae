Conveyor small-signal and range
.param vdd=1.8 vmid={0.6*vdd}

* supplies and mid-rail
VDD vdd 0 {vdd} ac 0
VSS vss 0 0
VCMS vcms 0 {vmid}
RCM vcms vcm 1k

* bias current through a pmos mirror
IREF dref 0 1u
XMR0 dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 ib dref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold released
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}

* y source through 1 kOhm
VY ys vcm 0 ac 1
RY ys y 1k

* conveyor under test
XC1 vdd vss ib hold holdb y x zp1 zp2 zp3 zn ccii

* x load r2 and switch parasitics
VMX x xl 0
XR2 xl vcm vss sky130_fd_pr__res_high_po W=0.69 L=337
CX xl vcm 0.2p

* z loads through ammeters
VMZ1 zp1 zl1 0
XC21 zl1 vcm sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XR21 zl1 vcm vss sky130_fd_pr__res_high_po W=0.69 L=318
VMZ2 zp2 zl2 0
XC22 zl2 vcm sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* hold the zp2 dc level only, 300 MOhm at 50 kHz
LZ2 zl2 lz2 1k
RZ2 lz2 vcm 10k
VMZ3 zp3 zl3 0 ac 0
XR23 zl3 vcm vss sky130_fd_pr__res_high_po W=0.69 L=339
XC23 zl3 vcm sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
VMZN zn vcm 0

.control
* quiescent point
op
* take out the bench reference diode, 1 uA
let idd_ua = -i(vdd)*1e6 - 1
let vx_err_mv = (v(x)-v(y))*1e3
let iq_ua = @m.xc1.xmno.msky130_fd_pr__nfet_01v8[id]*1e6
print idd_ua vx_err_mv iq_ua

* follower response from y
ac dec 40 0.01 1g
let h = v(x)/v(y)
let hdb = db(h)
meas ac h0 find hdb at=1k
let hlim = h0 - 3
meas ac bw_hz when hdb=hlim fall=last
meas ac peak_db max hdb
let l = h/(1-h)
let ldb = db(l)
let lph = 180/pi*cph(l)
meas ac fu_hz when ldb=0 fall=last
meas ac lph_u find lph at=fu_hz
let pm_deg = 180 + lph_u
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
let bw_mhz = bw_hz/1e6
let fu_mhz = fu_hz/1e6
print bw_mhz fu_mhz pm_deg

* quasi-floating gate corner
let q = db(v(xc1.qfg)/v(xc1.ota))
meas ac qpass find q at=100k
let qlim = qpass - 3
meas ac qfg_corner_hz when q=qlim rise=1

* current copy at 50 kHz
let a1 = i(vmz1)/i(vmx)
let a2 = i(vmz2)/i(vmx)
let a3 = i(vmz3)/i(vmx)
let an = i(vmzn)/i(vmx)
let a1m = mag(a1)
let a2m = mag(a2)
let a3m = mag(a3)
let anr = real(an)
meas ac alpha1 find a1m at=50k
meas ac alpha2 find a2m at=50k
meas ac alpha3 find a3m at=50k
meas ac alphan find anr at=50k
let a1p = 180/pi*cph(a1)
meas ac alpha1_deg find a1p at=50k
* zn phase against -ix, the mirror pole shows here
let anp = 180/pi*cph(-an)
meas ac alphan_deg find anp at=50k

* z output resistance
alter @vy[acmag]=0
alter @vmz3[acmag]=1
ac dec 10 1k 1meg
let rz = mag(v(zp3)/i(vmz3))
meas ac rz_ohm find rz at=50k
let rz_mohm = rz_ohm/1e6
print rz_mohm

* supply to zp3 transadmittance
alter @vmz3[acmag]=0
alter @vdd[acmag]=1
ac dec 10 1k 1meg
let gz = mag(i(vmz3))*1e6
let gx = mag(i(vmx))*1e6
meas ac gvdd_zp3_us find gz at=20k
meas ac gvdd_x_us find gx at=20k
* share of the vdd ripple the quasi-floating gate follows
let kq = mag(v(xc1.qfg))
meas ac qfg_vdd_follow find kq at=20k

* follower error over node A's swing, VCM - 0.28 V to VCM + 0.34 V
dc VY -0.28 0.34 0.01
let e = v(x) - v(y)
let last = length(e) - 1
let err_lo_mv = e[0]*1e3
let err_hi_mv = e[last]*1e3
let vy_lo = v(y)[0]
let vy_hi = v(y)[last]
print vy_lo vy_hi err_lo_mv err_hi_mv
.endc
.end
