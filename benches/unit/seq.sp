Sequencer enable cycle
.param vdd=1.8

* supplies, separate for the sequencer
VS vsup 0 {vdd}
RS vsup VDD 1
VSQ vsupq 0 {vdd}
RSQ vsupq VDDQ 1
IREF VDD IREF 2u
RREF VDD IREF 10meg

* EN: on at 10 us, off at 200 us, on again at 210 us, 100 ns edges through 1 kOhm
VEN ens 0 PWL(0 0 10u 0 10.1u {vdd} 200u {vdd} 200.1u 0 210u 0 210.1u {vdd})
REN ens EN 1k

* sequencer driving the bias, 100 fF on every output
xs VDDQ 0 EN IBS PD PDB HOLD HOLDB seq
CPD PD 0 100f
CPDB PDB 0 100f
CH HOLD 0 100f
CHB HOLDB 0 100f

* bias with its other consumers
xb VDD 0 IREF PD PDB n1 n2 nv nl nk IBS bias
XD1 n1 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 n2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDV nv nv 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL nl nl 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
RK nk 0 1meg

.control
* delays count from the start of each 100 ns EN edge
save v(EN) v(ens) v(PD) v(PDB) v(HOLD) v(HOLDB) v(IBS) v(xs.trip) i(VSQ) v(VDD) @m.xs.xdp1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 400u 0 20n
let vh = v(VDD)[0]/2
let v10 = v(VDD)[0]*0.1
let v90 = v(VDD)[0]*0.9
meas tran t_pd1 when v(PD)=vh fall=1 td=5u
meas tran t_h1 when v(HOLD)=vh fall=1 td=5u
meas tran t_pdr when v(PD)=vh rise=1 td=150u
meas tran t_hr when v(HOLD)=vh rise=1 td=150u
meas tran t_h2 when v(HOLD)=vh fall=1 td=205u
meas tran vc_after_dis find v(IBS) at=201u
meas tran pdf_a when v(PD)=v90 fall=1 td=5u
meas tran pdf_b when v(PD)=v10 fall=1 td=5u
meas tran hf_a when v(HOLD)=v90 fall=1 td=5u
meas tran hf_b when v(HOLD)=v10 fall=1 td=5u
meas tran hr_a when v(HOLD)=v10 rise=1 td=150u
meas tran hr_b when v(HOLD)=v90 rise=1 td=150u
meas tran hold_min_before min v(HOLD) from=10.2u to=25u
meas tran hold_max_after max v(HOLD) from=110u to=199u
meas tran hold_min_2 min v(HOLD) from=210.2u to=250u
meas tran idd_peak min i(VSQ) from=10.2u to=199u
meas tran idd_ramp avg i(VSQ) from=12u to=25u
meas tran idd_on avg i(VSQ) from=150u to=199u
meas tran idd_off avg i(VSQ) from=203u to=209u
meas tran q_ramp integ i(VSQ) from=12u to=45u
meas tran q_trip integ i(VSQ) from=45u to=80u
let pd_delay_ns = (t_pd1 - 10u)*1e9
let t_hold_us = (t_h1 - 10u)*1e6
let t_hold2_us = (t_h2 - 210u)*1e6
let pd_rise_delay_ns = (t_pdr - 200u)*1e9
let hold_rise_delay_ns = (t_hr - 200u)*1e9
let vc_after_dis_mv = vc_after_dis*1000
let pd_fall_ns = (pdf_b - pdf_a)*1e9
let hold_fall_ns = (hf_b - hf_a)*1e9
let hold_rise_ns = (hr_b - hr_a)*1e9
let idd_peak_ua = -idd_peak*1e6
let idet = @m.xs.xdp1.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran det_peak max idet from=10.2u to=199u
meas tran det_q integ idet from=10.2u to=199u
let det_peak_na = det_peak*1e9
let det_q_fc = det_q*1e15
let idd_ramp_na = -idd_ramp*1e9
let idd_on_na = -idd_on*1e9
let idd_off_na = -idd_off*1e9
let q_ramp_fc = -q_ramp*1e15
let q_trip_fc = -q_trip*1e15
let vdd_v = v(VDD)[0]
print vdd_v pd_delay_ns t_hold_us t_hold2_us pd_rise_delay_ns hold_rise_delay_ns vc_after_dis_mv pd_fall_ns hold_fall_ns hold_rise_ns hold_min_before hold_max_after hold_min_2
print idd_peak_ua idd_ramp_na idd_on_na idd_off_na q_ramp_fc q_trip_fc det_peak_na det_q_fc
.endc
.end
