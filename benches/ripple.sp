* shuquad ripple: a clean and a rippled macro on one time grid
.include ../cells/shuquad.spice
.include fixture.spice
.param vdd=1.8

* clean supply, and one with a 20 mVpp 20 kHz square of 100 ns edges, each through 1 Ohm
Vsupc vsrcc 0 {vdd}
Rsupc vsrcc vddc 1
Vsupr vsrcr 0 pulse({vdd-0.01} {vdd+0.01} 0 100n 100n 24.9u 50u)
Rsupr vsrcr vddr 1

* one enable edge at 10 us, through 1 kOhm to each macro
Ven ensrc 0 pwl(0 0 10u 0 10.1u {vdd})
Renc ensrc enc 1k
Renr ensrc enr 1k

Xclean vddc enc iout_i_c iout_q_c vcm_c shuquad_fixture
Xrippled vddr enr iout_i_r iout_q_r vcm_r shuquad_fixture

.control
save v(iout_i_c) v(iout_q_c) v(vcm_c) v(iout_i_r) v(iout_q_r) v(vcm_r)
tran 200n 8.8m 0 200n
write ripple.raw v(iout_i_c) v(iout_q_c) v(vcm_c) v(iout_i_r) v(iout_q_r) v(vcm_r)
.endc
.end
