* ccii unit transient bench
.include ../../cells/ccii.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 vmid={0.6*vsup} vpk=0.2 voff=0

* supplies and mid-rail
VDD vdd 0 {vsup}
VSS vss 0 0
VCMS vcms 0 {vmid}
RCM vcms vcm 1k

* bias current steps on at 10 us through a pmos mirror
IREF dref 0 pulse(0 1u 10u 100n 100n 1 2)
RREF dref vdd 100meg
XMR0 dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 ib dref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold until 40 us
VHOLD hold 0 pulse({vsup} 0 40u 100n 100n 1 2)
VHOLDB holdb 0 pulse(0 {vsup} 40u 100n 100n 1 2)

* 50 kHz on y through 1 kOhm, from 60 us
VY ys vcm sin({voff} {vpk} 50k 60u)
RY ys y 1k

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
RZ2 lz2 vcm 10meg
VMZ3 zp3 zl3 0
XR23 zl3 vcm vss sky130_fd_pr__res_high_po W=0.69 L=339
XC23 zl3 vcm sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
VMZN zn vcm 0

.save v(x) v(y) v(xc1.qfg) v(xc1.ota) i(vdd) i(vmx) i(vmz1) i(vmz2) i(vmz3) i(vmzn) i(vy)

.control
tran 20n 240u 0 20n

* supply current, power-down and running
meas tran ioff_avg avg i(vdd) from=2u to=9u
meas tran ion_avg avg i(vdd) from=160u to=240u
let idd_off_na = -ioff_avg*1e9
* take out the bench reference diode, 1 uA
let idd_ua = -ion_avg*1e6 - 1
print idd_off_na idd_ua

* start-up after the ib step, then the hold release
let err = abs(v(x)-v(y))
let iddn = i(vdd)/ion_avg
meas tran t_err when err=5m fall=last from=10u to=39u
meas tran t_idd when iddn=0.95 rise=1 from=10u to=39u
meas tran err_rel max err from=40u to=60u
meas tran err_max_mv max err from=150u to=240u
let settle_us = (t_err - 10u)*1e6
let idd_settle_us = (t_idd - 10u)*1e6
let err_rel_mv = err_rel*1e3
let err_max_mv = err_max_mv*1e3
print settle_us idd_settle_us err_rel_mv err_max_mv

* alpha at 50 kHz over 160 to 240 us
linearize
let w = 2*pi*50k
let c = cos(w*time)
let s = sin(w*time)
let n0 = 8000
let n1 = 11999
let ix = i(vmx)
let rx = mean(ix[n0,n1]*c[n0,n1])
let qx = mean(ix[n0,n1]*s[n0,n1])
let zx = rx - j(qx)
let iz = i(vmz1)
let z1 = (mean(iz[n0,n1]*c[n0,n1]) - j(mean(iz[n0,n1]*s[n0,n1])))/zx
let iz = i(vmz2)
let z2 = (mean(iz[n0,n1]*c[n0,n1]) - j(mean(iz[n0,n1]*s[n0,n1])))/zx
let iz = i(vmz3)
let z3 = (mean(iz[n0,n1]*c[n0,n1]) - j(mean(iz[n0,n1]*s[n0,n1])))/zx
let iz = i(vmzn)
let zn = (mean(iz[n0,n1]*c[n0,n1]) - j(mean(iz[n0,n1]*s[n0,n1])))/zx
let alpha1 = mag(z1)
let alpha2 = mag(z2)
let alpha3 = mag(z3)
let alphan = -mag(zn)
let alphan_deg = 180/pi*cph(zn)
let alpha1_deg = 180/pi*cph(z1)
let ix_pk_ua = 2e6*mag(zx)
print ix_pk_ua alpha1 alpha2 alpha3 alphan alpha1_deg alphan_deg
.endc
.end
