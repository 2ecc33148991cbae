R3 array resistance, switches and leakage
.param vdd=1.8
.csparam supply={vdd}

* supply and mid-rail
VDD vdd 0 {vdd}
VCM vcms 0 {0.6*vdd}
RCM vcms b 100

* 100 mV across the array through 100 Ohm
VA vas 0 {0.6*vdd+0.1}
RA vas a 100

* trim bits through 1 kOhm
V4 t4s 0 0
V3 t3s 0 0
V2 t2s 0 0
V1 t1s 0 0
V0 t0s 0 0
R4 t4s t4 1k
R3 t3s t3 1k
R2 t2s t2 1k
R1 t1s t1 1k
R0 t0s t0 1k

* coarse setting T2 = 01 through 1 kOhm
V21 c1s 0 0
V20 c0s 0 {vdd}
R21 c1s c1 1k
R20 c0s c0 1k

XDUT a b t4 t3 t2 t1 t0 c1 c0 vdd 0 r3_array

.control
* scalars made before the first analysis live in the constant plot and survive every op
let rr = vector(32)
let rd = 0
let ratio = 0
let ru = 0
let ronmax = 0
let leakmax = 0
let off = 0
let r = 0
let ron = 0
let leak = 0
let bit = 0
let level = 0
let va = 0
let vb = 0
let vmid = 0.6*supply
let code = 0

* resistance at every code
while code < 32
  let level = floor(code/16)*supply
  alter V4 = $&level
  let level = (floor(code/8) - 2*floor(code/16))*supply
  alter V3 = $&level
  let level = (floor(code/4) - 2*floor(code/8))*supply
  alter V2 = $&level
  let level = (floor(code/2) - 2*floor(code/4))*supply
  alter V1 = $&level
  let level = (code - 2*floor(code/2))*supply
  alter V0 = $&level
  op
  let rr[code] = (v(a) - v(b)) / (-i(VA))
  let code = code + 1
end

* reach and steps in frequency, which goes as 1/sqrt(R3): code 0 is the highest
let rk = rr[0,30]
let rn = rr[1,31]
let steps = 100*(sqrt(rn/rk) - 1)
let r3_default_kohm = rr[12]/1e3
let r3_min_kohm = rr[0]/1e3
let r3_max_kohm = rr[31]/1e3
let r3_up_pct = 100*(sqrt(rr[12]/rr[0]) - 1)
let r3_down_pct = 100*(1 - sqrt(rr[12]/rr[31]))
let r3_step_pct = vecmax(steps)
let r3_step_min_pct = vecmin(steps)
echo "r3_default_kohm = $&r3_default_kohm"
echo "r3_min_kohm = $&r3_min_kohm"
echo "r3_max_kohm = $&r3_max_kohm"
echo "r3_down_pct = $&r3_down_pct"
echo "r3_up_pct = $&r3_up_pct"
echo "r3_step_pct = $&r3_step_pct"
echo "r3_step_min_pct = $&r3_step_min_pct"

* switch resistance over VCM +-0.35 V, all bypass gates (code 0) then all series gates (code 31); six conduct
let ru = (rr[31] - rr[0])/31
let off = -0.35
while off < 0.36
  let vb = vmid + off
  let va = vb + 0.1
  alter VCM = $&vb
  alter VA = $&va
  foreach c 0 31
    let bit = $c/31*supply
    alter V4 = $&bit
    alter V3 = $&bit
    alter V2 = $&bit
    alter V1 = $&bit
    alter V0 = $&bit
    op
    let r = (v(a) - v(b)) / (-i(VA))
    let ron = (r - (36 + $c)*ru)/6
    if ron > ronmax
      let ronmax = ron
    end
  end
  let off = off + 0.07
end
let r3_ron_max_pct = 100*ronmax/ru
echo "r3_ron_max_pct = $&r3_ron_max_pct"

* leakage with A and B both at mid-rail, at the extreme codes and the default
alter VCM = $&vmid
alter VA = $&vmid
foreach c 0 12 31
  let level = floor($c/16)*supply
  alter V4 = $&level
  let level = (floor($c/8) - 2*floor($c/16))*supply
  alter V3 = $&level
  let level = (floor($c/4) - 2*floor($c/8))*supply
  alter V2 = $&level
  let level = (floor($c/2) - 2*floor($c/4))*supply
  alter V1 = $&level
  let level = ($c - 2*floor($c/2))*supply
  alter V0 = $&level
  op
  let leak = abs(i(VA))
  if leak > leakmax
    let leakmax = leak
  end
end
let r3_leak_na = leakmax*1e9
echo "r3_leak_na = $&r3_leak_na"

* R3 at T3 = 01100 on each T2, against T2 = 01; R2's branches are 60, 48, 41 and 35 units
let va = vmid + 0.1
alter VA = $&va
alter V4 = 0
alter V3 = $&supply
alter V2 = $&supply
alter V1 = 0
alter V0 = 0
foreach c 1 0 2 3
  let level = floor($c/2)*supply
  alter V21 = $&level
  let level = ($c - 2*floor($c/2))*supply
  alter V20 = $&level
  op
  let r = (v(a) - v(b)) / (-i(VA))
  if $c = 1
    let rd = r
  end
  let ratio = r/rd
  echo "r3_ratio_t2_$c = $&ratio"
end
.endc
.end
