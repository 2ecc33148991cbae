* R3 frequency trim array
* typed out by cells/gen/gen_r3.py
.subckt r3_array A B T3_4 T3_3 T3_2 T3_1 T3_0 T2_1 T2_0 VDD VSS
* unit length, set so that the default code T2 = 01, T3 = 01100 runs the macro at 50 kHz at tt
.param lu=5.56

* invert T2 bits
XMI1P t21b T2_1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMI1N t21b T2_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P t20b T2_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0N t20b T2_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode one-hot branch selects
XMD00PA d00_m T2_1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair, static
XMD00PB s00 T2_0 d00_m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD00NA s00 T2_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD00NB s00 T2_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD01PA d01_m T2_1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD01PB s01 t20b d01_m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD01NA s01 T2_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD01NB s01 t20b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD10PA d10_m t21b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD10PB s10 T2_0 d10_m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD10NA s10 t21b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD10NB s10 T2_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD11PA d11_m t21b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD11PB s11 t20b d11_m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD11NA s11 t21b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD11NB s11 t20b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complement each select
XMC00P s00b s00 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC00N s00b s00 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC01P s01b s01 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC01N s01b s01 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC10P s10b s10 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC10N s10b s10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC11P s11b s11 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC11N s11b s11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coarse string to the T2 = 11 tap, 23 units from X
XRC11_1 A nc11__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu} $ Ru 3.3 kOhm, identical units so heads and TC scale with count
XRC11_2 nc11__1 nc11__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_3 nc11__2 nc11__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_4 nc11__3 nc11__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_5 nc11__4 nc11__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_6 nc11__5 nc11__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_7 nc11__6 nc11__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_8 nc11__7 nc11__8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_9 nc11__8 nc11__9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_10 nc11__9 nc11__10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_11 nc11__10 nc11__11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_12 nc11__11 nc11__12 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_13 nc11__12 nc11__13 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_14 nc11__13 nc11__14 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_15 nc11__14 nc11__15 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_16 nc11__15 nc11__16 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_17 nc11__16 nc11__17 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_18 nc11__17 nc11__18 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_19 nc11__18 nc11__19 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_20 nc11__19 nc11__20 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_21 nc11__20 nc11__21 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_22 nc11__21 nc11__22 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC11_23 nc11__22 t11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}

* coarse string to the T2 = 10 tap, 29 units from X
XRC10_1 t11 nc10__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC10_2 nc10__1 nc10__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC10_3 nc10__2 nc10__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC10_4 nc10__3 nc10__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC10_5 nc10__4 nc10__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC10_6 nc10__5 t10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}

* coarse string to the T2 = 01 tap, 36 units from X
XRC01_1 t10 nc01__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC01_2 nc01__1 nc01__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC01_3 nc01__2 nc01__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC01_4 nc01__3 nc01__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC01_5 nc01__4 nc01__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC01_6 nc01__5 nc01__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC01_7 nc01__6 t01 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}

* coarse string to the T2 = 00 tap, 48 units from X
XRC00_1 t01 nc00__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_2 nc00__1 nc00__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_3 nc00__2 nc00__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_4 nc00__3 nc00__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_5 nc00__4 nc00__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_6 nc00__5 nc00__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_7 nc00__6 nc00__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_8 nc00__7 nc00__8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_9 nc00__8 nc00__9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_10 nc00__9 nc00__10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_11 nc00__10 nc00__11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRC00_12 nc00__11 t00 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}

* one-hot tap select onto the fine segments
XMT11P t11 s11b n5 n5 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ same size as the fine switches, so six equal switches conduct at every code
XMT11N t11 s11 n5 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT10P t10 s10b n5 n5 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMT10N t10 s10 n5 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT01P t01 s01b n5 n5 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMT01N t01 s01 n5 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT00P t00 s00b n5 n5 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMT00N t00 s00 n5 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
XMIT4P t34b T3_4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT4N t34b T3_4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XMIT3P t33b T3_3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT3N t33b T3_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 2, 4 units
XRS2_1 n3 ns2__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS2_2 ns2__1 ns2__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS2_3 ns2__2 ns2__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS2_4 ns2__3 m2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS2P m2 t32b n2 n2 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMS2N m2 T3_2 n2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB2P n3 T3_2 n2 n2 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB2N n3 t32b n2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIT2P t32b T3_2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT2N t32b T3_2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 1, 2 units
XRS1_1 n2 ns1__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XRS1_2 ns1__1 m1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS1P m1 t31b n1 n1 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMS1N m1 T3_1 n1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB1P n2 T3_1 n1 n1 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB1N n2 t31b n1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIT1P t31b T3_1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT1N t31b T3_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 0, 1 units
XRS0_1 n1 m0 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMS0P m0 t30b B B sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMS0N m0 T3_0 B VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB0P n1 T3_0 B B sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB0N n1 t30b B VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIT0P t30b T3_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT0N t30b T3_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
CwA A VSS 10f $ wire est.
CwB B VSS 10f $ wire est.

.ends r3_array
