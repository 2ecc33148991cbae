R2 array resistance
.param vdd=1.8
.csparam supply={vdd}

* supply and mid-rail
VDD vdd 0 {vdd}
VCM vcms 0 {0.6*vdd}
RCM vcms b 100

* T2 bits through 1 kOhm
V21 t21s 0 0
V20 t20s 0 0
R21 t21s t21 1k
R20 t20s t20 1k

* 100 mV across the array through 100 Ohm
VA vas 0 {0.6*vdd+0.1}
RA vas a 100
XDUT a b t21 t20 vdd 0 r2_array

.control
* scalars made before the first analysis live in the constant plot and survive every op
let rr = vector(4)
let target = vector(4)
let target[0] = 1.25
let target[1] = 1
let target[2] = 0.8542
let target[3] = 0.7292
let level = 0
let code = 0
while code < 4
  let level = floor(code/2)*supply
  alter V21 = $&level
  let level = (code - 2*floor(code/2))*supply
  alter V20 = $&level
  op
  let rr[code] = (v(a) - v(b)) / (-i(VA))
  let code = code + 1
end

* ratios against the default code 01
let ratio = rr/rr[1]
let err = 100*(ratio/target - 1)
let r2_default_kohm = rr[1]/1e3
let r2_00_kohm = rr[0]/1e3
let r2_10_kohm = rr[2]/1e3
let r2_11_kohm = rr[3]/1e3
let r2_00_ratio = ratio[0]
let r2_10_ratio = ratio[2]
let r2_11_ratio = ratio[3]
let r2_ratio_err_max_pct = vecmax(abs(err))
echo "r2_default_kohm = $&r2_default_kohm"
echo "r2_00_kohm = $&r2_00_kohm"
echo "r2_10_kohm = $&r2_10_kohm"
echo "r2_11_kohm = $&r2_11_kohm"
echo "r2_00_ratio = $&r2_00_ratio"
echo "r2_10_ratio = $&r2_10_ratio"
echo "r2_11_ratio = $&r2_11_ratio"
echo "r2_ratio_err_max_pct = $&r2_ratio_err_max_pct"
.endc
.end
