# Design notes

Each design failure met while building the macro, with its cause and fix. Figures are from the schematic.

## Conveyor (`ccii`)

**Regular PMOS left no headroom.** pfet_01v8 has |Vt| near 1.0 V in this kit, so at ss and 1.6 V the PMOS
cascode gate fell to about 0.05 V. Every PMOS of the conveyor is pfet_01v8_lvt (|Vt| near 0.47 V), except the
ZN mirror, where no node floats.

**The quasi-floating gate drifted.** A transmission gate straight on `qfg` put its NMOS drain junction on the
node, and at ss, -40 C, where the pseudo-resistor is about 1e14 Ohm, that leakage pulled `qfg` 0.25 V below its
bias and the quiescent current rose fivefold. The hold switch now reaches `qfg` through a series lvt PMOS whose
well sits on the bias, so no VSS junction touches the node; `qfg` rests within 0.1 mV of its bias at every
corner.

**QFG corner too high when hot.** With a pseudo-resistor of L = 4 um the high-pass corner reached 490 Hz at
ff, 85 C. L = 12 um brings it to 45 Hz.

**Alpha led because the copies carry the compensation current.** The Z replicas copy the output devices, which
also drive the Miller capacitor and X's own load. The copies therefore carry a current of about
omega Cc R2 of I_X that X does not deliver into R2: 3.3 degrees at 1.15 pF. The capacitor went down to 0.58 pF
with a nulling resistor. See also the start-margin note below.

**Z output resistance too low.** Lower output devices near Vdsat gave Rz = 36 MOhm. Output units at W/L 7 and
long cascodes raised it to about 110 MOhm.

**Supply ripple reached the outputs through replica mismatch.** The VDD-to-ZP3 transadmittance was 0.023 uS
nominal but up to 0.57 uS over eight mismatch samples (`psr`), because `qfg` was coupled only to `ota` and every
PMOS saw the ripple on its V_SG. Splitting the coupling alone (3 pF to `ota`, 6 pF to VDD) cut the follower
bandwidth to 4.8 MHz. The cell now has 0.72 pF to `ota` and 3.4 pF to VDD, so `qfg` follows 0.86 of the ripple and
the NMOS carries 85 % of the signal; the NMOS units moved to W/L 1.26 at equal area and the ZN mirror to a
standard-Vt PMOS at twice the area to hold sigma(alpha) near 1 %. The worst of eight samples is now 0.19 uS.

## Conveyor layout (`layout/ccii.tcl`)

**Resistors extracted as generic poly.** The script wrote its GDS after switching Magic to the `drc(full)` style,
and the resistor cells lost their implant layer. The GDS is now written before the DRC check.

**Half the input pair went missing.** The second pair row and the PMOS source row had the same instance name,
and Magic kept only one. Every instance name is now unique.

**LVS kept the dummies.** The dummies had their gates on VSS and their drains on f1, f2, vcp or vcn. LVS drops a
dummy only when all three terminals share one net, so each dummy's gate now goes to its own strip's net. This
costs about 0.5 degrees of the second conveyor's margin.

**The pair's X gates floated.** A metal-4 run crossed the pair's X trunk without a via, and LVS found an extra
net. The via was added; leaving it out is now the planted layout fault.

**Finger widths came out halved** on the folded mirror and the ZN PMOS mirror, because the finger count was
mixed up. LVS's size check caught it.

**MIM spacing.** The Miller capacitor's bottom plate and the xc jog sat within 1.34 um of the supply capacitor.
Both were moved.

**The second conveyor's margin fell 7 degrees after extraction (ss_cold).** The f1 and f2 tracks and trunks ran
side by side with 9 fF between them. Spacing them apart brought f1 and f2 from 30 to 23 fF and the margin from
49.8 to 51.3 degrees.

**ota coupled into otaz across the lag resistor.** Adjacent 80 um bars gave 11.7 fF between them. Blank bars now
separate them.

