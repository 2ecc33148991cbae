# shuquad

shuquad is a trimmed 50 kHz current-mode quadrature oscillator hard macro on SKY130 (sky130A, 1.8 V devices).
Its I and Q output currents excite the impedance-readout channel of capacitive and resistive sensor chips, so
its frequency and quadrature are built to hold while the supply rings.

The oscillator is the grounded-element quadrature oscillator of two second-generation current conveyors
(CCII), with the characteristic equation s^2 C1 C2 R1 R2 R3 + s C2 R3 (R2 - R1) + R1 = 0. R3 sets the
frequency, R1 against R2 sets the start margin, and a saturating negative conductance at node A sets the
amplitude. Every grounded element returns to a buffered mid-rail VCM = 0.6 VDD. IOUT_Q lags IOUT_I by 90
degrees.

```
            HOLD: A -> VCM                                 HOLD: B -> VKICK
                  |                                              |
  +---> [node A] --+--> Y  CCII 1  X --R2(T2)-- VCM   [node B] --+--> Y  CCII 2  X --R3(T2,T3)-- VCM
  |      C1  R1(T2,T1)  lim(T2)   ZP1 -> node A         C2                     ZN  -> node A
  |      |   |          |         ZP2 -> node B         |                      ZP3 -> IOUT_Q
  |     VCM VCM        VCM        ZP3 -> IOUT_I        VCM
  +------------------------------------------------------------------ CCII 2 ZN
  IREF -> bias -> IB1 IB2 IBV IBL IBK IBS     EN -> seq -> PD, HOLD     VDD -> vcm_buf -> VCM, VKICK
```

## Results

