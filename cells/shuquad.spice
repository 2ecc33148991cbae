* shuquad top
.subckt shuquad VDD VSS IREF EN T3_4 T3_3 T3_2 T3_1 T3_0 T2_1 T2_0 T1_2 T1_1 T1_0 IOUT_I IOUT_Q VCM

* sequencer, bias and mid-rail
XSEQ VDD VSS EN IBS PD PDB HOLD HOLDB seq
XBIAS VDD VSS IREF PD PDB IB1 IB2 IBV IBL IBK IBS bias
XVB VDD VSS IBV IBK PD PDB VCM VKICK vcm_buf

* conveyor 1: Y on node A, ZP1 back to A, ZP2 into B, ZP3 out
XC1 VDD VSS IB1 HOLD HOLDB A X1 A B IOUT_I VCM ccii
* conveyor 2: Y on node B, ZN into A, ZP3 out; ZP1 and ZP2 return to VCM
XC2 VDD VSS IB2 HOLD HOLDB B X2 VCM VCM IOUT_Q A ccii

* grounded resistors, all to VCM
XR2 X1 VCM T2_1 T2_0 VDD VSS r2_array
XR3 X2 VCM T3_4 T3_3 T3_2 T3_1 T3_0 T2_1 T2_0 VDD VSS r3_array
XR1 A VCM T2_1 T2_0 T1_2 T1_1 T1_0 VDD VSS r1_array
XLIM VDD VSS IBL A VCM T2_1 T2_0 lim

* tank capacitors, top plate on the node, met3 plate on VCM
* four 5 pF units each, repeated so that C1 and C2 match unit for unit
XCA1 A VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCA2 A VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCA3 A VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCA4 A VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCB1 B VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCB2 B VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCB3 B VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCB4 B VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* HOLD switches: A to VCM, B to VKICK
* A is the node with positive feedback (ZP1), so only the buffered mid-rail can hold it while the conveyors
* wake up; held to the 120 kOhm kick source instead, it latched near VSS in two of eight mismatch samples.
* small lvt gates: they only settle 20 pF within the hold time, and leak little once open
XHAN A HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHAP A HOLDB VCM VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHBN B HOLD VKICK VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHBP B HOLDB VKICK VKICK sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated for a 300 um x 250 um floorplan
CwA A VSS 30f
CwB B VSS 30f
CwX1 X1 VSS 15f
CwX2 X2 VSS 15f
CwVCM VCM VSS 100f
CwI IOUT_I VSS 20f
CwQ IOUT_Q VSS 20f
.ends shuquad