**The drawn conveyor raised the excess by 1.2 to 1.8 %.** About 50 fF of wiring on otaz (and on qfgz once the
PMOS copies were lagged too) lengthens the copies' lag, and with the Miller fringe the excess at tt went from 3.4 to
4.6 % and at ff_cold from 5.8 to 7.6 %. The lag resistors went from 200 and 120 um to 170 and 105 um, which puts
the extracted excess within 0.2 % of the schematic's before the change at every corner. The schematic carries the
drawn lengths, since LVS compares them.

## Trim arrays and limiter

**A plain degenerated pair cannot set G_L with its resistor at a 110 mV knee.** In weak inversion R_L gm/2 is at
most the knee over 2 n Vt, about 1.6, so G_L R2 would move with T2. Each side of the limiter is a super-source
follower whose local loop lowers the follower's source resistance to a few kOhm.

**Body effect lowered G_L.** With follower bodies at VSS, the source tracked A at a slope near 0.86. Each follower
now has its body on its source, in its own deep n-well.

**The limiter's local loop rang near 4 MHz in a transient.** A large follower put its gate capacitance on the
loop's inner node. Smaller followers and feedback devices with 72 fF on each inner node fixed it.

**The limiter's local loop had 39 degrees of phase margin.** Once the `loop` bench measured it, the 72 fF left the
loop's unity gain at 2.9 MHz, near the pole of the follower's source node, and the margin was 39 degrees at tt. The
bench reads the return ratio of each follower from the impedance matrix of its two loop nodes (the follower's
source and the feedback gates), T = -z_dx z_xd / (z_xx z_dd), so no probe is needed in the cell. 0.42 pF on each
inner node moves the dominant pole down and gives 61 to 63 degrees at every corner; the loop gain at 50 kHz is
still about 40.

**Wide branch switches loaded X1 with 2.6 pF.** The first R2 and R1 arrays used the R3 array's switch (PMOS
W = 80 um) in every branch. The switches sit at the VCM end, but behind every off branch their junctions still
hung from X1 through the branch resistance, and R2 showed -7.3 degrees at 50 kHz: in the macro this read as a
lead of alpha and an excess of -10 %. The R2 and R1 switches are now W = 8 um (PMOS) and 2 um (NMOS). They add
1 to 3 % to R2 and R1 alike, so delta still holds within 0.3 % across T2, and R2's phase is -1.0 degree.

**Amplitude ran away with the excess, so the T1 window was one or two codes wide.** With G_L R2 at 9.2 % and an
excess near 4 %, the limiter had only g = G_L R2 - epsilon of about 5 % left to compress with, and for a saturating
limiter the amplitude goes as the knee over x, with (2/pi)(asin x + x sqrt(1 - x^2)) = (G_L R2 - epsilon) / G_L R2.
One T1 step (about 1 % of excess) then moved the amplitude by 25 % and more near the top of the range, and at the
crossings the outputs went from under 300 mVpp to the Z copies' headroom within one or two codes. The limiter's
output copies went from 1/9 to 1/6 of the feedback devices (G_L R2 13.8 %, measured at tt on every T2) and its tail
from 7 to 8 units (knee 158 mV at T2 = 01). A T1 step now moves the amplitude by about 15 %, and the limiter's own
THD stays under 0.75 % for an excess up to 7 %.

**The excess at the trimmed code followed T2.** Conveyor 1's copies lead I_X by about omega Cc R2 (the Miller current
that X supplies and the copies do not carry), and the fixed gate lag cancels that lead only at R2's middle
branches. At T2 = 00 the crossings with low passives had 0.5 % of excess at the default T1, against 2.8 % at tt,
T2 = 01. R1 became a share of each branch of its own: 0.875 of branch 00, 0.855 of branches 01 and 10, 0.84 of
branch 11, which puts the default T1 near 2.6 to 3.4 % (in units of the nominal R2) on every branch at its
trimmed code.

