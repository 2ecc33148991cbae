* shuquad enable sequencer
.subckt seq VDD VSS EN IBS PD PDB HOLD HOLDB

* input buffer
XI1N enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L above minimum and regular-Vt PMOS keep leakage under 1 nA at 85 C
XI1P enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N eni enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P eni enb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PD and PDB drivers
XI3N PD eni VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 fF in about 15 ns
XI3P PD eni VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timing capacitor and reset
XCT IBS VSS sky130_fd_pr__cap_mim_m3_1 W=52 L=52 $ 5.4 pF, 50 nA reaches the 0.55 V trip in 56 to 70 us
XRST IBS enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor in tens of ns

* supply rise detector
* A rising VDD drives C dVDD/dt through the diode XRD, and XRS sinks 60 times that from the timing capacitor:
* the timer cannot charge while VDD rises, and starts once the diode's current has decayed (as n Vt C / t).
* The MIM's met3 plate is on VDD, so its substrate parasitic stays off the sensing node.
XCR rise VDD sky130_fd_pr__cap_mim_m3_1 W=56 L=56 $ 6.3 pF: the copy outweighs the 50 nA IBS above about 100 V/s, so ramps of up to 15 ms to 1.6 V keep HOLD high
XRD rise rise VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at the 1 to 13 nA of a ramp; rests at 0 V on a steady supply
XRS IBS rise VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ the diode's L, so the copy ratio stays at 70 to 98 over the corners; its drain adds about 1 % to the timing capacitor

* threshold detector
XDN trip IBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near its Vt
XDP1 trip IBS dp1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three long devices in series: 0.03 to 0.23 uA at the trip, so the through current stays near the IBS level
XDP2 dp1 IBS dp2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3 dp2 IBS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* regeneration
XFB IBS trip VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snaps IBS to VDD once trip falls, so the detector does not linger near its threshold

* done flag
XI5N done trip VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI5P done trip VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD and HOLDB
XNAN1 HOLD eni nn1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND of EN and done
XNAN2 nn1 done VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAP1 HOLD eni VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAP2 HOLD done VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI6N HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6P HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads, the outputs run across the macro
Cwpd PD VSS 30f $ wire est.
Cwpdb PDB VSS 30f $ wire est.
Cwhold HOLD VSS 30f $ wire est.
Cwholdb HOLDB VSS 30f $ wire est.

.ends seq