Both conveyors are simulated on the extracted netlist of the drawn layout (capacitance only); the bias,
mid-rail buffer, sequencer, trim arrays and limiter are schematics with estimated wire loads. The figures come
from the CI run of 2026-12-25 on commit 0e46766 (`.ci/run` on a clean clone, exit 0, 23.7 min wall, about 136
CPU-minutes; run again on commit 8276576, which changed only documents and the datasheet's generator: every figure
equal, 22.3 min, about 132 CPU-minutes): corners tt (1.8 V, 27 C), ss_hot
(1.6 V, 85 C), ss_cold (1.6 V, -40 C) and ff_cold (2.0 V, -40 C), with the kit's high passives at ss and low at
ff, and eight mismatch samples at tt where a row asks for them. Each output goes into a 160 kOhm res_high_po
(W = 1.41 um, L = 693.5 um) in parallel with 2 pF to VCM, which follows the resistor corner and temperature;
every amplitude is taken into it (the datasheet's Operating conditions say what that means for a fixed load). The
default code is T2 = 01, T3 = 01100, T1 = 101. Rows marked "own" are the project's, beside the specification's.

| figure | limit | worst (where) | range | bench |
|---|---|---|---|---|
| frequency, default code, tt | 48.5 to 51.5 kHz | 49.50 kHz | | osc |
| frequency, default code, every corner | 36 to 70 kHz | 38.48 kHz (ss_hot) | 38.48 to 65.81 kHz | osc |
| frequency after the production trim | at most 1 % from 50 kHz | 0.48 % (ss_hot) | 0.10 to 0.48 % | trim |
| model against transistors, default code | at most 1 % | 0.46 % (ss_cold) | 0.07 to 0.46 % | model |
| lag of IOUT_Q behind IOUT_I, 8 samples | 88 to 92 deg | 90.29 deg (sample 8) | 90.29 to 90.50 deg | osc |
| THD, IOUT_I | at most 1 % | 0.74 % (ff_cold) | 0.59 to 0.74 % | osc |
| THD, IOUT_Q | at most 1 % | 0.59 % (ss_hot) | 0.33 to 0.59 % | osc |
| amplitude, IOUT_I | at least 300 mVpp | 428 mVpp (ss_cold) | 428 to 496 mVpp | osc |
| amplitude, IOUT_Q | at least 300 mVpp | 451 mVpp (ss_cold) | 451 to 522 mVpp | osc |
| THD I / Q at the trimmed code and T1 (own) | at most 1 % | 0.63 % (ff_cold) / 0.28 % (ss_hot) | 0.42 to 0.63 % / 0.21 to 0.28 % | trim |
| amplitude I / Q at the trimmed code and T1 (own) | at least 300 mVpp | 333 / 328 mVpp (ff_cold) | 333 to 365 / 328 to 414 mVpp | trim |
| start-up at the trimmed code and T1 (own) | at most 2 ms | 0.33 ms (ff_cold) | 0.07 to 0.33 ms | trim |
| THD, IOUT_I, 8 samples (own) | at most 1 % | 0.91 % (sample 8) | 0.62 to 0.91 % | osc |
| THD, IOUT_Q, 8 samples (own) | at most 1 % | 0.61 % (sample 8) | 0.25 to 0.61 % | osc |
| amplitude, IOUT_I / IOUT_Q, 8 samples (own) | at least 300 mVpp | 354 / 375 mVpp (sample 1) | 354 to 570 mVpp | osc |
| start-up to 90 % from the EN edge, 8 samples | at most 2 ms | 0.42 ms (sample 1) | 0.22 to 0.42 ms | osc |
| power at 1.8 V, tt | at most 250 uW | 141 uW | | osc |
| power-on, 1 ms ramp with EN tied to VDD: start-up from the ramp's end (own) | at most 2 ms | 1.23 ms (ss_hot) | 0.66 to 1.23 ms | poweron |
| power-on: phase over the corners (own) | 88 to 92 deg | 89.95 deg (ss_hot) | 89.95 to 90.83 deg | poweron |
| power-on: THD I / Q, amplitude I / Q, power at tt (own) | as osc | 0.74 / 0.58 % worst, 428 / 451 mVpp worst, 141 uW | equal to osc within 0.1 % at every corner | poweron |
| ripple spur, IOUT_I (default code) | at most -50 dBc | -54.1 dBc (ff_cold) | -60.2 to -54.1 dBc | ripple |
| ripple spur, IOUT_Q (default code) | at most -50 dBc | -53.4 dBc (ff_cold) | -61.8 to -53.4 dBc | ripple |
| VDD-to-ZP3 transadmittance over the square's lines, 8 samples (own) | at most 0.3 uS | 0.114 uS (sample 5) | 0.010 to 0.114 uS | psr |
| follower bandwidth, conveyor 1 in place | at least 5 MHz | 6.11 MHz (ss_hot) | 6.11 to 9.03 MHz | ccii |
| follower bandwidth, conveyor 2 in place | at least 5 MHz | 13.2 MHz (ss_hot) | 13.2 to 18.3 MHz | ccii |
| follower bandwidth, one drawn conveyor, heavier load | at least 5 MHz | 10.2 MHz (ss_hot) | 10.2 to 14.7 MHz | bw (ccii configuration) |
| phase margin, conveyor 1 / 2 | at least 45 deg | 70.3 / 61.8 deg (ss_cold) | | loop |
| phase margin, mid-rail buffer | at least 45 deg | 78.8 deg (ff_cold) | 78.8 to 83.8 deg | loop |
| phase margin, limiter's followers (own) | at least 45 deg | 58.6 deg (ss_cold) | 58.6 to 60.6 deg | loop |
| QFG high-pass corner at 85 C | at most 500 Hz | 69 Hz (ff_cold) | 0.6 to 69 Hz | qfg |
| R3 reach below / above the default code (model on the simulated array) | at least 15 % | 15.28 / 15.36 % (ss_cold) | | model |
| R3 largest step (model on the simulated array) | at most 1.4 % | 1.356 % (ff_cold) | | model |

The drawn conveyor alone (`signoff run signoff/ccii.toml`) ends SIGNOFF PASS: DRC clean in KLayout and Magic,
LVS matched, 14,841 um2, and its planted layout fault caught. The macro's configuration ends SIGNOFF PASS, its two
planted faults caught (the conveyor's Miller capacitor, and an R3 segment a unit long, which the model's step row
catches). `signoff/pending` still lists one item of the project's own, the T1 window at one crossing (below). Outside CI, the ripple rows at the eight samples are met (worst -52.0 dBc,
`make ripple-mc` on commit aae39b8), and the crossings runs are recorded in the Crossings page of `doc/`.