**R2 alone carried the coarse trim, so node A's swing and the I/Q ratio followed T2.** With branches of 75, 48, 35
and 26 Ru, a part trimmed at T2 = 00 swung node A 1.56 times as far for the same output current, and IOUT_Q /
IOUT_I was sqrt(R2 / R3), 0.8 to 1.25 across the trim. At ff, 1.6 V, 85 C with low passives no T1 met amplitude and
THD together (THD 1.53 % at 342 mVpp), while the same crossing at T2 = 01 gave 0.81 % at 484 mVpp. T2 now scales
R2 and R3 together: R2's branches are 60, 48, 41 and 35 Ru, and R3 takes 48, 36, 29 or 23 Ru above its fine
segments, so R2 = R3 at T3 = 01100 on every T2 and f still moves by 0.80, 1, 1.17 and 1.37 at an equal T3. R3's
fine array and its reach at T2 = 01 are unchanged.

**Coarse switches high in R3 took a percent of excess.** The first cut of the new R3 put three changeover segments
(a series and a bypass switch each, W = 80 um PMOS) between the fixed units and the fine segments. Each conducting
switch adds about 250 fF of gate capacitance, and a capacitance at a fraction x of X2's swing draws a quadrature
current at X2 that conveyor 2 copies into node A as a loss of about C x^2 / C2 in units of 1/R2. The margin bench
at tt read 1.97 % of excess against 2.88 % before. R3's coarse part is now a tapped string from X2 with one switch
a tap onto the top of the fine segments (one-hot on T2), so six switches conduct at every code and the tap switch
sits where little of the swing reaches it.

**R1's step just over 1 %.** An exact 1 % LSB gave 1.004 % at ss_cold after switch resistance. The LSB became
0.98 %, and later 0.68 % (below).

**A T1 step of 1 % was too coarse for a three-code window.** With the excess held near 3 % at every trimmed code,
the band of excess that gives at least 300 mVpp and at most 1 % THD is about 1.7 % wide at ff, 1.6 V, 85 C with
low passives, which fits one or two steps of 0.98 %. R1's margin pieces are now 0.007 N (LSB 0.68 % of delta),
pivoted so that T1 = 101 keeps its delta, and R1's shares are 0.873, 0.860, 0.853 and 0.847 of branches 00 to 11.
The eight codes still span 4.8 % of excess, against 2.6 to 3.4 % at T1 = 101 over the corners' trimmed codes
(margin bench, schematic; the drawn conveyors add about 1 %).

## Bias, mid-rail buffer and sequencer

**A cascoded master sink sat at zero current.** Its cascode gate came from the PMOS mirror it fed. The cascode
was removed, and the master is 3 % narrower to make up for its higher drain voltage.

**Stacked NMOS ratios came out 7 % low.** Ratios are now made of parallel units.

**lvt clamps leaked at ff, 85 C.** The power-down clamps of `bias` and `seq` leaked more than the 62 nA cascode
bias branch, so IBS collapsed and HOLD never fell. Regular-Vt clamps at L = 0.5 um fixed it.

**The sequencer's capacitor sat on an internal node** and never charged. It is on the IBS pin.

**The sequencer's detector drew 0.68 uA before its trip.** Three long PMOS in series as its pull-up cut the peak
to 26 to 227 nA.

**VKICK equalled VCM.** The buffer's IBK pin was left open. R_K now hangs from IBK, with a link to VKICK.

**The buffer's output impedance was 3.4 kOhm at 200 kHz.** Wider output devices and smaller Miller capacitors
(3.0 to 1.7 pF) brought it to 1.6 kOhm; at ff, 85 C and 1.6 V it is still 2.9 kOhm.

