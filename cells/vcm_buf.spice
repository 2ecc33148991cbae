* shuquad mid-rail buffer
.subckt vcm_buf VDD VSS IB IBK PD PDB VCM VKICK

* divider at 0.6 VDD
XSD dt PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron near 1 kOhm, 0.1 % of the string
XRD1 dt d1 VSS sky130_fd_pr__res_high_po W=0.69 L=1000 $ five equal 470 kOhm units, 0.8 to 1.0 uA
XRD2 d1 div VSS sky130_fd_pr__res_high_po W=0.69 L=1000
XRD3 div d3 VSS sky130_fd_pr__res_high_po W=0.69 L=1000
XRD4 d3 d4 VSS sky130_fd_pr__res_high_po W=0.69 L=1000
XRD5 d4 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=1000
Cwdiv div VSS 10f $ wire est.

* bias input
XNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two 0.5 uA units take the 1 uA from bias
XNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
XNT1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA
XNT2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
XIA da VCM tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, gm 11 to 13 uS, fits VCM = 0.96 V
XIB GP div tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
XLA da da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so its VSG matches the output PMOS, low offset
XLB GP da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS reference
XNP pr IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
XPR pr pr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, so its copies need only 0.1 V

* control current sources
XPS1 GP pr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA into GP, weak inversion for a low VSD
XPS2 GP pr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNS1 GN IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA out of GN
XNS2 GN IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating class-AB control
XFP GN VBP GP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA each
XFN GP VBN GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* VBP stack
XRP1 rp1 rp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ output PMOS replica, Iq 4.4 to 8.1 uA over corners
XRP2 VBP VBP rp1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XFP at half its current
XNV1 nv1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series, 0.25 uA
XNV2 VBP IB nv1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN stack
XPV1 pv1 pr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units in series, 0.25 uA
XPV2 VBN pr pv1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN2 VBN VBN rn1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XFN at half its current
XRN1 rn1 rn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.46 L=0.5 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ output NMOS replica

* class-AB output
XOP VCM GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ weak inversion for gm; no wider, or VSG drops below 0.2 V at ff, 85 C and starves XPS
XON VCM GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm 140 to 180 uS at the corners
CwVCM VCM VSS 50f $ wire est.

* Miller compensation
XCP GP VCM sky130_fd_pr__cap_mim_m3_1 W=29 L=29 $ 1.7 pF each, PM above 50 deg at 60 pF
XCN GN VCM sky130_fd_pr__cap_mim_m3_1 W=29 L=29

* kick level
XRK IBK VCM VSS sky130_fd_pr__res_high_po W=0.69 L=254 $ 120 kOhm, 1 uA gives 120 mV
XRL IBK VKICK VSS sky130_fd_pr__res_high_po W=0.69 L=2 $ 1.3 kOhm link from the pin to the port

* power-down clamps
XDG GP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular Vt for low leakage at 85 C
XDR pr PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN GN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB IB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDV VCM PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls 60 pF to VSS in a few us
XDK VKICK PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vcm_buf