Stretch rows, printed and gating nothing: THD at most 0.3 % is missed (0.74 % worst); the frequency after one trim
at 27 C stays within 2.83 % from -40 to 85 C (model, tt), against 3 %.

The trim at tt keeps T2 = 01, T3 = 01011, T1 = 010 (49.90 kHz); on the model, 1000 parts drawn about tt and
trimmed the same way meet all four rows over -40 to 85 C and 1.6 to 2.0 V in 92.4 % of cases (98.8 % within 1 %
of 50 kHz, 98.6 % starting, 98.6 % at 300 mVpp, 92.4 % at 1 % THD with the model's THD scaled to the part's
measured one; 1.2 % rejected by the trim); the limiter's current spread is the cause (design notes). The longer
record, `make yield` on commit 0e46766 (8 mismatch samples, 10,000 parts; with no transistor run beside it, THD is
the model's own, the limiter's harmonics alone, and reads too well), gives 99.26 % meeting all four and 0.25 %
rejected, the limiter's current at 7.0 % sigma. The
noise estimate from `.noise` at tt is 7.0 pA/rtHz at node A, -79 dBc/Hz at 1 kHz, about 10 ns rms period jitter
(an estimate). The datasheet, `doc/datasheet.md`, gives the electrical characteristics with their sources.

