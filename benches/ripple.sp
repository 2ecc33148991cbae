* shuquad ripple: a clean and a rippled macro on one time grid
.include ../cells/shuquad.spice
.param vdd=1.8

* clean supply, and one with a 20 mVpp 20 kHz square of 100 ns edges, each through 1 Ohm
Vsupc vsrcc 0 {vdd}
Rsupc vsrcc vddc 1
Vsupr vsrcr 0 pulse({vdd-0.01} {vdd+0.01} 0 100n 100n 24.9u 50u)
Rsupr vsrcr vddr 1

* references: 2 uA into IREF with 10 MOhm across each source
Irefc vddc irefc 2u
Rrefc vddc irefc 10meg
Irefr vddr irefr 2u
Rrefr vddr irefr 10meg

* one enable edge at 10 us, through 1 kOhm to each macro
Ven ensrc 0 pwl(0 0 10u 0 10.1u {vdd})
Renc ensrc enc 1k
Renr ensrc enr 1k

* default code T2 = 01, T3 = 01100, T1 = 101, tied through 1 kOhm to each macro's own rails
Rc34 c3_4 0 1k
Rc33 c3_3 vddc 1k
Rc32 c3_2 vddc 1k
Rc31 c3_1 0 1k
Rc30 c3_0 0 1k
Rc21 c2_1 0 1k
Rc20 c2_0 vddc 1k
Rc12 c1_2 vddc 1k
Rc11 c1_1 0 1k
Rc10 c1_0 vddc 1k
Rr34 r3_4 0 1k
Rr33 r3_3 vddr 1k
Rr32 r3_2 vddr 1k
Rr31 r3_1 0 1k
Rr30 r3_0 0 1k
Rr21 r2_1 0 1k
Rr20 r2_0 vddr 1k
Rr12 r1_2 vddr 1k
Rr11 r1_1 0 1k
Rr10 r1_0 vddr 1k

XCLEAN vddc 0 irefc enc c3_4 c3_3 c3_2 c3_1 c3_0 c2_1 c2_0 c1_2 c1_1 c1_0 iout_i_c iout_q_c vcm_c shuquad
XRIPPLED vddr 0 irefr enr r3_4 r3_3 r3_2 r3_1 r3_0 r2_1 r2_0 r1_2 r1_1 r1_0 iout_i_r iout_q_r vcm_r shuquad

* each output into 160 kOhm res_high_po || 2 pF to its own VCM
XRLIC iout_i_c vcm_c 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLIC iout_i_c vcm_c 2p
XRLQC iout_q_c vcm_c 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLQC iout_q_c vcm_c 2p
XRLIR iout_i_r vcm_r 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLIR iout_i_r vcm_r 2p
XRLQR iout_q_r vcm_r 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLQR iout_q_r vcm_r 2p

.control
save v(iout_i_c) v(iout_q_c) v(vcm_c) v(iout_i_r) v(iout_q_r) v(vcm_r)
tran 200n 8.8m 0 200n
write ripple.raw v(iout_i_c) v(iout_q_c) v(vcm_c) v(iout_i_r) v(iout_q_r) v(vcm_r)
.endc
.end
