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
            HOLD: A -> VKICK                               HOLD: B -> VCM
                  |                                              |
  +---> [node A] --+--> Y  CCII 1  X --R2(T2)-- VCM   [node B] --+--> Y  CCII 2  X --R3(T3)-- VCM
  |      C1  R1(T2,T1)  lim(T2)   ZP1 -> node A         C2                     ZN  -> node A
  |      |   |          |         ZP2 -> node B         |                      ZP3 -> IOUT_Q
  |     VCM VCM        VCM        ZP3 -> IOUT_I        VCM
  +------------------------------------------------------------------ CCII 2 ZN
  IREF -> bias -> IB1 IB2 IBV IBL IBK IBS     EN -> seq -> PD, HOLD     VDD -> vcm_buf -> VCM, VKICK
```

## Results

Figures are from the schematic with estimated wire loads (no block is drawn yet), from the sign-off run named
in each row. A row printed as "pending" stands in `signoff/pending` with its best figure.

RESULTS_TABLE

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