![start-up from the EN edge at tt: the osc run at tt of the datasheet's run A, extracted conveyors, schematic blocks](doc/ds_startup.png)

![the conveyor as drawn, 171 by 87 um](doc/ccii_layout.png)

## Using it

You need the sky130A kit under `PDK_ROOT`, ngspice 45, Magic, Netgen and KLayout, and the sign-off command
`signoff`, which judges every figure against the specification's limits. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`.

On a fresh machine:

```
make sim     # the osc bench at tt: its figures, and build/sim/osc_tt.png (start-up and steady I and Q)
make test    # what CI runs: the conveyor's layout, pytest, then signoff run on each configuration in signoff/
```

`make sim CORNER=ss_hot` runs another corner. `.ci/run` installs the Python packages (numpy, scipy,
matplotlib, pytest) and runs `make test` with the open items printed first.

The conveyor is drawn by `layout/ccii.tcl`. `make layout` writes `build/layout/ccii.gds`, and `make layout-png`
renews `doc/ccii_layout.png` from it. Both conveyors in the macro are simulated on the extracted netlist of that
layout; the other blocks are schematics with estimated wire loads.

Runs too long for CI, or made for the datasheet, are made by hand and their results recorded:

| target | what it runs | where the result is kept |
|---|---|---|
| `make yield` | the Monte Carlo record on the model about tt: 8 mismatch samples of the block decks, 10,000 parts, each trimmed as at the tester (`yield` bench) | the datasheet's yield paragraph and the design review, case R6 |
| `make datasheet-runs`, then `make datasheet` | the output-stage bench (schematic, device currents) and the power-down bench at the four corners; then `doc/datasheet.md` and `doc/ds_*.png` from them and the finished runs of `make test` | `doc/datasheet.md` |
| `make crossings` | each block's deck, the trim search and the T1 window at the crossings of supply, temperature and the passive corners (`crossings/shuquad.toml`); `CROSSING_JOBS=4` runs four at a time | the Crossings page, under Results |
| `make ripple-mc` | the ripple rows at the eight mismatch samples (`records/ripple.toml`) | the design review, case E7 |
| `make margin`, `make reenable` | the small-signal excess at the samples, and a second enable | the design notes |

## Model and production trim

The model (`model` bench, `shuquad/model.py`) is the macro linearised at nodes A and B. At each corner it runs
block decks through signoff's header and netlist, with the drawn conveyor extracted: each conveyor in its place
with its array as load, driven at Y, at X and at its Z ports, which gives beta, the X output impedance (Rx and its
reactance), the Y admittance (Cy), each copy's alpha and each Z port's admittance (Rz, Cz) over 15 kHz to 600 kHz;
every code of R1, R2 and R3 as G + jwC; the top's own devices at each net (C1, C2, the HOLD switches, wire loads,
the bench's output loads); the limiter's admittance and its current over the swing of A; the kick and the hold
time. The admittance at A, Y_A = M11 - M12 M21 / M22, crosses zero reactance at the oscillation frequency; its
conductance there is the start margin; the limiter's describing function sets the amplitude, carried to the
outputs through the copies and their loads; the limiter's harmonics over Y_A give THD. The same bench times the
transistors at the default code with the trim's counter (`agree_pct`), prints R3's reach and step on every T2,
the temperature drift after one trim at 27 C (tt only), and a noise estimate from `.noise`.

The production trim (`trim` bench, `shuquad/trim.py`) does at each corner what a tester would: it times the
default code on transistors with a reciprocal counter (a 1.25 MHz bench clock, a sine through 1 kOhm, its rising
half-swing crossings sampling the output's sign; about 1000 counts over whole output periods, +-0.1 %), scales
the model to that frequency, binary-searches T3 on each T2 (keeping to R3 of at least 36 Ru) and takes the T2
whose code lies nearest R3 = R2, picks the smallest T1 that starts within 2 ms with 300 mVpp on the model over
-40 to 85 C and 1.6 to 2.0 V, checks the code and its two neighbours on transistors two at a time and keeps the
nearest in frequency, then raises T1 at that code until the part's measured swing, carried over the range by the
model, holds. At tt it then draws 1000 parts on the model from four mismatch samples of the block decks and the
kit's passive corners (taken as 3 sigma), trims each the same way and prints the yield; `make yield` records a
longer run.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| IREF | input | 2 uA reference current into the pin |
| EN | input | enable, CMOS level; low powers the macro down and holds the tank; may be tied to VDD for supply ramps up to 15 ms |
| T3_4..T3_0 | input | frequency trim, R3 = 36 + code units, default 01100 |
| T2_1, T2_0 | input | coarse range, scales R2 and R3 together and switches R1 and the limiter with them, default 01 |
| T1_2..T1_0 | input | start margin, raises R1 by about 0.7 % of R2 a step, default 101 |
| IOUT_I, IOUT_Q | output | output currents, each into a 160 kOhm res_high_po to VCM |
| VCM | output | mid-rail, 0.6 VDD, the return of the output loads |

## Tree

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit a block and the top `shuquad.spice`; the trim arrays and the limiter are typed out by the scripts in `cells/gen/` |
| `layout/` | the conveyor's Magic Tcl script and the script that draws its picture |
| `benches/` | plain ngspice decks: `osc`, `poweron`, `ripple`, `ccii`, `loop`, `qfg`, `psr`, `margin`, `reenable`, `bw`, `stage`, `powerdown`, and one deck a block in `benches/unit/` |
| `shuquad/` | Python package: raw-file reader, waveform measurements, the benches' post-processing, the model (`model`, its block decks in `blocks`, noise in `noise`), the production trim (`trim`, `counter`), the Monte Carlo yield (`montecarlo`), the crossings run, the datasheet and plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the specification's limits and the open items |
| `crossings/`, `records/` | configurations run outside CI: the crossings, and the ripple rows at the mismatch samples |
| `doc/` | datasheet (generated) and its template, design review, design notes, crossings, plots and the conveyor's layout |
