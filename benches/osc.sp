* shuquad osc: start-up from the EN edge and steady I and Q at the default code
.include ../cells/shuquad.spice
.param vdd=1.8 en0=0 ten=10u
.include macro.spice

.control
save v(iout_i) v(iout_q) v(vcm) v(en) v(vdd) i(vsup)
tran 200n 2.4m 0 200n
write osc.raw v(iout_i) v(iout_q) v(vcm) v(en) v(vdd) i(vsup)
.endc
.end
