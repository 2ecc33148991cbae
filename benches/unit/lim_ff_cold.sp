Limiter DC transfer at T2 = 00, 01 and 11, ff 2.0 V -40 C
* typed out by benches/unit/gen/bench_lim.py
.include ../../cells/lim.spice
.include ../../cells/r2_array.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40

* supply and mid-rail
VDD vdd 0 2.0
VCM vcms 0 1.200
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
VA vas 0 1.200
RA vas a 100
XDUT vdd 0 ib a vcm t21 t20 lim

* R2 on the same bits, to quote G_L R2
VR vrs 0 1.300
RR vrs r 100
XR2 r vcm t21 t20 vdd 0 r2_array

.control
foreach code 0 1 3
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  alter V21 = $&b1*2.0
  alter V20 = $&b0*2.0
  dc VA 0.800 1.600 0.01
  let ia = (v(a) - v(vas))/100
  let g = deriv(ia)/deriv(v(a))
  let n = length(ia)
  let mid = floor(n/2)
  let gl = g[mid]
  let r2 = (v(r)[mid] - v(vcm)[mid]) / ((v(vrs)[mid] - v(r)[mid])/100)
  let ioff = ia[mid]
  let supply = -i(VDD)[mid]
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
  let supply_ua = supply*1e6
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
