* R2 coarse range array
* typed out by cells/gen/gen_r21.py
.subckt r2_array A B T2_1 T2_0 VDD VSS
* unit length, and the head expressed as body length
.param lu=5.90
.param lh=1.116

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

* branch 00, 60 units
XR00_1 A n00__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu} $ Ru, same unit as R3
XR00_2 n00__1 n00__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_3 n00__2 n00__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_4 n00__3 n00__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_5 n00__4 n00__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_6 n00__5 n00__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_7 n00__6 n00__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_8 n00__7 n00__8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_9 n00__8 n00__9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_10 n00__9 n00__10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_11 n00__10 n00__11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_12 n00__11 n00__12 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_13 n00__12 n00__13 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_14 n00__13 n00__14 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_15 n00__14 n00__15 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_16 n00__15 n00__16 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_17 n00__16 n00__17 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_18 n00__17 n00__18 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_19 n00__18 n00__19 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_20 n00__19 n00__20 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_21 n00__20 n00__21 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_22 n00__21 n00__22 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_23 n00__22 n00__23 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_24 n00__23 n00__24 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_25 n00__24 n00__25 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_26 n00__25 n00__26 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_27 n00__26 n00__27 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_28 n00__27 n00__28 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_29 n00__28 n00__29 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_30 n00__29 n00__30 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_31 n00__30 n00__31 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_32 n00__31 n00__32 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_33 n00__32 n00__33 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_34 n00__33 n00__34 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_35 n00__34 n00__35 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_36 n00__35 n00__36 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_37 n00__36 n00__37 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_38 n00__37 n00__38 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_39 n00__38 n00__39 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_40 n00__39 n00__40 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_41 n00__40 n00__41 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_42 n00__41 n00__42 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_43 n00__42 n00__43 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_44 n00__43 n00__44 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_45 n00__44 n00__45 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_46 n00__45 n00__46 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_47 n00__46 n00__47 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_48 n00__47 n00__48 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_49 n00__48 n00__49 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_50 n00__49 n00__50 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_51 n00__50 n00__51 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_52 n00__51 n00__52 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_53 n00__52 n00__53 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_54 n00__53 n00__54 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_55 n00__54 n00__55 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_56 n00__55 n00__56 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_57 n00__56 n00__57 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_58 n00__57 n00__58 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_59 n00__58 n00__59 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR00_60 n00__59 d00_1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMD001P d00_1 VSS d00_2 d00_2 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always on, stands for an R1 margin switch so Ron cancels in delta
XMD001N d00_1 VDD d00_2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD002P d00_2 VSS d00_3 d00_3 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD002N d00_2 VDD d00_3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD003P d00_3 VSS d00_4 d00_4 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD003N d00_3 VDD d00_4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS00P d00_4 s00b B B sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the switch at ss -40 C 1.6 V, own well on its source
XMS00N d00_4 s00 B VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps below mid-rail

