R1 start margin against R2 at every T2 and T1 code, tt 1.8 V 27 C
* typed out by benches/unit/gen/bench_r21.py
.include ../../cells/r1_array.spice
.include ../../cells/r2_array.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* supply and mid-rail
VDD vdd 0 1.8
VCM vcms 0 1.080
RCM vcms b 100

* T2 bits through 1 kOhm
V21 t21s 0 0
V20 t20s 0 0
R21 t21s t21 1k
R20 t20s t20 1k

* T1 bits through 1 kOhm
V12 t12s 0 0
V11 t11s 0 0
V10 t10s 0 0
R12 t12s t12 1k
R11 t11s t11 1k
R10 t10s t10 1k

* both arrays from one drive, each through 100 Ohm
VA vas 0 1.180
RA1 vas a1 100
RA2 vas a2 100
X1 a1 b t21 t20 t12 t11 t10 vdd 0 r1_array
X2 a2 b t21 t20 vdd 0 r2_array

.control
let dd = vector(32)
let t2 = 0
while t2 < 4
  let b1 = floor(t2/2)
  let b0 = t2 - 2*b1
  alter V21 = $&b1*1.8
  alter V20 = $&b0*1.8
  let t1 = 0
  while t1 < 8
    let c2 = floor(t1/4)
    let c1 = floor(t1/2) - 2*c2
    let c0 = t1 - 2*floor(t1/2)
    alter V12 = $&c2*1.8
    alter V11 = $&c1*1.8
    alter V10 = $&c0*1.8
    op
    let r1 = (v(a1) - v(b)) / ((v(vas) - v(a1))/100)
    let r2 = (v(a2) - v(b)) / ((v(vas) - v(a2))/100)
    let dd[8*t2 + t1] = 100*(1 - r1/r2)
    let d = dd[8*t2 + t1]
    echo "delta_t2_{$&b1}{$&b0}_t1_{$&t1} = $&d"
    let t1 = t1 + 1
  end
  let t2 = t2 + 1
end
let dmax = vector(8)
let dmin = vector(8)
let k = 0
while k < 8
  let col = vector(4)
  let col[0] = dd[k]
  let col[1] = dd[8 + k]
  let col[2] = dd[16 + k]
  let col[3] = dd[24 + k]
  let dmax[k] = vecmax(col)
  let dmin[k] = vecmin(col)
  let k = k + 1
end
let steps = vector(28)
let j = 0
let t2 = 0
while t2 < 4
  let k = 0
  while k < 7
    let steps[j] = dd[8*t2 + k] - dd[8*t2 + k + 1]
    let j = j + 1
    let k = k + 1
  end
  let t2 = t2 + 1
end
let delta_000_pct = dd[8]
let delta_111_pct = dd[15]
let delta_step_max_pct = vecmax(steps)
let delta_step_min_pct = vecmin(steps)
let delta_t2_spread_pct = vecmax(dmax - dmin)
echo "delta_000_pct = $&delta_000_pct"
echo "delta_111_pct = $&delta_111_pct"
echo "delta_step_max_pct = $&delta_step_max_pct"
echo "delta_step_min_pct = $&delta_step_min_pct"
echo "delta_t2_spread_pct = $&delta_t2_spread_pct"
.endc
.end
