* Amplitude limiter, saturating negative conductance
* typed out by cells/gen/gen_lim.py
.subckt lim VDD VSS IB A VCM T2_1 T2_0
* R_L piece length at T2 = 01, then the head and the followers' resistance as body length
.param ll=102.47
.param lh=1.116
.param ls=13.84

* bias input, 18 units of 56 nA
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 56 nA unit, weak inversion, Vdsat near 0.1 V
XMB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB9 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB10 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB11 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB12 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB13 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB14 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB15 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB16 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB17 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB18 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail sinks, 8 units each
XMTA1 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_T 444 nA = I_0 333 nA + I_b 111 nA, knee near 160 mV
XMTA2 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA3 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA4 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA5 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA6 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA7 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA8 xa IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB1 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB2 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB3 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB4 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB5 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB6 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB7 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB8 xb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower current sources, I_b 111 nA
XMNP1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP2 pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 111 nA diode
XMPA da pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_b = I_0 / 2, gm1 for the loop against a soft tail past the knee
XMPB db pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input followers
* each follower sits in its own deep n-well with body on source, so X tracks A at unity slope
XM1A da A xa xa sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, its gate-to-well capacitance loads X inside the loop
XM1B db VCM xb xb sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback sources, 6 units each
XM2A1 xa da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries I_0 + i_R, small gates keep the local loop fast at 50 kHz
XM2A2 xa da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2A3 xa da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2A4 xa da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2A5 xa da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2A6 xa da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B1 xb db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B2 xb db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B3 xb db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B4 xb db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B5 xb db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B6 xb db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local loop compensation
XCA da VDD sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.42 pF sets the local loop's dominant pole, phase margin 61 deg at every corner
XCB db VDD sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* output copies at 1/6
XM5A A da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, k = 1/6, sources k (I_0 + i_R) into A; G_L R2 near 14 %
XM5B q db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 q q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks k (I_0 - i_R) from A, mirror pole near 1.5 MHz
XM7 A q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* R_L branch 00, 10 pieces
XR00a1 xa r00a_1 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh} $ R_L plus the followers' 6.5 kOhm scales as R2's branches
XR00a2 r00a_1 r00a_2 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XR00a3 r00a_2 r00a_3 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XR00a4 r00a_3 r00a_4 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XR00a5 r00a_4 y00a VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XMW00P y00a s00b y00b y00b sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ select in the middle, R_L's ends stay symmetric
XMW00N y00a s00 y00b VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries it, the X nodes sit below mid-rail
XR00b1 y00b r00b_1 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XR00b2 r00b_1 r00b_2 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XR00b3 r00b_2 r00b_3 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XR00b4 r00b_3 r00b_4 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}
XR00b5 r00b_4 xb VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*1.25-ls)/10-lh}

* R_L branch 01, 8 pieces
XR01a1 xa r01a_1 VSS sky130_fd_pr__res_high_po W=0.69 L={ll}
XR01a2 r01a_1 r01a_2 VSS sky130_fd_pr__res_high_po W=0.69 L={ll}
XR01a3 r01a_2 r01a_3 VSS sky130_fd_pr__res_high_po W=0.69 L={ll}
XR01a4 r01a_3 y01a VSS sky130_fd_pr__res_high_po W=0.69 L={ll}
XMW01P y01a s01b y01b y01b sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW01N y01a s01 y01b VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR01b1 y01b r01b_1 VSS sky130_fd_pr__res_high_po W=0.69 L={ll}
XR01b2 r01b_1 r01b_2 VSS sky130_fd_pr__res_high_po W=0.69 L={ll}
XR01b3 r01b_2 r01b_3 VSS sky130_fd_pr__res_high_po W=0.69 L={ll}
XR01b4 r01b_3 xb VSS sky130_fd_pr__res_high_po W=0.69 L={ll}

* R_L branch 10, 8 pieces
XR10a1 xa r10a_1 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}
XR10a2 r10a_1 r10a_2 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}
XR10a3 r10a_2 r10a_3 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}
XR10a4 r10a_3 y10a VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}
XMW10P y10a s10b y10b y10b sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW10N y10a s10 y10b VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR10b1 y10b r10b_1 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}
XR10b2 r10b_1 r10b_2 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}
XR10b3 r10b_2 r10b_3 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}
XR10b4 r10b_3 xb VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.854167-ls)/8-lh}

* R_L branch 11, 6 pieces
XR11a1 xa r11a_1 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.729167-ls)/6-lh}
XR11a2 r11a_1 r11a_2 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.729167-ls)/6-lh}
XR11a3 r11a_2 y11a VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.729167-ls)/6-lh}
XMW11P y11a s11b y11b y11b sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW11N y11a s11 y11b VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR11b1 y11b r11b_1 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.729167-ls)/6-lh}
XR11b2 r11b_1 r11b_2 VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.729167-ls)/6-lh}
XR11b3 r11b_2 xb VSS sky130_fd_pr__res_high_po W=0.69 L={((8*(ll+lh)+ls)*0.729167-ls)/6-lh}

* wire loads
CwA A VSS 10f $ wire est.
Cwxa xa VSS 5f $ wire est.
Cwxb xb VSS 5f $ wire est.
Cwda da VSS 5f $ wire est.
Cwdb db VSS 5f $ wire est.

.ends lim
