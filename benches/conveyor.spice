* ccii fixture: one conveyor with conveyor 1's loads
* the AC test signal goes on Y (acy) or on the supply (acvdd)

* supply and mid-rail through their source impedances
Vsup vsrc 0 dc {vdd} ac {acvdd}
Rsup vsrc vdd 1
Vcm vcmsrc 0 {0.6*vdd}
Rcm vcmsrc vcm 1k

* 1 uA into IB with 10 MOhm across the source; HOLD released
Iib vdd ib 1u
Rib vdd ib 10meg
Rhold hold 0 1k
Rholdb holdb vdd 1k

* Y from the mid-rail through 1 kOhm
Vy ysrc vcm dc 0 ac {acy}
Ry ysrc y 1k

XDUT vdd 0 ib hold holdb y x zp1 zp2 zp3 zn ccii

* X into R2 (159 kOhm) and the array's switch parasitics
XR2 x vcm 0 sky130_fd_pr__res_high_po W=1.41 L=690
CR2 x 0 0.2p
* ZP1 into node A, ZP2 into node B, ZP3 into the output load through a current probe, ZN to VCM
XCA zp1 vcm sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XR1 zp1 vcm 0 sky130_fd_pr__res_high_po W=1.41 L=650
XCB zp2 vcm sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* node B has its DC path through the tank's loop; here 1 kH stands in for it, about 300 MOhm at 50 kHz
Lzp2 zp2 vcm 1k
Vzp3 zp3 zp3load dc 0
XRL zp3load vcm 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CL zp3load vcm 2p
Rzn zn vcm 1k