**HOLD ended long before the supply had settled when EN was tied to VDD.** With VDD ramping from 0 in 1 ms, the
timing capacitor charged as soon as the bias woke, and the detector tripped at VDD = 0.72 V, 0.4 ms into the
ramp at tt. The QFG gates, coupled 0.85 to VDD, kept 0.15 of the rest of the step: 187 uW at tt against 139 uW
after an EN edge, and 31.8 kHz with 24 and 45 % THD at ss_cold. The sequencer now senses the rise: a 6.3 pF MIM
from VDD drives C dVDD/dt into a weak-inversion diode, and a copy 60 times wider holds the timing capacitor empty
while VDD rises faster than about 100 V/s. HOLD falls 0.56 to 0.91 ms after a 1 ms ramp ends (the diode's current
decays as n Vt C / t), the hold time after an EN edge moves by under 1 us, and there is no static current. Ramps
of up to 15 ms hold at every corner; a 30 ms ramp at ss_cold escapes and leaves the QFG gates 12 mV off their
bias (+10 % power, every row still met). A QFG reset that follows the supply would cover any ramp; it is not
built. Schematic, `signoff sim signoff/shuquad.toml poweron` and a sequencer deck, 2026-12-25.

## Macro

**HOLD switch PMOS had no model.** The first `osc` run stopped with "could not find a valid modelname". The
kit bins pfet_01v8_lvt from L = 0.35 um, and the HOLD switches were drawn at 0.15 um. They now use 0.35 um.

**The oscillation died after the kick.** The first macro run rang down from the kick at about 15,600 /s, an
excess of -10 %, and a 1.67 MHz ripple of 6 mVpp remained. The `margin` bench, which reads the real part of node
A's admittance where its reactance crosses zero, put the excess at -3.3 % once the R2 and R1 switches were made
small, so the loop still lost about 6 %. Its cause is the phase lead of alpha in ZP2 of conveyor 1 and ZN of conveyor 2:
a lead Phi in the loop costs Phi omega C1 of conductance at node A, and the copies led by about 2 degrees each.
The conveyor now drives its NMOS copies' gates through a 180 kOhm res_high_po, a lag that cancels the phase lead. The
excess at the default code is 2.8 % at tt and 1.4 to 5.0 % over the corners, in units of the nominal R2.

**Default start margin.** With T1 = 100 the excess at ss_hot and ss_cold was only 1.4 %. The default T1 is 101
(delta 5 %), which gives 2.4 % at ss_hot.

**Frequency 2.5 % low.** The node capacitances of the arrays, the limiter and the conveyors add to C1 and C2.
R3's unit went from L = 5.90 to 5.56 um, which brings the default code to 50.0 kHz at tt.

**One mismatch sample stayed under 300 mVpp.** The excess over eight samples at tt spans 1.9 to 6.0 %, mostly
from the conveyors' copy mismatch, and the sample at 1.9 % settled at 283 mVpp, so `osc` withheld its start-up.
The limiter's tail went from 6 to 7 units, which raises its saturation current from 64 to 76 nA and every
amplitude by about 19 %; that sample now gives 366 mVpp.

**One mismatch sample missed THD on IOUT_I.** With THD held at the eight tt samples, sample 8 read 1.27 % on
IOUT_I against 0.69 to 0.93 % for the others (extracted conveyors). Its excess harmonic was the second (1.1 %)
at 580 mVpp, and node A itself carried only 0.56 % of it: the rest came from the copy, whose PMOS and NMOS halves
carry the two half-waves with slightly different gains once the swing outgrows the quiescent current. Lowering
the default excess on R2's branch 01 by half a percent brought the swing to 536 mVpp but THD only to 1.18 %, so
that change was not kept. Three runs at the eight samples then separated the causes (extracted, 4 ms): the
smaller Miller capacitor and resistor of the margin fix alone gave 1.01 % at 633 mVpp, since less Miller current
is left for the copies to miss; 20 % more quiescent current in the output pairs on top of that gave 0.91 % at
566 mVpp for 14 uW more; and the Miller fix with the retuned arrays and R1 shares, which lower the default excess,
gave 0.90 % at 523 mVpp with the quiescent current unchanged. The last is the design: the eight samples read
0.62 to 0.90 % on IOUT_I and 0.24 to 0.61 % on IOUT_Q.

