* vcm_buf unit bench: enable settling, 12 uA 50 kHz load current, power-down
.include ../../cells/bias.spice
.include ../../cells/vcm_buf.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

* supplies, separate for the buffer
VS vsup 0 {vdd}
RS vsup VDD 1
VSB vsupb 0 {vdd}
RSB vsupb VDDB 1
IREF VDD IREF 2u
RREF VDD IREF 10meg

* enable at 5 us, disable at 301 us, 100 ns edges through 1 kOhm
VPDS pds 0 PULSE({vdd} 0 5u 100n 100n 296u 1)
RPD pds PD 1k
VPDBS pdbs 0 PULSE(0 {vdd} 5u 100n 100n 296u 1)
RPDB pdbs PDB 1k

* bias with its other consumers
xb VDD 0 IREF PD PDB n1 n2 IBV nl IBK ns bias
XD1 n1 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 n2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL nl nl 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VNS ns 0 0.4

* buffer, tank capacitance, 50 kOhm to a node that follows VCM
xvb VDDB 0 IBV IBK PD PDB VCM VKICK vcm_buf
CL VCM 0 20p
RL VCM vfol 50k
VFOL vfol 0 {0.6*vdd}
RKL VKICK 0 100meg

* 12 uA peak at 50 kHz from 100 us
ILD 0 VCM SIN(0 12u 50k 100u 0 0)

.control
save v(VCM) v(VKICK) v(VDD) i(VSB)
tran 20n 300u 0 50n
meas tran vcm_final find v(VCM) at=95u
let vtgt = vcm_final - 0.005
meas tran t_on when v(VCM)=vtgt rise=1
let t_settle_us = (t_on - 5.05e-6)*1e6
meas tran vcm_lo min v(VCM) from=220u to=300u
meas tran vcm_hi max v(VCM) from=220u to=300u
let vcm_ripple_mvpp = (vcm_hi - vcm_lo)*1000
let zout_50k_ohm = (vcm_hi - vcm_lo)/24e-6
meas tran vkick_final find v(VKICK) at=95u
let vkick_mv = (vkick_final - vcm_final)*1000
meas tran vdd_at find v(VDD) at=95u
let vcm_err_mv = (vcm_final - 0.6*vdd_at)*1000
meas tran idd_avg avg i(VSB) from=220u to=300u
let idd_buf_load_ua = -idd_avg*1e6
print t_settle_us vcm_err_mv vcm_ripple_mvpp zout_50k_ohm vkick_mv idd_buf_load_ua
linearize v(VCM)
fourier 50k v(VCM)
tran 20n 320u 0 50n
meas tran vcm_off_mv find v(VCM) at=311u
let vcm_off_mv = vcm_off_mv*1000
meas tran vkick_off_mv find v(VKICK) at=311u
let vkick_off_mv = vkick_off_mv*1000
print vcm_off_mv vkick_off_mv
.endc
.end
