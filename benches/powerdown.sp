* shuquad powerdown: supply current with EN held low
.include ../cells/shuquad.spice
.param vdd=1.8 en0=0 ten=1
.include macro.spice

.control
save v(vdd) v(xbench.iref) i(vsup)
tran 1u 400u 0 1u

* average the last 200 us of the transient
meas tran isup avg i(vsup) from=200u to=400u
meas tran vsupply avg v(vdd) from=200u to=400u
meas tran viref avg v(xbench.iref) from=200u to=400u

* take the bench's reference source and its 10 MOhm out of the supply current
let supply_pd_ua = -isup*1e6
let idd_pd_na = (-isup - 2e-6 - (vsupply - viref)/10e6)*1e9
let viref_pd_mv = viref*1e3
echo "supply_pd_ua = $&supply_pd_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "viref_pd_mv = $&viref_pd_mv"
.endc
.end