**THD at ff_cold rose to 0.98 % with the larger amplitude.** Its second harmonic (0.8 %) dominated: at ff_cold
the output current peaks near 2.9 uA against 2.6 uA of quiescent current in each copy, and the NMOS-driven copies
approach cut-off. The PMOS bias diode went from W = 5.8 to 4.6 um, which raises the quiescent current to about
3.4 uA per output pair; THD at ff_cold is 0.88 %. This takes the conveyor past the plan's 30 uA at ff, 2.0 V,
85 C, while the macro's power at tt stays far under its limit.

## Supply ripple

**Two macros in one ripple deck could not be compared under mismatch.** The first `ripple` bench ran a clean and
a rippled macro side by side. Each instance draws its own mismatch, so at the eight tt samples their carriers
differed by up to 900 Hz and the difference spectrum read the carrier's residue as spurs of -1 to -48 dBc. The
bench now runs one macro twice in one deck, clean and then rippled (the run keeps its mismatch draw across the
`alter` of the square source), and the post-processing interpolates the clean run onto the rippled run's time
grid before taking the difference. At the nominal tt sample both methods agree within 0.3 dB.

**The copies' lag let supply ripple through.** The lag that cancels alpha's lead sat on the NMOS copy gates only.
The QFG gate passes 0.15 of VDD ripple to every PMOS; the OTA cancels it at X through the NMOS, but the copies
received that correction through the 1.5 MHz lag, leaving about omega / omega_p of it (4 % at 60 kHz) on every
Z output. A second resistor now drives the PMOS copy gates (qfgz) with the same time constant, so both halves of
each copy lag together. At tt the VDD-to-ZP3 transadmittance at 60 kHz fell from 0.134 to 0.012 uS on the
schematic and alpha's phase stayed within 0.05 degrees. Over the eight mismatch samples the worst line-weighted
figure is set by replica mismatch at 20 kHz and stayed at 0.17 uS on the schematic; with the conveyor extracted,
its devices drawn as fingers, it is 0.09 uS.

**Ripple feedthrough rises toward the carrier.** A conveyor's VDD-to-Z transadmittance grows in proportion to
frequency (0.047 uS at 20 kHz, 0.14 uS at 60 kHz, 0.41 uS at 180 kHz at tt), while the square's line k has 1/k of
the first line's amplitude, so every line injects about the same current. In the macro the currents that reach
nodes A and B are then raised by the tank near f0: its impedance at 60 kHz is about 5.6 times that at 20 kHz,
which is why the worst spur sits at 60 kHz. The `psr` bench now holds the largest of gm(k 20 kHz) / k over the
lines from 20 to 180 kHz, which keeps the meaning of its 0.3 uS limit.

## Crossings

The crossings run (`make crossings`, described in `doc/crossings.md`) found these, none of which a sign-off
corner shows. The windows of T1 at the trimmed code are discussed under the trim arrays; after the coarse step
that scales R2 and R3, six crossings give three codes or more, and ff, 1.6 V, 85 C with low passives gives two.

**The conveyor's phase margin was 43 degrees at ff, 2.0 V, -40 C with high passives** (block deck, schematic),
with 3.8 dB of peaking; the sign-off corners pair ff only with low passives. The Miller zero's resistor was the
lever: a sweep of its length (150 to 380 um) and the capacitor (13 to 21 um square) showed the margin falling as the
zero moved down and the capacitor barely mattering. R_C went from 220 to 200 um (about 95 kOhm) and C_C from 17 to
15 um square (0.46 pF): 47.4 degrees and 3.1 dB there, the in-place margins at the sign-off corners rose from 57.7
to 60.5 degrees at their lowest, and bw1 at ss_hot fell from 7.20 to 6.84 MHz (schematic). Less Miller current also
means less lead in alpha, which raised the excess at the default code by about 1 %, so R1's shares were lowered
by 1 %.

