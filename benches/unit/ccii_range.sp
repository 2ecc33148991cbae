* ccii unit range bench: y and z at 0.68 V and 1.3 V, ss 1.6 V -40 C
.include ../../cells/ccii.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vsup=1.6 vmid={0.6*vsup} vpk=0.31 voff=0.03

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

* 50 kHz on y through 1 kOhm
VY ys vcm sin({voff} {vpk} 50k)
RY ys y 1k

XC1 vdd vss ib hold holdb y x zp1 zp2 zp3 zn ccii

* x load r2 and switch parasitics
VMX x xl 0
XR2 xl vcm vss sky130_fd_pr__res_high_po W=0.69 L=337
CX xl vcm 0.2p

* z outputs held at the y voltage through ammeters
EZ ez 0 y 0 1
VMZ1 zp1 ez 0
VMZ2 zp2 ez 0
VMZ3 zp3 ez 0
VMZN zn ez 0

.save v(x) v(y) v(xc1.qfg) v(xc1.ota) i(vdd) i(vmx) i(vmz1) i(vmz2) i(vmz3) i(vmzn) i(vy)

.control
tran 20n 240u 0 20n

* follower error at the extremes of y
let e = v(x)-v(y)
meas tran vy_max max v(y) from=160u to=240u
meas tran vy_min min v(y) from=160u to=240u
meas tran e_hi find e when v(y)=1.3 rise=last
meas tran e_lo find e when v(y)=0.68 fall=last
let err_hi_mv = e_hi*1e3
let err_lo_mv = e_lo*1e3
print err_hi_mv err_lo_mv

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
