* shuquad bias distribution
.subckt bias VDD VSS IREF PD PDB IB1 IB2 IBV IBL IBK IBS

* reference diode
XMR1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight 0.25 uA units, long for matching and low lambda
XMR2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR8 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master sink
XMS1 PG IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.97 L=8 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 $ 0.25 uA, 3 % narrower than a unit to cancel its higher VDS

* cascode gate sink
XMB1 mb1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units in series, 62 nA
XMB2 mb2 IREF mb1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 mb3 IREF mb2 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 VPC IREF mb3 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate diode
XMPB VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode puts mirror VSD at 0.21 to 0.27 V

* PMOS master
XMP0 pm0 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series carry 0.25 uA
XMP1 pm PG pm0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC0 PG VPC pm VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the output cascodes

* IB1 to conveyor 1
XM1A p1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 1 uA
XM1B p1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 IB1 VPC p1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IB2 to conveyor 2
XM2A p2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 1 uA
XM2B p2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 IB2 VPC p2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBV to the mid-rail buffer
XMVA pv PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 1 uA
XMVB pv PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCV IBV VPC pv VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBL to the limiter
XMLA pl PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 1 uA
XMLB pl PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL IBL VPC pl VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBK to the kick resistor
XMKA pk PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 1 uA
XMKB pk PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCK IBK VPC pk VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output reaches VDD - 0.35 V

* IBS to the sequencer
XMS01 s1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units in series give 50 nA
XMS02 s2 PG s1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS03 s3 PG s2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS04 s4 PG s3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS05 s5 PG s4 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS06 s6 PG s5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS07 s7 PG s6 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS08 s8 PG s7 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS09 s9 PG s8 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS10 ps PG s9 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS IBS VPC ps VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate lines
CwPG PG VSS 20f $ wire est.
CwVPC VPC VSS 15f $ wire est.

* power-down clamps
XMD1 IREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular Vt: lvt leakage at 85 C upsets the 62 nA branch
XMD3 PG PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 VPC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