**The mid-rail buffer loses 18 dB of loop gain at ff, 1.6 V, 85 C** (28.6 against 46 dB at tt), so VCM sits
8.3 mV high and ripples 28 mVpp under the macro's 12 uA. Its phase margin stays above 52 degrees.

**The follower error at the top of node A's swing reaches -11.9 mV at ss, 1.6 V, -40 C** with Y at VCM + 0.34 V,
against under 0.11 mV elsewhere: the top of the swing is at the conveyor's headroom there.

**The limiter's loop margin printed -298.7 degrees at ff, 2.0 V, -40 C with high passives.** The `loop` bench took
each margin as 180 degrees plus the unwrapped phase at crossover, and the unwrap starts from the sweep's first
point, which there began a turn away. Every margin in the bench is now brought into -180 to 180 degrees: 61.3.

**The macro can settle with a negative small-signal excess.** At ff, 1.6 V, 85 C with high passives, T2 = 11,
T1 = 000 (excess -4.3 % by the margin bench) the kick grows into a 236 mVpp oscillation, while T1 = 001 and 010
decay. The cause is not analysed yet. Such a part fails the amplitude row, so a trim that picks the smallest T1
meeting amplitude never chooses it.

## Model, production trim and yield

**The model's block decks first took four minutes and 7 GB at a corner.** All 164 array codes as instances in one
deck needed 6.8 GB and ran for over 15 minutes, and the limiter's DC sweep took gmin stepping at each of its 181
points (2.5 minutes). Outside signoff the runs also lacked its `set ngbehavior=hsa` start-up file, which alone made
a 32-code R3 deck 70 s instead of 10 s. Fix: eight reruns of one small deck with three trim lines altered (R3's
fine segments are the same on every coarse tap, so another T2 is its tap's offset at T3 = 01100: the R3 figures on
every T2 agree with the 128-instance deck to four digits), and the limiter's curve from a 100 us ramp (under 1 nA
of capacitive current). A build now takes about 25 s wall and 40 CPU-s.

**A pulse bench clock tripled the trim's transistor runs.** Every pulse corner is a simulator breakpoint, after
which the step drops and climbs back, about 24 steps a clock period; 1000 counts put 4000 corners in the gate.
Fix: a sine, squared at half swing by the counter, through 1 kOhm into 1 fF. From 10 fF up the capacitor's
truncation error limited the step (+50 to +83 % steps); at 1 fF a 2.5 MHz clock left the run at the same 10029
steps as with no clock (1 ms run at tt, +6 % wall time). The clock is now 1.25 MHz, four saved points a period at
the 200 ns step below, with a 0.8 ms gate for 1000 counts.

**The best of three checked codes missed 1 % when the model was off by more than a step.** The model is scaled at
the default code only; with an early stand-in model whose coarse ratio on T2 = 11 was 3 % off at ss_hot, all three
checked codes lay below 50 kHz (48.93 kHz at best). Fix: the trim steps on towards the target while the error
falls and runs remain (eight a corner), which reached 50.23 kHz in two more runs.

**The trim kept a farther code when the nearest one's swing was short.** The first cut kept the code nearest 50 kHz
among those that also started with 300 mVpp; at the smallest T1 the model allows, mismatch parts often sat a few
mV under 300 mVpp at the nearest code, and the Monte Carlo on the model then trimmed 5 % of parts outside 1 % (worst
1.75 %). Fix: keep the code nearest in frequency, then raise T1 at that code until it starts with full swing.

**`.noise` after a `save` list stopped with "no data saved for Noise analysis"**, then a misleading "Too many
iterations without convergence": the save list also applies to `noise`. Fix: `delete all` before `noise`.

