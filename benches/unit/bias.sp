Bias distribution currents
.param vdd=1.8

* supply and reference
VS vsup 0 {vdd}
RS vsup VDD 1
IREF VDD IREF 2u
RREF VDD IREF 10meg
VPDS pds 0 0
RPD pds PD 1k
VPDBS pdbs 0 {vdd}
RPDB pdbs PDB 1k
VCMS vcm 0 {0.6*vdd}

* bias with its real consumers; the timing capacitor is held at mid-ramp
xb VDD 0 IREF PD PDB n1 n2 nv nl nk ns bias
V1 n1 d1 0
V2 n2 d2 0
VV nv dv 0
VL nl dl 0
VK nk dk 0
VSQ ns ds 0
XD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDV dv dv 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL dl dl 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRK dk vcm 0 sky130_fd_pr__res_high_po W=0.69 L=254
VCH ds 0 {0.25*vdd}

* second copy for the compliance sweeps
VS2 VDD2 0 {vdd}
xc VDD2 0 IREF2 PD PDB c1 c2 cv cl ck cs bias
IREF2 VDD2 IREF2 2u
RREF2 VDD2 IREF2 10meg
VC1 c1 0 0.6
VC2 c2 0 0.6
VCV cv 0 0.6
VCL cl 0 0.6
VCK ck 0 {0.6*vdd+0.12}
VCSQ cs 0 {0.25*vdd}

.control
* output currents at the operating point
op
let vd = v(VDD)
let ib1_ua = i(V1)*1e6
let ib2_ua = i(V2)*1e6
let ibv_ua = i(VV)*1e6
let ibl_ua = i(VL)*1e6
let ibk_ua = i(VK)*1e6
let ibs_na = i(VSQ)*1e9
let vibk = v(nk)
let vpc = v(xb.VPC)
let vpg = v(xb.PG)
let vsd_mirror = v(VDD)-v(xb.pm)
let iref_pin_ua = 2 + (v(VDD)-v(IREF))/10e6*1e6
let ib1_vs_pin_pct = (ib1_ua/(iref_pin_ua/2) - 1)*100
let idd_ua = -i(VS)*1e6
let kst = 0.6*vd
let ksp = 0.6*vd+0.2
let ssp = 0.5*vd
set kstv = "$&kst"
set kspv = "$&ksp"
set sspv = "$&ssp"
set vdv = "$&vd"
print iref_pin_ua ib1_ua ib2_ua ibv_ua ibl_ua ibk_ua ibs_na ib1_vs_pin_pct vibk vpc vpg vsd_mirror idd_ua

* IB1 over the conveyor's 0.3 to 0.9 V
dc VC1 0.3 0.9 0.01
meas dc i1max max i(VC1)
meas dc i1min min i(VC1)
let ib1_var_pct = (i1max-i1min)/abs(i1max)*100
print ib1_var_pct

* IBK over the kick resistor's span
dc VCK $kstv $kspv 0.005
meas dc ikmax max i(VCK)
meas dc ikmin min i(VCK)
let ibk_var_pct = (ikmax-ikmin)/abs(ikmax)*100
print ibk_var_pct

* IBS over the timing ramp
dc VCSQ 0 $sspv 0.01
meas dc ismax max i(VCSQ)
meas dc ismin min i(VCSQ)
let ibs_var_pct = (ismax-ismin)/abs(ismax)*100
print ibs_var_pct

* powered down
alter VPDS dc = $vdv
alter VPDBS dc = 0
op
let idd_pd_ua = -i(VS)*1e6
let iout_pd_na = (i(V1)+i(V2)+i(VV)+i(VL)+i(VK)+i(VSQ))*1e9
print idd_pd_ua iout_pd_na
.endc
.end
