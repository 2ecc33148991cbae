R1 start margin against R2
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

* T1 bits through 1 kOhm
V12 t12s 0 0
V11 t11s 0 0
V10 t10s 0 0
R12 t12s t12 1k
R11 t11s t11 1k
R10 t10s t10 1k

* both arrays from one drive, each through 100 Ohm
VA vas 0 {0.6*vdd+0.1}
RA1 vas a1 100
RA2 vas a2 100
X1 a1 b t21 t20 t12 t11 t10 vdd 0 r1_array
X2 a2 b t21 t20 vdd 0 r2_array

.control
* scalars made before the first analysis live in the constant plot and survive every op
let dd = vector(32)
let level = 0
let r1 = 0
let r2 = 0
let d = 0
let b1 = 0
let b0 = 0
let t1 = 0
let t2 = 0

* delta = 1 - R1/R2 at every code
while t2 < 4
  let b1 = floor(t2/2)
  let b0 = t2 - 2*b1
  let level = b1*supply
  alter V21 = $&level
  let level = b0*supply
  alter V20 = $&level
  let t1 = 0
  while t1 < 8
    let level = floor(t1/4)*supply
    alter V12 = $&level
    let level = (floor(t1/2) - 2*floor(t1/4))*supply
    alter V11 = $&level
    let level = (t1 - 2*floor(t1/2))*supply
    alter V10 = $&level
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

* spread of each T1 code across T2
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

* steps between neighbouring T1 codes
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