**Node A's noise is 99 % conveyors** (estimate from .noise, model bench at tt, extracted conveyors): about 30 % of
it is 1/f even at f0; the gate-lag resistors RG and RGP (about 160 k and 100 k of res_high_po) make about a third,
and the output and copy NMOS about a fifth; the trim arrays make under 1 %. A smaller RG with a larger gate
capacitance, for the same pole, would cut the largest single source.

**The output stage's PMOS current read negative.** The first stage post script took ngspice's drain current as
positive into the drain, so the PMOS's quiescent current came out at -3.07 uA; ngspice's BSIM4 gives a conducting
device of either type a positive drain current. The script now uses it as printed and fails when either
quiescent current is not positive.

**The output stage works in class A** (review case E5). The stage bench (schematic, 2026-12-25) puts each output
device's quiescent current at 2.6 to 3.3 uA and its least current in oscillation at 1.4 uA or more, against a peak
out of X of 1.1 to 1.7 uA; the PMOS carries 11 to 13 % of the swing. The 2.9 uA peak at ff_cold in the note on
THD under Macro came before the arrays were set again for a lower excess.

**The smallest T1 on the nominal model left 15 % of Monte Carlo parts under 300 mVpp somewhere in the range.** The
trim first picked T1 on the model over temperature and supply and checked the part at the tester's corner only;
the part's own mismatch (the limiter's current alone about 9 % sigma over four samples) then took it under 300 mVpp
at -40 C, 2.0 V or 85 C, 1.6 V while it passed at 27 C (yield 85.1 % of 1000 parts at tt). Fix: the part's measured
swing at its kept code is carried to each end of the range by the model's ratio to the corner, and T1 rises until
that too holds (yield 99.6 % of the same parts).

**CI took 187 CPU-minutes with the model and the trim in it** (clean clone of f7bb9e6, 29 min wall), against a
budget of 150. Every transient of the macro ran with its step held at 100 ns (a 1 ms run takes 10029 steps), so
its cost is its length over the step. Fix: a 200 ns step for the osc, poweron, trim and model transients. On the
osc bench (extracted conveyors, 2026-12-25) the frequency moves by -0.016 to -0.05 % (trapezoidal integration's
(wh)^2/12 at 66 kHz is 0.057 %), THD by at most 0.001 % absolute, amplitude, phase and start-up by less than their
printed digits; the eight samples read the same ranges (THD of IOUT_I 0.62 to 0.91 %, phase 90.29 to 90.50 deg).
The THD floor on the linear RC case stays under 0.03 % at 200 ns. The trim's check run grew from 1.1 to 1.3 ms and
its timing run from 0.8 to 1.1 ms, at half the cost a millisecond, so that a 1.25 MHz clock still gives 1000
counts; a lower T1 is now run only where the model, carried from the kept run, lets it reach 300 mVpp.

**The limiter's current is the widest spread the yield sees** (about 9 % sigma over the four mismatch samples at
tt, against under 1 % for the conveyors' copies and 0.3 % for the arrays). Its tail and follower sources are
units of 56 nA in weak inversion, fed through the bias cell's IBL mirror. Parts 2 to 3 sigma high swing over
400 mVpp and lose THD; parts as far low need more than eight transistor runs or T1 = 7 (Monte Carlo on the model,
CI run on commit 0e46766: 92.4 % of 1000 parts meet all four rows, 1.2 % rejected by the trim). Larger units in
strong inversion, or a limiter current set by a resistor across VDD's own reference, are the levers; not done.

**The Monte Carlo's tester was a second copy of the trim's decisions.** It followed the trim step for step but
in its own code, so a change to one (the walk onward, T1 up and down) had to be made twice and could drift. Fix:
one procedure, `trim.settle`, takes a function that runs codes (on transistors for the trim bench, on the model's
part for the yield) and returns readings of one interface; the yield over the same 1000 parts reads the same
shares (92.5 against 92.4 % with the THD scale rounded). The code ranges and the default code now come from the
block decks' module alone, and the three command benches end through one `spice.command`.
