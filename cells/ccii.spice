* ccii second-generation current conveyor
.subckt ccii VDD VSS IB HOLD HOLDB Y X ZP1 ZP2 ZP3 ZN
.param lg=170
.param lgp=105

* bias reference diode
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit, 16 um2 so the bias copies hold a few percent

* tail 2 uA
XMT0 tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, Vdsat 0.1 V for the Y floor
XMT1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos source bias
XMB1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA sink
XMB2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit, 1 uA

* pmos cascode gate
XMB3 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA sink
XMB4 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, about 0.2 V across the pmos under each cascode

* nmos cascode gate
XMB5 vcn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA source
XMB6 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, about 0.2 V across the nmos under each cascode

* class-ab pmos bias
XMB7 vbq IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA sink
XMB8 vbq vbq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.6 L=2.26 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ 0.29 of an output pmos, 3.4 uA per output pair: the copies stay clear of cut-off at the 2.9 uA output peak of ff_cold

* input pair
XM1 f1 Y tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for gm, lvt for the Y floor
XM2 f2 X tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folded sources 2 uA each
XMP1a f1 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units each side, 1 uA left for the cascodes
XMP1b f1 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a f2 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b f2 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folded cascodes
XMPC1 ota vcp f1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short and wide, keeps the folding pole high
XMPC2 d2 vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded nmos mirror
XMNC1 ota vcn s1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 d2 vcn s2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 s1 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA each, gate at the cascode drain
XMN2 s2 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quasi-floating gate coupling
XCQ qfg ota sky130_fd_pr__cap_mim_m3_1 W=19 L=19 $ 0.72 pF of 4.7 pF on qfg: 0.15 of the ota swing, the pmos is mostly a source
XCQV qfg VDD sky130_fd_pr__cap_mim_m3_1 W=41 L=41 $ 3.4 pF, with the pmos gates qfg follows 0.85 of vdd ripple, little left for replica error
XMPS qfg qfg vbq vbq sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cut-off diode, L=12 keeps the 85 C corner under 100 Hz

* hold switch
XMPH1 qfg HOLDB hm vbq sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pmos keeps every vss junction off qfg, so qfg rests at vbq
XMNH hm HOLD vbq VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH hm HOLDB vbq vbq sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller compensation
XRC X xc VSS sky130_fd_pr__res_high_po W=0.69 L=200 $ about 95 kOhm, left half plane zero under the second pole of the nmos-driven output
XCC ota xc sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.46 pF, small so its current barely shows in alpha phase

* main output at X
XMPO po qfg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15.8 L=2.26 ad=4.582 as=4.582 pd=32.18 ps=32.18 $ output unit, W/L 7 so Vdsat stays under its 0.2 V; lvt keeps qfg high enough for the hold pmos at ss cold
XMPOC X vcp po VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long cascodes, same drain bias as the replicas, Rz near 100 MOhm
XMNOC X vcn no VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNO no ota VSS VSS sky130_fd_pr__nfet_01v8 W=5.4 L=4.3 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ output unit, carries 0.85 of the signal; W/L 1.26 keeps gm/I low, so sigma(alpha) under 1 %, 23 um2 keeps the ota load

* replicas for ZP1 ZP2 ZP3
XMPZ1 pz1 qfgz VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15.8 L=2.26 ad=4.582 as=4.582 pd=32.18 ps=32.18 $ every replica equals the X output unit
XMPZC1 ZP1 vcp pz1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNZC1 ZP1 vcn nz1 VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNZ1 nz1 otaz VSS VSS sky130_fd_pr__nfet_01v8 W=5.4 L=4.3 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMPZ2 pz2 qfgz VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15.8 L=2.26 ad=4.582 as=4.582 pd=32.18 ps=32.18
XMPZC2 ZP2 vcp pz2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNZC2 ZP2 vcn nz2 VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNZ2 nz2 otaz VSS VSS sky130_fd_pr__nfet_01v8 W=5.4 L=4.3 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMPZ3 pz3 qfgz VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15.8 L=2.26 ad=4.582 as=4.582 pd=32.18 ps=32.18
XMPZC3 ZP3 vcp pz3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNZC3 ZP3 vcn nz3 VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNZ3 nz3 otaz VSS VSS sky130_fd_pr__nfet_01v8 W=5.4 L=4.3 ad=1.566 as=1.566 pd=11.38 ps=11.38

* nmos replica into pmos mirror
XMNR nr otaz VSS VSS sky130_fd_pr__nfet_01v8 W=5.4 L=4.3 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMNRC dpm vcn nr VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPMC dpm vcp pm VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPM pm dpm VDD VDD sky130_fd_pr__pfet_01v8 W=27.4 L=3.92 ad=7.946 as=7.946 pd=55.38 ps=55.38 $ carries most of the zn signal: standard vt for half the lvt mismatch, 107 um2, W/L 7; diode at the cascode drain
XMPN pn dpm VDD VDD sky130_fd_pr__pfet_01v8 W=27.4 L=3.92 ad=7.946 as=7.946 pd=55.38 ps=55.38
XMPNC ZN vcp pn VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos replica into nmos mirror
XMPR2 pr qfgz VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15.8 L=2.26 ad=4.582 as=4.582 pd=32.18 ps=32.18
XMPRC dnm vcp pr VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNMC dnm vcn nm VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNM nm dnm VSS VSS sky130_fd_pr__nfet_01v8 W=8.3 L=4.15 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ 34 um2, W/L 2; mostly quiescent current now, diode at the cascode drain
XMNN nn dnm VSS VSS sky130_fd_pr__nfet_01v8 W=8.3 L=4.15 ad=2.407 as=2.407 pd=17.18 ps=17.18
XMNNC ZN vcn nn VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lag on the copies' gates
* The copies cannot see the Miller current that X also supplies, nor X's junction load, so alpha leads by about
* 2 degrees at 50 kHz and eats the start margin. The gate RC cancels that lead: equal phase on every Z output.
* Both halves of every copy lag by one time constant. Supply ripple that qfg passes to the PMOS is cancelled at X
* by the NMOS; lagging only the NMOS copies left a copy error rising with frequency, which the tank lifts near f0.
XRG ota otaz VSS sky130_fd_pr__res_high_po W=0.35 L={lg} $ about 160 kOhm into 0.5 pF of nmos copy gates and their wiring, near 1.7 MHz; set on the drawn cell
XRGP qfg qfgz VSS sky130_fd_pr__res_high_po W=0.35 L={lgp} $ about 100 kOhm into 0.8 pF of pmos copy gates and their wiring, the same pole

.ends ccii
