<!-- Template of the shuquad datasheet. The prose here is hand-written. Each "generated" marker is replaced by
shuquad/datasheet.py (make datasheet) with a table, a paragraph or a figure made from finished runs: the notice, the
runs, the corners, the electrical characteristics, the trim's results and yield, the output stage, the drawn
conveyor's checks, the rows not met, and the plots doc/ds_*.png with their captions. The generator drops this
comment and fails on a missing, repeated or unknown marker. -->
<!-- generated: notice -->

# shuquad datasheet

shuquad is a trimmed 50 kHz current-mode quadrature oscillator hard macro on SKY130 (sky130A, 1.8 V devices). It
gives the I and Q excitation currents of an impedance-readout channel, and its frequency and quadrature hold while
the supply carries switching ripple. IOUT_Q lags IOUT_I by 90 degrees.

The core is the grounded-element quadrature oscillator of two second-generation current conveyors (CCII). R3 sets
the frequency, R1 against R2 sets the start margin, and a saturating negative conductance at the first tank node
sets the amplitude. Every grounded element, and each output's load, returns to a buffered mid-rail VCM at 0.6 VDD.
A production trim sets the frequency to 50 kHz, and its result at each corner is given under Trim.

Every figure below says whether it comes from the model, the schematic or the extracted layout, and which run made
it. In the macro's runs both conveyors are the drawn conveyor, extracted with its wiring capacitance, and the bias,
mid-rail buffer, sequencer, trim arrays and limiter are schematics with estimated wire loads.

<!-- generated: runs -->

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| IREF | input | 2 uA reference current into the pin |
| EN | input | enable, CMOS level; low powers the macro down and holds the tank; may be tied to VDD |
| T3_4..T3_0 | input | fine frequency trim, default 01100 |
| T2_1, T2_0 | input | coarse range, scales R2 and R3 together, default 01 |
| T1_2..T1_0 | input | start margin, default 101 |
| IOUT_I, IOUT_Q | output | output currents, each into a 160 kOhm res_high_po to VCM |
| VCM | output | mid-rail, 0.6 VDD, the return of the output loads |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.6 | 1.8 | 2.0 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into IREF | | 2 | | uA |
| Load on each output, to VCM | | 160 kOhm res_high_po (W = 1.41 um, L = 693.5 um) in parallel with 2 pF | | |

The trim and EN pins are static CMOS levels of VDD. Drive IREF from a source of at least 10 MOhm output
resistance, as the benches do. Each output must see its load returned to VCM, not to VSS. Every amplitude in this
datasheet is taken into that resistor, which follows the resistor corner and temperature. The outputs are currents,
so into a fixed resistor the amplitude scales with the ratio of the two, and at the slow corners it is lower than
shown.

The corners below are the ones every run uses. Typical figures are taken at tt. Minimum and maximum are taken over
the corners and, where a row says so, over eight mismatch samples at tt.

<!-- generated: corners -->

## Electrical characteristics

Unless a row says otherwise, the macro runs at the default code (T2 = 01, T3 = 01100, T1 = 101) with both outputs
loaded. Amplitude, THD and phase are taken on V(IOUT) - V(VCM) in steady oscillation.

<!-- generated: characteristics -->

The ripple rows are at the default code. At a trimmed code the tank sits at 50 kHz, near the square's 60 kHz
harmonic, which it lifts, so the margin to -50 dBc is smaller than these rows show.

Phase noise and jitter are estimates from ngspice's .noise carried through the model, since ngspice has no
periodic noise analysis.

<!-- generated: figure_spectrum -->

## Start-up and power-down

With EN low the bias, the divider and the mid-rail buffer are off, VCM and VKICK are pulled to VSS, and the tank
nodes are held: the first at VCM and the second at VKICK. The quasi-floating gates of the conveyors are held at
their bias. When EN rises the bias, VCM and the conveyors settle under HOLD, and HOLD falls 30 to 100 us later. The
tank is then released from the kick, so start-up waits on no noise and repeats exactly. Taking EN low again resets
the macro, and a second enable repeats the first.

You may tie EN to VDD. The sequencer then holds the tank while VDD rises faster than about 100 V/s and releases it
after the ramp ends. Ramps of up to 15 ms were shown to hold at every corner. Use an EN edge for a slower supply.

Powered down, the macro still sinks the reference current at IREF. Switch the reference off as well if the
power-down current matters. Leakage rises steeply with temperature, so at 85 C with typical or fast transistors,
which no corner has, the powered-down current is far above the powered-down rows of the characteristics.

<!-- generated: figure_startup -->

## Trim

T2 selects one of four coarse ranges and scales R2 and R3 together, so node A's swing and the I/Q amplitude ratio
do not follow the coarse code. T3 steps R3 in binary units, and T1 raises R1 towards R2 in steps of about 0.7 % of
R2, which raises the start margin. The production trim times the output at the default code against the tester's
clock and scales the model to it. It searches T2 and T3 on the model and picks a first T1, the smallest that starts
within 2 ms at 300 mVpp or more over -40 to 85 C and 1.6 to 2.0 V on the model. It checks that code and its two
neighbours on transistors and keeps the nearest in frequency. It then raises T1 at that code until the part
starts with 300 mVpp on both outputs and its measured swing, carried to the ends of temperature and supply by the
model's ratios, still holds, and steps T1 down while that stays true. A check run is 1.3 ms long, so a kept part
has settled by about 0.8 ms, well inside the 2 ms of the specification.

The trim's result at each corner is below, followed by its yield over Monte Carlo parts of the model.

<!-- generated: trim -->

<!-- generated: yield -->

<!-- generated: figure_codes -->

<!-- generated: figure_error -->

## Output stage

Each conveyor drives X through a class-AB pair: an NMOS (XMNO) whose gate is the OTA output, and a PMOS (XMPO)
whose gate is a quasi-floating node, coupled from the OTA output by 0.72 pF and biased through a cut-off
diode-connected pseudo-resistor. The node also has 3.4 pF to VDD, so it follows about 0.85 of any supply ripple
and only about 0.15 of the OTA's swing. The PMOS therefore acts mostly as a current source that keeps supply
ripple off the outputs, and the NMOS carries most of the signal. The Z outputs copy both halves of the pair.

The table gives conveyor 1's pair in the oscillating macro at the default code: the quiescent current of each
device under HOLD, before the tank is released, and in steady oscillation the peak current out of X, each
device's peak and least current, and the share of the swing that the PMOS carries (its current swing over the sum
of both). Where each device's least current stays well above zero, the stage works in class A, and neither device
of the copies approaches cut-off. Distortion then comes from the unequal gains of the two halves, not from
crossover. A coupling that keeps the PMOS gate free of ripple and still drives it would lower THD towards the
stretch row of 0.3 %. It is not built.

<!-- generated: stage -->

<!-- generated: figure_stage -->

## Layout

The conveyor is drawn in Magic from the kit's device generators, with a common-centroid input pair, and both
conveyors of the macro simulate its extracted netlist. The other blocks are not drawn yet.

<!-- generated: layout -->

<!-- generated: figure_layout -->

## Rows not met

<!-- generated: status -->
