* shuquad fixture: the macro at the default code with its reference, trim ties and output loads
.subckt shuquad_fixture vdd en iout_i iout_q vcm

* reference: 2 uA into IREF with 10 MOhm across the source
Iref vdd iref 2u
Rref vdd iref 10meg

* default code T2 = 01, T3 = 01100, T1 = 101, each pin tied through 1 kOhm
Rt34 t3_4 0 1k
Rt33 t3_3 vdd 1k
Rt32 t3_2 vdd 1k
Rt31 t3_1 0 1k
Rt30 t3_0 0 1k
Rt21 t2_1 0 1k
Rt20 t2_0 vdd 1k
Rt12 t1_2 vdd 1k
Rt11 t1_1 0 1k
Rt10 t1_0 vdd 1k

XDUT vdd 0 iref en t3_4 t3_3 t3_2 t3_1 t3_0 t2_1 t2_0 t1_2 t1_1 t1_0 iout_i iout_q vcm shuquad

* each output into 160 kOhm res_high_po || 2 pF to VCM
XRLI iout_i vcm 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLI iout_i vcm 2p
XRLQ iout_q vcm 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLQ iout_q vcm 2p
.ends shuquad_fixture
