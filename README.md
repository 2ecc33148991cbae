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
  +---> [node A] --+--> Y  CCII 1  X --R2(T2)-- VCM   [node B] --+--> Y  CCII 2  X --R3(T3)-- VCM
  |      C1  R1(T2,T1)  lim(T2)   ZP1 -> node A         C2                     ZN  -> node A
  |      |   |          |         ZP2 -> node B         |                      ZP3 -> IOUT_Q
  |     VCM VCM        VCM        ZP3 -> IOUT_I        VCM
  +------------------------------------------------------------------ CCII 2 ZN
  IREF -> bias -> IB1 IB2 IBV IBL IBK IBS     EN -> seq -> PD, HOLD     VDD -> vcm_buf -> VCM, VKICK
```

## Results

All figures below are from the schematic with estimated wire loads (no block is drawn yet). They come from the
sign-off run of 2026-12-25 on commit a34f91a (`make test` in a clean clone): corners tt (1.8 V, 27 C), ss_hot
(1.6 V, 85 C), ss_cold (1.6 V, -40 C) and ff_cold (2.0 V, -40 C), with the kit's high passives at ss and low at
ff, and eight mismatch samples at tt where a row asks for them. The default code is T2 = 01, T3 = 01100,
T1 = 101.

| figure | limit | worst (where) | range | bench |
|---|---|---|---|---|
| frequency, default code, tt | 48.5 to 51.5 kHz | 50.01 kHz | | osc |
| frequency, default code, every corner | 36 to 70 kHz | 38.84 kHz (ss_hot) | 38.84 to 66.53 kHz | osc |
| lag of IOUT_Q behind IOUT_I | 88 to 92 deg | 90.63 deg (ff_cold) | 89.79 to 90.63 deg | osc |
| THD, IOUT_I | at most 1 % | 0.85 % (ff_cold) | 0.53 to 0.85 % | osc |
| THD, IOUT_Q | at most 1 % | 0.76 % (ff_cold) | 0.40 to 0.76 % | osc |
| amplitude, IOUT_I | at least 300 mVpp | 470 mVpp (ss_cold) | 470 to 738 mVpp | osc |
| amplitude, IOUT_Q | at least 300 mVpp | 492 mVpp (ss_cold) | 492 to 770 mVpp | osc |
| start-up to 90 % from the EN edge | at most 2 ms | 0.40 ms (tt, sample 1) | 0.33 to 0.40 ms | osc |
| power at 1.8 V, tt | at most 250 uW | 139 uW | | osc |
| ripple spur, IOUT_I | at most -50 dBc | -52.6 dBc (tt) | -55.1 to -52.6 dBc | ripple |
| ripple spur, IOUT_Q | at most -50 dBc | -53.5 dBc (tt) | -55.5 to -53.5 dBc | ripple |
| VDD-to-ZP3 transadmittance at 20 kHz | at most 0.3 uS | 0.17 uS (tt, sample 7) | 0.05 to 0.17 uS | psr |
| follower bandwidth, conveyor 1 in place | at least 5 MHz | 7.2 MHz (ss_hot) | 7.2 to 10.3 MHz | ccii |
| follower bandwidth, conveyor 2 in place | at least 5 MHz | 17.1 MHz (ss_hot) | 17.1 to 24.0 MHz | ccii |
| follower bandwidth, one conveyor, heavier load | at least 5 MHz | 11.6 MHz (ss_hot) | 11.6 to 16.8 MHz | bw (ccii configuration) |
| phase margin, conveyor 1 / 2 | at least 45 deg | 72.0 / 55.9 deg (ss_cold) | | loop |
| phase margin, mid-rail buffer | at least 45 deg | 79.2 deg (ff_cold) | | loop |
| QFG high-pass corner at 85 C | at most 500 Hz | 70 Hz (ff_cold) | 0.6 to 70 Hz | qfg |
| R3 reach below / above the default code | at least 15 % | 15.30 / 15.38 % (ss_cold) | | model |
| R3 largest step | at most 1.4 % | 1.357 % (ff_cold) | | model |
| frequency after trim | at most 1 % | pending: the trim is not built | | trim |
| model against transistors | at most 1 % | pending: the model is not built | | model |

Stretch rows, printed and gating nothing: THD at most 0.3 % is missed (0.85 % worst); the model's temperature
drift is not measured yet.

![start-up and steady I and Q at tt](doc/osc_tt.png)

## Using it

You need the sky130A kit under `PDK_ROOT`, ngspice 45 and the sign-off command `signoff`, which judges every
figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine:

```
make sim     # the osc bench at tt: its figures, and doc/osc_tt.png (start-up and steady I and Q)
make test    # what CI runs: pytest, then signoff run on each configuration in signoff/
```

`make sim CORNER=ss_hot` runs another corner. `.ci/run` installs the Python packages (numpy, scipy,
matplotlib, pytest) and runs `make test` with the open items printed first.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| IREF | input | 2 uA reference current into the pin |
| EN | input | enable, CMOS level; low powers the macro down and holds the tank |
| T3_4..T3_0 | input | frequency trim, R3 = 36 + code units, default 01100 |
| T2_1, T2_0 | input | coarse range, switches R2, R1 and the limiter together, default 01 |
| T1_2..T1_0 | input | start margin, raises R1 by about 1 % of R2 a step, default 101 |
| IOUT_I, IOUT_Q | output | output currents, each into 160 kOhm to VCM |
| VCM | output | mid-rail, 0.6 VDD, the return of the output loads |

## Tree

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit a block and the top `shuquad.spice`; the trim arrays and the limiter are typed out by the scripts in `cells/gen/` |
| `benches/` | plain ngspice decks: `osc`, `ripple`, `ccii`, `loop`, `qfg`, `psr`, `margin`, `bw`, and block decks in `benches/unit/` |
| `shuquad/` | Python package: raw-file reader, waveform measurements, the benches' post-processing, plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the specification's limits and the open items |
| `doc/` | design review, design notes and plots |
