Limiter DC transfer
.param vdd=1.8
.csparam supply={vdd}

* supply and mid-rail
VDD vdd 0 {vdd}
VCM vcms 0 {0.6*vdd}
RCM vcms vcm 100

* bias current into IB, 1 uA with 100 MOhm across it
IIB vdd ib 1u
RIB vdd ib 100meg

* T2 bits through 1 kOhm
V21 t21s 0 0
V20 t20s 0 0
R21 t21s t21 1k
R20 t20s t20 1k

* node A held by a swept source through 100 Ohm
VA vas 0 {0.6*vdd}
RA vas a 100
XDUT vdd 0 ib a vcm t21 t20 lim

* R2 on the same bits, to quote G_L R2
VR vrs 0 {0.6*vdd+0.1}
RR vrs r 100
XR2 r vcm t21 t20 vdd 0 r2_array

.control
* scalars made before the first analysis live in the constant plot and survive every op
let vmid = 0.6*supply
let start = vmid - 0.4
let stop = vmid + 0.4
let level = 0
foreach code 0 1 3
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  let level = b1*supply
  alter V21 = $&level
  let level = b0*supply
  alter V20 = $&level
  dc VA $&start $&stop 0.01

  * slope at mid-rail, currents at the ends of the sweep
  let ia = (v(a) - v(vas))/100
  let g = deriv(ia)/deriv(v(a))
  let n = length(ia)
  let mid = floor(n/2)
  let gl = g[mid]
  let r2 = (v(r)[mid] - v(vcm)[mid]) / ((v(vrs)[mid] - v(r)[mid])/100)
  let ioff = ia[mid]
  let supply_now = -i(VDD)[mid]
  let isatp = ia[n-1]
  let isatn = ia[0]
  let knee = 0.5*(isatp - isatn)/gl
  let glr2 = 100*gl*r2
  let routp = 1/abs(g[n-1])
  let routn = 1/abs(g[0])
  let gl_us = gl*1e6
  let isatp_na = isatp*1e9
  let isatn_na = isatn*1e9
  let knee_mv = knee*1e3
  let ioff_na = ioff*1e9
  let rout_mohm = 1e-6*min(routp, routn)
  let supply_ua = supply_now*1e6
  echo "gl_us_t2_{$&b1}{$&b0} = $&gl_us"
  echo "gl_r2_pct_t2_{$&b1}{$&b0} = $&glr2"
  echo "isat_pos_na_t2_{$&b1}{$&b0} = $&isatp_na"
  echo "isat_neg_na_t2_{$&b1}{$&b0} = $&isatn_na"
  echo "knee_mv_t2_{$&b1}{$&b0} = $&knee_mv"
  echo "ioff_na_t2_{$&b1}{$&b0} = $&ioff_na"
  echo "rout_mohm_t2_{$&b1}{$&b0} = $&rout_mohm"
  echo "supply_ua_t2_{$&b1}{$&b0} = $&supply_ua"
end
.endc
.end
