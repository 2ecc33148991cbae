* shuquad fixture: the macro at a trim code with its reference, trim ties and output loads
* default code T2 = 01, T3 = 01100, T1 = 101; a deck or a corner may set t2code, t3code, t1code
.param t2code=1 t3code=12 t1code=5
.subckt shuquad_fixture vdd en iout_i iout_q vcm

* reference: 2 uA into IREF with 10 MOhm across the source
Iref vdd iref 2u
Rref vdd iref 10meg

* trim code, each pin tied high or low through 1 kOhm; the off tie is 1 TOhm
Rht34 t3_4 vdd {1k+1e12*(1-(floor(t3code/16)-2*floor(t3code/32)))}
Rlt34 t3_4 0 {1k+1e12*(floor(t3code/16)-2*floor(t3code/32))}
Rht33 t3_3 vdd {1k+1e12*(1-(floor(t3code/8)-2*floor(t3code/16)))}
Rlt33 t3_3 0 {1k+1e12*(floor(t3code/8)-2*floor(t3code/16))}
Rht32 t3_2 vdd {1k+1e12*(1-(floor(t3code/4)-2*floor(t3code/8)))}
Rlt32 t3_2 0 {1k+1e12*(floor(t3code/4)-2*floor(t3code/8))}
Rht31 t3_1 vdd {1k+1e12*(1-(floor(t3code/2)-2*floor(t3code/4)))}
Rlt31 t3_1 0 {1k+1e12*(floor(t3code/2)-2*floor(t3code/4))}
Rht30 t3_0 vdd {1k+1e12*(1-(floor(t3code/1)-2*floor(t3code/2)))}
Rlt30 t3_0 0 {1k+1e12*(floor(t3code/1)-2*floor(t3code/2))}
Rht21 t2_1 vdd {1k+1e12*(1-(floor(t2code/2)-2*floor(t2code/4)))}
Rlt21 t2_1 0 {1k+1e12*(floor(t2code/2)-2*floor(t2code/4))}
Rht20 t2_0 vdd {1k+1e12*(1-(floor(t2code/1)-2*floor(t2code/2)))}
Rlt20 t2_0 0 {1k+1e12*(floor(t2code/1)-2*floor(t2code/2))}
Rht12 t1_2 vdd {1k+1e12*(1-(floor(t1code/4)-2*floor(t1code/8)))}
Rlt12 t1_2 0 {1k+1e12*(floor(t1code/4)-2*floor(t1code/8))}
Rht11 t1_1 vdd {1k+1e12*(1-(floor(t1code/2)-2*floor(t1code/4)))}
Rlt11 t1_1 0 {1k+1e12*(floor(t1code/2)-2*floor(t1code/4))}
Rht10 t1_0 vdd {1k+1e12*(1-(floor(t1code/1)-2*floor(t1code/2)))}
Rlt10 t1_0 0 {1k+1e12*(floor(t1code/1)-2*floor(t1code/2))}

XDUT vdd 0 iref en t3_4 t3_3 t3_2 t3_1 t3_0 t2_1 t2_0 t1_2 t1_1 t1_0 iout_i iout_q vcm shuquad

* each output into 160 kOhm res_high_po || 2 pF to VCM
XRLI iout_i vcm 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLI iout_i vcm 2p
XRLQ iout_q vcm 0 sky130_fd_pr__res_high_po W=1.41 L=693.5
CLQ iout_q vcm 2p
.ends shuquad_fixture