* branch 01, 48 units
XR01_1 A n01__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_2 n01__1 n01__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_3 n01__2 n01__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_4 n01__3 n01__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_5 n01__4 n01__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_6 n01__5 n01__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_7 n01__6 n01__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_8 n01__7 n01__8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_9 n01__8 n01__9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_10 n01__9 n01__10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_11 n01__10 n01__11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_12 n01__11 n01__12 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_13 n01__12 n01__13 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_14 n01__13 n01__14 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_15 n01__14 n01__15 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_16 n01__15 n01__16 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_17 n01__16 n01__17 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_18 n01__17 n01__18 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_19 n01__18 n01__19 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_20 n01__19 n01__20 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_21 n01__20 n01__21 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_22 n01__21 n01__22 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_23 n01__22 n01__23 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_24 n01__23 n01__24 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_25 n01__24 n01__25 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_26 n01__25 n01__26 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_27 n01__26 n01__27 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_28 n01__27 n01__28 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_29 n01__28 n01__29 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_30 n01__29 n01__30 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_31 n01__30 n01__31 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_32 n01__31 n01__32 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_33 n01__32 n01__33 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_34 n01__33 n01__34 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_35 n01__34 n01__35 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_36 n01__35 n01__36 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_37 n01__36 n01__37 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_38 n01__37 n01__38 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_39 n01__38 n01__39 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_40 n01__39 n01__40 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_41 n01__40 n01__41 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_42 n01__41 n01__42 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_43 n01__42 n01__43 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_44 n01__43 n01__44 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_45 n01__44 n01__45 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_46 n01__45 n01__46 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_47 n01__46 n01__47 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR01_48 n01__47 d01_1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMD011P d01_1 VSS d01_2 d01_2 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD011N d01_1 VDD d01_2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD012P d01_2 VSS d01_3 d01_3 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD012N d01_2 VDD d01_3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD013P d01_3 VSS d01_4 d01_4 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD013N d01_3 VDD d01_4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS01P d01_4 s01b B B sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS01N d01_4 s01 B VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* branch 10, 41 units
XR10_1 A n10__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_2 n10__1 n10__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_3 n10__2 n10__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_4 n10__3 n10__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_5 n10__4 n10__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_6 n10__5 n10__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_7 n10__6 n10__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_8 n10__7 n10__8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_9 n10__8 n10__9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_10 n10__9 n10__10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_11 n10__10 n10__11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_12 n10__11 n10__12 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_13 n10__12 n10__13 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_14 n10__13 n10__14 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_15 n10__14 n10__15 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_16 n10__15 n10__16 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_17 n10__16 n10__17 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_18 n10__17 n10__18 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_19 n10__18 n10__19 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_20 n10__19 n10__20 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_21 n10__20 n10__21 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_22 n10__21 n10__22 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_23 n10__22 n10__23 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_24 n10__23 n10__24 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_25 n10__24 n10__25 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_26 n10__25 n10__26 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_27 n10__26 n10__27 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_28 n10__27 n10__28 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_29 n10__28 n10__29 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_30 n10__29 n10__30 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_31 n10__30 n10__31 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_32 n10__31 n10__32 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_33 n10__32 n10__33 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_34 n10__33 n10__34 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_35 n10__34 n10__35 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_36 n10__35 n10__36 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_37 n10__36 n10__37 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_38 n10__37 n10__38 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_39 n10__38 n10__39 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_40 n10__39 n10__40 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR10_41 n10__40 d10_1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMD101P d10_1 VSS d10_2 d10_2 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD101N d10_1 VDD d10_2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD102P d10_2 VSS d10_3 d10_3 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD102N d10_2 VDD d10_3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD103P d10_3 VSS d10_4 d10_4 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD103N d10_3 VDD d10_4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS10P d10_4 s10b B B sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS10N d10_4 s10 B VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* branch 11, 35 units
XR11_1 A n11__1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_2 n11__1 n11__2 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_3 n11__2 n11__3 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_4 n11__3 n11__4 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_5 n11__4 n11__5 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_6 n11__5 n11__6 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_7 n11__6 n11__7 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_8 n11__7 n11__8 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_9 n11__8 n11__9 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_10 n11__9 n11__10 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_11 n11__10 n11__11 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_12 n11__11 n11__12 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_13 n11__12 n11__13 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_14 n11__13 n11__14 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_15 n11__14 n11__15 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_16 n11__15 n11__16 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_17 n11__16 n11__17 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_18 n11__17 n11__18 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_19 n11__18 n11__19 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_20 n11__19 n11__20 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_21 n11__20 n11__21 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_22 n11__21 n11__22 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_23 n11__22 n11__23 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_24 n11__23 n11__24 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_25 n11__24 n11__25 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_26 n11__25 n11__26 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_27 n11__26 n11__27 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_28 n11__27 n11__28 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_29 n11__28 n11__29 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_30 n11__29 n11__30 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_31 n11__30 n11__31 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_32 n11__31 n11__32 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_33 n11__32 n11__33 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_34 n11__33 n11__34 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XR11_35 n11__34 d11_1 VSS sky130_fd_pr__res_high_po W=0.69 L={lu}
XMD111P d11_1 VSS d11_2 d11_2 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD111N d11_1 VDD d11_2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD112P d11_2 VSS d11_3 d11_3 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD112N d11_2 VDD d11_3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD113P d11_3 VSS d11_4 d11_4 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD113N d11_3 VDD d11_4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS11P d11_4 s11b B B sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS11N d11_4 s11 B VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
CwA A VSS 15f $ wire est.
CwB B VSS 15f $ wire est.

.ends r2_array
