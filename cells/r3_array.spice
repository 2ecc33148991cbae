* R3 frequency trim array
* typed out by cells/gen/gen_r3.py
.subckt r3_array A B T3_4 T3_3 T3_2 T3_1 T3_0 VDD VSS
* unit length, set so that the default code 01100 runs the macro at 50 kHz at tt
.param lu=5.56

* fixed 36 units
XRF1 A nf_1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu} $ Ru 3.3 kOhm, identical units so heads and TC scale with count
XRF2 nf_1 nf_2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF3 nf_2 nf_3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF4 nf_3 nf_4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF5 nf_4 nf_5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF6 nf_5 nf_6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF7 nf_6 nf_7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF8 nf_7 nf_8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF9 nf_8 nf_9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF10 nf_9 nf_10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF11 nf_10 nf_11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF12 nf_11 nf_12 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF13 nf_12 nf_13 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF14 nf_13 nf_14 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF15 nf_14 nf_15 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF16 nf_15 nf_16 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF17 nf_16 nf_17 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF18 nf_17 nf_18 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF19 nf_18 nf_19 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF20 nf_19 nf_20 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF21 nf_20 nf_21 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF22 nf_21 nf_22 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF23 nf_22 nf_23 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF24 nf_23 nf_24 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF25 nf_24 nf_25 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF26 nf_25 nf_26 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF27 nf_26 nf_27 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF28 nf_27 nf_28 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF29 nf_28 nf_29 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF30 nf_29 nf_30 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF31 nf_30 nf_31 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF32 nf_31 nf_32 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF33 nf_32 nf_33 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF34 nf_33 nf_34 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF35 nf_34 nf_35 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRF36 nf_35 n5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}

* segment 4, 16 units
XRS4_1 n5 ns4__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_2 ns4__1 ns4__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_3 ns4__2 ns4__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_4 ns4__3 ns4__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_5 ns4__4 ns4__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_6 ns4__5 ns4__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_7 ns4__6 ns4__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_8 ns4__7 ns4__8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_9 ns4__8 ns4__9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_10 ns4__9 ns4__10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_11 ns4__10 ns4__11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_12 ns4__11 ns4__12 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_13 ns4__12 ns4__13 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_14 ns4__13 ns4__14 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_15 ns4__14 ns4__15 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS4_16 ns4__15 m4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS4P m4 t34b n4 n4 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ carries the switch at ss -40 C 1.6 V, own well on its source
XMS4N m4 T3_4 n4 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ helps below mid-rail
XMB4P n5 T3_4 n4 n4 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ bypass, same size so each code has five equal switches
XMB4N n5 t34b n4 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI4P t34b T3_4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMI4N t34b T3_4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 3, 8 units
XRS3_1 n4 ns3__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS3_2 ns3__1 ns3__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS3_3 ns3__2 ns3__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS3_4 ns3__3 ns3__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS3_5 ns3__4 ns3__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS3_6 ns3__5 ns3__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS3_7 ns3__6 ns3__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS3_8 ns3__7 m3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS3P m3 t33b n3 n3 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMS3N m3 T3_3 n3 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB3P n4 T3_3 n3 n3 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB3N n4 t33b n3 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI3P t33b T3_3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3N t33b T3_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 2, 4 units
XRS2_1 n3 ns2__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS2_2 ns2__1 ns2__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS2_3 ns2__2 ns2__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS2_4 ns2__3 m2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS2P m2 t32b n2 n2 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMS2N m2 T3_2 n2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB2P n3 T3_2 n2 n2 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB2N n3 t32b n2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI2P t32b T3_2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N t32b T3_2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 1, 2 units
XRS1_1 n2 ns1__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS1_2 ns1__1 m1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS1P m1 t31b n1 n1 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMS1N m1 T3_1 n1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB1P n2 T3_1 n1 n1 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB1N n2 t31b n1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1P t31b T3_1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1N t31b T3_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 0, 1 units
XRS0_1 n1 m0 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS0P m0 t30b B B sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMS0N m0 T3_0 B VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB0P n1 T3_0 B B sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB0N n1 t30b B VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI0P t30b T3_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0N t30b T3_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
CwA A VSS 10f $ wire est.
CwB B VSS 10f $ wire est.

.ends r3_array
