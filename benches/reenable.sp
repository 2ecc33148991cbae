* shuquad reenable: enable, disable and a second enable that must repeat the first start-up
.include ../cells/shuquad.spice
.param vdd=1.8 en0=0 ten=10u
.include macro.spice

* EN falls at 1.2 ms and rises again at 1.4 ms
.param toff=1.2m ton2=1.4m

.control
save v(iout_i) v(iout_q) v(vcm) v(en)
tran 100n 2.6m 0 100n
write reenable.raw v(iout_i) v(iout_q) v(vcm) v(en)
.endc
.end
