# Crossings

The four sign-off corners pair each process corner with one supply, one temperature and one corner of the
kit's resistors and capacitors. The specification's ranges allow other pairings too: supply 1.6 to 2.0 V,
-40 to 85 C, and the res_high_po and cap_mim_m3_1 corners both high or both low. Before the corners count as
closed, the specification asks for each block's shortest bench once at these crossings, outside CI. This page
describes that run and records its last result.

A crossing differs from a sign-off corner in what it pairs, not in how far it goes. Fast transistors at low
supply and 85 C, for example, meet low passives in one crossing and high passives in another, so the trim
must reach 50 kHz from both sides while the transistors keep their headroom.

| crossing | process | supply (V) | temperature (C) | res and cap | what it stresses |
|---|---|---|---|---|---|
| ff_1v6_85c_low | ff | 1.6 | 85 | low | fast and hot at low supply, frequency high |
| ff_1v6_85c_high | ff | 1.6 | 85 | high | fast and hot at low supply, frequency low, output swing large |
| ss_1v6_m40c_low | ss | 1.6 | -40 | low | slow and cold against low passives: switch resistance, headroom |
| ss_1v6_85c_low | ss | 1.6 | 85 | low | slow and hot against low passives |
| ff_2v0_m40c_high | ff | 2.0 | -40 | high | fast and cold at high supply against high passives |
| tt_1v6_85c | tt | 1.6 | 85 | typical | typical process at the low supply and hot end |
| tt_2v0_m40c | tt | 2.0 | -40 | typical | typical process at the high supply and cold end |

The crossings are the corners of the configuration `crossings/shuquad.toml`. It is kept outside `signoff/`,
so CI never runs it, and it carries none of the specification's locked limits. Its `[library]` is that of the
macro's sign-off configuration, and its runs use the schematics with their estimated wire loads.

## What runs at each crossing

**Block decks.** Each block has one plain deck in `benches/unit/`. signoff supplies its supply (`{vdd}`),
temperature, models and cells, so the same deck runs at any corner. Each prints its figures as
`name = number`.

| block | deck | figures |
|---|---|---|
| bias | `benches/unit/bias.sp` | output currents, their variation over each consumer's compliance range, supply current, leakage when powered down |
| ccii | `benches/unit/ccii.sp` | follower bandwidth and loop phase margin, QFG high-pass corner, current copies at 50 kHz, Z output resistance, VDD-to-ZP3 transadmittance, follower error at VCM - 0.28 V and VCM + 0.34 V |
| lim | `benches/unit/lim.sp` | G_L, G_L R2, saturation currents, knee, offset and output resistance at T2 = 00, 01 and 11 |
| r1_array | `benches/unit/r1_array.sp` | start margin 1 - R1/R2 at every T2 and T1 code, its steps and its spread across T2 |
| r2_array | `benches/unit/r2_array.sp` | R2 at every T2 code and its ratios to the default |
| r3_array | `benches/unit/r3_array.sp` | R3 at every code, frequency reach and steps, switch resistance over VCM +-0.35 V, leakage |
| seq | `benches/unit/seq.sp` | PD and HOLD delays and edges, hold time after each enable, capacitor reset, supply current and charge |
| vcm_buf | `benches/unit/vcm_buf.sp` | VCM level and kick, loop gain and phase margin at 10, 20 and 60 pF, output impedance, enable settling, 50 kHz ripple, power-down |

**The macro at its default code.** The `osc` bench (`benches/osc.sp`) runs with the fixture's default code,
T2 = 1, T3 = 12, T1 = 5 (01, 01100, 101).

**Trim search.** The `margin` bench (`benches/margin.sp`) gives the small-signal frequency f_small at node A
in about 3 s. Frequency goes as 1/sqrt(R2 R3), so T2 is the coarse step and T3 the fine one, and frequency
falls as T3 rises. The search runs `margin` at T3 = 12 for every T2 and takes the T2 whose f_small is nearest
50 kHz. It then bisects T3 (0 to 31) at that T2 and keeps the code nearest 50 kHz. When that code is more than
1 % away, it tries the next T2 in the same order. A search takes 9 to 12 runs. The margin bench sweeps 30 to
80 kHz, so a T2 code that puts f_small outside that span gives a failed run. Such a run is recorded as failed
and the search passes over it.

**T1 window.** `osc` runs at the trimmed T2 and T3 with every T1 code, 0 to 7. A code is in the window when
its run starts within 2 ms and both outputs have at least 300 mVpp and at most 1 % THD. signoff judges these
as five rows of the crossings configuration (`window_startup`, `window_amp_i`, `window_amp_q`,
`window_thd_i`, `window_thd_q`), with the specification's limits. A code whose run failed is never in the
window. The osc bench withholds start-up, and fails the run, when an output is not a steady oscillation of full
swing.

Codes in the tables are decimal. The trim search uses the small-signal frequency, so the trimmed large-signal
frequency in the osc table can differ from 50 kHz by the limiter's pull.

The crossings configuration also holds rows for block figures that the specification limits elsewhere (the
conveyor's follower bandwidth and loop margin, the QFG corner, the buffer's phase margin, the R3 reach and
step). They are printed with each run and gate nothing.

## Running them

```
make crossings
```

This builds the conveyor's layout and runs every bench at every crossing through `signoff sim
crossings/shuquad.toml BENCH --corner CROSSING --samples 0 -j 1`, two runs at a time (`CROSSING_JOBS=4` for
four), one ngspice thread each. The macro benches (`margin`, `osc`) simulate both conveyors on the extracted
netlist of the drawn layout, as sign-off does. The block decks run with `--schematic`, because they probe
devices by name and extraction renumbers them. Each run has its own folder,
`build/crossings/CROSSING/BENCH_CODES/`, with signoff's deck and logs. At the end the command prints the T1
window of each crossing and every osc run, writes the records below, and rewrites the tables on this page from
them. It exits 1 when any block or osc run failed, or a trim missed 1 %, after writing the tables. A whole run
is about 180 runs, almost all of its time in the 63 osc runs: about four hours of CPU on schematics and more
with the conveyors extracted (the last run's own time is given with the tables).

| file in `build/crossings/` | contents |
|---|---|
| `figures.csv` | every figure of every run: crossing, bench, code, status, name, value, signoff's message, folder |
| `rows.csv` | each row that signoff judged, met or missed, with its text |
| `windows.csv` | per crossing: trimmed T2 and T3, f_small, its error, the T1 window |
| `meta.csv` | date, command, commit, netlist, wall and CPU time |

To run some crossings only, or to rewrite the tables from the records without simulating:

```
python3 -m shuquad.crossings run --corner ff_1v6_85c_low,ss_1v6_m40c_low
python3 -m shuquad.crossings doc
```

To look at one bench while designing, give signoff a folder of your own:

```
signoff sim crossings/shuquad.toml lim --corner ss_1v6_m40c_low --schematic --samples 0 --out /tmp/lim_ss
signoff sim crossings/shuquad.toml margin --corner ff_1v6_85c_low --schematic --at t2code=0 --at t3code=15 --out /tmp/margin_ff
```

A run that signoff reports as failed (an ngspice error, a failed measure that other figures rest on, a
post-processing failure or a time-out) is marked failed with signoff's message, and a figure whose measure
failed reads "failed". Figures that a failed run printed before it failed are still listed. Where the
oscillation dies out, read its amplitude only, because the frequency, phase and THD then describe a decaying
residue.

## Results

<!-- tables from build/crossings, written by python3 -m shuquad.crossings doc -->

Run of 2026-12-25 11:36, `make crossings` on commit aae39b8 with uncommitted changes: 177 runs, 20 of them failed, 69.5 min wall and 338.0 min CPU, 5 runs at a time. The macro benches ran with the drawn blocks extracted; the block decks and the other blocks ran as schematics with estimated wire loads.

### T1 window at the trimmed code

| crossing | T2 | T3 | f_small (kHz) | error (%) | excess (%) | T1 window | failed block and osc runs | note |
|---|---|---|---|---|---|---|---|---|
| ff_1v6_85c_low | 0 | 13 | 49.799 | -0.4 | 3.22 | 3-4 | 3 |  |
| ff_1v6_85c_high | 3 | 13 | 49.885 | -0.23 | 4.1 | 2-4 | 2 |  |
| ss_1v6_m40c_low | 0 | 23 | 49.835 | -0.33 | 2.9 | 4-7 | 4 |  |
| ss_1v6_85c_low | 0 | 16 | 49.853 | -0.29 | 3.17 | 3-5 | 3 |  |
| ff_2v0_m40c_high | 2 | 6 | 50.09 | 0.18 | 4.4 | 1-7 | 1 |  |
| tt_1v6_85c | 1 | 8 | 50.144 | 0.29 | 3.73 | 1-5 | 1 |  |
| tt_2v0_m40c | 1 | 14 | 50.055 | 0.11 | 2.95 | 3-7 | 3 |  |

### osc runs

`signoff sim crossings/shuquad.toml osc --corner CROSSING --samples 0 -j 1 --schematic` with `--at t2code=T2 --at t3code=T3 --at t1code=T1` for the trimmed code, or no `--at` for the fixture's default code. A code is in the window when its run meets the five window rows.

| crossing | T2 | T3 | T1 | freq (kHz) | phase (deg) | THD I (%) | THD Q (%) | I (mVpp) | Q (mVpp) | start-up (ms) | power (uW) | in window | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v6_85c_low | default | |  | 62.36 | 90.59 | 0.7545 | 0.9327 | 467.1 | 493 | 0.2082 | 122.5 |  | ok |
| ff_1v6_85c_low | 0 | 13 | 0 | 49.75 | 90.17 | 0.3934 | 0.196 | 27.33 | 28.39 | withheld | 120.8 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 27.3 mVpp, envelope spread 71.4 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 13 | 1 | 49.76 | 90.08 | 0.2313 | 0.2839 | 224.6 | 234.6 | withheld | 121.3 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 224.6 mVpp, envelope spread 1.0 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 13 | 2 | 49.81 | 90.01 | 0.4284 | 0.4429 | 283.1 | 295.3 | withheld | 121.5 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 283.1 mVpp, envelope spread 0.6 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 13 | 3 | 49.89 | 89.95 | 0.6166 | 0.6091 | 321.7 | 335.2 | 0.2871 | 121.8 | yes | ok |
| ff_1v6_85c_low | 0 | 13 | 4 | 49.99 | 89.87 | 0.8299 | 0.8196 | 357.7 | 372.1 | 0.2668 | 121.8 | yes | ok |
| ff_1v6_85c_low | 0 | 13 | 5 | 50.12 | 89.77 | 1.085 | 1.084 | 392.3 | 407.4 | 0.2516 | 122.1 | no | ok |
| ff_1v6_85c_low | 0 | 13 | 6 | 50.26 | 89.64 | 1.395 | 1.407 | 425.6 | 441.3 | 0.2314 | 122.2 | no | ok |
| ff_1v6_85c_low | 0 | 13 | 7 | 50.43 | 89.51 | 1.762 | 1.787 | 457.4 | 473.5 | 0.2263 | 122.4 | no | ok |
| ff_1v6_85c_high | default | |  | 37.65 | 89.93 | 0.5399 | 0.7253 | 428.1 | 448.4 | 0.2629 | 121.3 |  | ok |
| ff_1v6_85c_high | 3 | 13 | 0 | 49.84 | 91.03 | 0.4758 | 0.3768 | 25.32 | 26.69 | withheld | 120.4 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 25.3 mVpp, envelope spread 99.5 % over the last 1 ms |
| ff_1v6_85c_high | 3 | 13 | 1 | 49.81 | 90.88 | 0.1567 | 0.2115 | 260.2 | 273.4 | withheld | 120.8 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 260.2 mVpp, envelope spread 2.2 % over the last 1 ms |
| ff_1v6_85c_high | 3 | 13 | 2 | 49.81 | 90.85 | 0.3537 | 0.3839 | 368.6 | 387.1 | 0.06808 | 121.1 | yes | ok |
| ff_1v6_85c_high | 3 | 13 | 3 | 49.86 | 90.82 | 0.4475 | 0.5463 | 425.6 | 446.2 | 0.1033 | 121.4 | yes | ok |
| ff_1v6_85c_high | 3 | 13 | 4 | 49.94 | 90.79 | 0.5446 | 0.7716 | 482.4 | 504.9 | 0.1634 | 121.4 | yes | ok |
| ff_1v6_85c_high | 3 | 13 | 5 | 50.03 | 90.76 | 0.6714 | 1.061 | 537 | 561.4 | 0.1783 | 121.8 | no | ok |
| ff_1v6_85c_high | 3 | 13 | 6 | 50.13 | 90.7 | 0.8649 | 1.446 | 593.3 | 619.7 | 0.1934 | 122 | no | ok |
| ff_1v6_85c_high | 3 | 13 | 7 | 50.26 | 90.64 | 1.119 | 1.908 | 647.8 | 676 | 0.1981 | 122.3 | no | ok |
| ss_1v6_m40c_low | default | |  | 66.6 | 90.68 | 0.7886 | 0.4352 | 431.7 | 459.7 | 0.2151 | 120.5 |  | ok |
| ss_1v6_m40c_low | 0 | 23 | 0 | 49.81 | 90 | 0.7795 | 0.7669 | 2.09 | 2.049 | withheld | 119.1 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 2.1 mVpp, envelope spread 174.8 % over the last 1 ms |
| ss_1v6_m40c_low | 0 | 23 | 1 | 49.8 | 89.73 | 0.1559 | 0.146 | 56.18 | 54.68 | withheld | 119.1 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 56.2 mVpp, envelope spread 37.6 % over the last 1 ms |
| ss_1v6_m40c_low | 0 | 23 | 2 | 49.63 | 89.66 | 0.4559 | 0.1948 | 250.3 | 244.2 | withheld | 119.6 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 250.3 mVpp, envelope spread 0.1 % over the last 1 ms |
| ss_1v6_m40c_low | 0 | 23 | 3 | 49.54 | 89.65 | 0.6876 | 0.2722 | 287.7 | 280.2 | withheld | 119.7 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 287.7 mVpp, envelope spread 0.7 % over the last 1 ms |
| ss_1v6_m40c_low | 0 | 23 | 4 | 49.56 | 89.64 | 0.7589 | 0.3088 | 320.1 | 311.4 | 0.3075 | 119.9 | yes | ok |
| ss_1v6_m40c_low | 0 | 23 | 5 | 49.61 | 89.63 | 0.7884 | 0.3412 | 356.3 | 346.3 | 0.2922 | 120.1 | yes | ok |
| ss_1v6_m40c_low | 0 | 23 | 6 | 49.66 | 89.61 | 0.8142 | 0.3819 | 394.6 | 383.3 | 0.2775 | 120.4 | yes | ok |
| ss_1v6_m40c_low | 0 | 23 | 7 | 49.73 | 89.58 | 0.8481 | 0.4487 | 436.2 | 423.6 | 0.2775 | 120.7 | yes | ok |
| ss_1v6_85c_low | default | |  | 63.61 | 90.58 | 0.7368 | 0.6977 | 465.1 | 493.4 | 0.206 | 130.8 |  | ok |
| ss_1v6_85c_low | 0 | 16 | 0 | 49.82 | 90.18 | 0.4635 | 0.415 | 13.97 | 14.34 | withheld | 129.6 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 14.0 mVpp, envelope spread 98.8 % over the last 1 ms |
| ss_1v6_85c_low | 0 | 16 | 1 | 49.8 | 89.97 | 0.1591 | 0.1889 | 209.1 | 214 | withheld | 129.8 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 209.1 mVpp, envelope spread 3.8 % over the last 1 ms |
| ss_1v6_85c_low | 0 | 16 | 2 | 49.73 | 89.91 | 0.518 | 0.3537 | 290.5 | 297.6 | withheld | 130.1 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 290.5 mVpp, envelope spread 0.5 % over the last 1 ms |
| ss_1v6_85c_low | 0 | 16 | 3 | 49.78 | 89.86 | 0.6505 | 0.4656 | 325.8 | 333.2 | 0.3033 | 130.2 | yes | ok |
| ss_1v6_85c_low | 0 | 16 | 4 | 49.86 | 89.8 | 0.7802 | 0.6085 | 360.1 | 367.7 | 0.2681 | 130.3 | yes | ok |
| ss_1v6_85c_low | 0 | 16 | 5 | 49.96 | 89.73 | 0.9328 | 0.7945 | 394.5 | 402.4 | 0.2479 | 130.5 | yes | ok |
| ss_1v6_85c_low | 0 | 16 | 6 | 50.08 | 89.63 | 1.124 | 1.031 | 428.8 | 436.9 | 0.2478 | 130.6 | no | ok |
| ss_1v6_85c_low | 0 | 16 | 7 | 50.21 | 89.51 | 1.361 | 1.322 | 462.5 | 470.9 | 0.2326 | 130.8 | no | ok |
| ff_2v0_m40c_high | default | |  | 39.69 | 90.22 | 0.6338 | 0.2558 | 485.3 | 506.9 | 0.2983 | 150.7 |  | ok |
| ff_2v0_m40c_high | 2 | 6 | 0 | 50.06 | 91.13 | 0.1641 | 0.1032 | 144.9 | 164.3 | withheld | 148.7 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 144.9 mVpp, envelope spread 29.9 % over the last 1 ms |
| ff_2v0_m40c_high | 2 | 6 | 1 | 49.9 | 91.11 | 0.4426 | 0.1982 | 373.4 | 425.2 | 0.0829 | 149.6 | yes | ok |
| ff_2v0_m40c_high | 2 | 6 | 2 | 49.88 | 91.1 | 0.5859 | 0.2559 | 429.6 | 488.5 | 0.163 | 149.9 | yes | ok |
| ff_2v0_m40c_high | 2 | 6 | 3 | 49.92 | 91.1 | 0.6352 | 0.2937 | 485.4 | 551.1 | 0.2031 | 150.3 | yes | ok |
| ff_2v0_m40c_high | 2 | 6 | 4 | 49.96 | 91.09 | 0.6692 | 0.329 | 545.6 | 618.7 | 0.2283 | 150.7 | yes | ok |
| ff_2v0_m40c_high | 2 | 6 | 5 | 50.01 | 91.09 | 0.6957 | 0.3659 | 612.8 | 694.3 | 0.2431 | 151.2 | yes | ok |
| ff_2v0_m40c_high | 2 | 6 | 6 | 50.05 | 91.08 | 0.7161 | 0.4082 | 687.2 | 778 | 0.2582 | 151.8 | yes | ok |
| ff_2v0_m40c_high | 2 | 6 | 7 | 50.1 | 91.06 | 0.7296 | 0.4711 | 772.6 | 873.6 | 0.278 | 152.5 | yes | ok |
| tt_1v6_85c | default | |  | 48.12 | 90.26 | 0.6519 | 0.6712 | 456.6 | 480.8 | 0.24 | 124.6 |  | ok |
| tt_1v6_85c | 1 | 8 | 0 | 50.12 | 90.91 | 0.144 | 0.2455 | 63.13 | 69.77 | withheld | 123.4 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 63.1 mVpp, envelope spread 50.9 % over the last 1 ms |
| tt_1v6_85c | 1 | 8 | 1 | 50.05 | 90.7 | 0.3047 | 0.2658 | 300.9 | 332.6 | 0.2125 | 123.9 | yes | ok |
| tt_1v6_85c | 1 | 8 | 2 | 50.06 | 90.67 | 0.4569 | 0.3802 | 356.7 | 393.4 | 0.2324 | 124.1 | yes | ok |
| tt_1v6_85c | 1 | 8 | 3 | 50.13 | 90.64 | 0.5443 | 0.5034 | 401.7 | 442 | 0.2325 | 124.3 | yes | ok |
| tt_1v6_85c | 1 | 8 | 4 | 50.21 | 90.6 | 0.6229 | 0.6646 | 448 | 491.8 | 0.2276 | 124.5 | yes | ok |
| tt_1v6_85c | 1 | 8 | 5 | 50.31 | 90.54 | 0.6998 | 0.8704 | 493.9 | 541 | 0.2323 | 124.8 | yes | ok |
| tt_1v6_85c | 1 | 8 | 6 | 50.43 | 90.46 | 0.7893 | 1.138 | 540.4 | 590.5 | 0.2321 | 124.9 | no | ok |
| tt_1v6_85c | 1 | 8 | 7 | 50.58 | 90.37 | 0.8985 | 1.467 | 585.6 | 638.2 | 0.2271 | 125.1 | no | ok |
| tt_2v0_m40c | default | |  | 50.89 | 90.41 | 0.722 | 0.3158 | 466.4 | 489.1 | 0.2433 | 156.6 |  | ok |
| tt_2v0_m40c | 1 | 14 | 0 | 50.03 | 91.12 | 0.5398 | 1.299 | 1.128 | 1.172 | withheld | 155 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 1.1 mVpp, envelope spread 225.8 % over the last 1 ms |
| tt_2v0_m40c | 1 | 14 | 1 | 50.03 | 90.6 | 0.1991 | 0.4907 | 28.12 | 29.03 | withheld | 155.1 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 28.1 mVpp, envelope spread 87.0 % over the last 1 ms |
| tt_2v0_m40c | 1 | 14 | 2 | 49.91 | 90.27 | 0.3108 | 0.1427 | 296.6 | 306 | withheld | 155.7 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 296.6 mVpp, envelope spread 1.0 % over the last 1 ms |
| tt_2v0_m40c | 1 | 14 | 3 | 49.79 | 90.27 | 0.6104 | 0.2364 | 355.5 | 366.5 | 0.2767 | 155.9 | yes | ok |
| tt_2v0_m40c | 1 | 14 | 4 | 49.8 | 90.26 | 0.6876 | 0.2744 | 399.7 | 411.4 | 0.2568 | 156.2 | yes | ok |
| tt_2v0_m40c | 1 | 14 | 5 | 49.85 | 90.26 | 0.7227 | 0.302 | 448.3 | 460.8 | 0.2468 | 156.5 | yes | ok |
| tt_2v0_m40c | 1 | 14 | 6 | 49.89 | 90.26 | 0.7459 | 0.3272 | 500.9 | 514.5 | 0.262 | 156.9 | yes | ok |
| tt_2v0_m40c | 1 | 14 | 7 | 49.94 | 90.25 | 0.7624 | 0.3529 | 559.6 | 574.4 | 0.2669 | 157.3 | yes | ok |

### Trim search

`signoff sim crossings/shuquad.toml margin --corner CROSSING --samples 0 -j 1 --schematic --at t2code=T2 --at t3code=T3`, by code.

| crossing | T2 | T3 | f_small (kHz) | excess (%) | status |
|---|---|---|---|---|---|
| ff_1v6_85c_low | 0 | 8 | 51.961 | 3.69 | ok |
| ff_1v6_85c_low | 0 | 12 | 50.21 | 3.32 | ok |
| ff_1v6_85c_low | 0 | 13 | 49.799 | 3.22 | ok |
| ff_1v6_85c_low | 0 | 14 | 49.398 | 3.13 | ok |
| ff_1v6_85c_low | 0 | 16 | 48.63 | 3.1 | ok |
| ff_1v6_85c_low | 1 | 12 | 61.986 | 5.16 | ok |
| ff_1v6_85c_low | 2 | 12 | 71.788 | 7.54 | ok |
| ff_1v6_85c_low | 3 | 12 |  |  | failed: the measure f0, g0 found nothing, and other figures rest on it |
| ff_1v6_85c_high | 0 | 12 | 30.321 | 1.15 | ok |
| ff_1v6_85c_high | 1 | 12 | 37.54 | 1.76 | ok |
| ff_1v6_85c_high | 2 | 12 | 43.597 | 2.77 | ok |
| ff_1v6_85c_high | 3 | 8 | 53.724 | 5.79 | ok |
| ff_1v6_85c_high | 3 | 12 | 50.587 | 4.41 | ok |
| ff_1v6_85c_high | 3 | 13 | 49.885 | 4.1 | ok |
| ff_1v6_85c_high | 3 | 14 | 49.213 | 3.8 | ok |
| ff_1v6_85c_high | 3 | 16 | 47.951 | 3.63 | ok |
| ss_1v6_m40c_low | 0 | 12 | 54.169 | 3.62 | ok |
| ss_1v6_m40c_low | 0 | 16 | 52.465 | 3.41 | ok |
| ss_1v6_m40c_low | 0 | 20 | 50.913 | 3.12 | ok |
| ss_1v6_m40c_low | 0 | 22 | 50.187 | 2.97 | ok |
| ss_1v6_m40c_low | 0 | 23 | 49.836 | 2.89 | ok |
| ss_1v6_m40c_low | 0 | 24 | 49.492 | 2.85 | ok |
| ss_1v6_m40c_low | 1 | 12 | 66.855 | 5.5 | ok |
| ss_1v6_m40c_low | 2 | 12 | 77.404 | 7.92 | ok |
| ss_1v6_m40c_low | 3 | 12 |  |  | failed: the measure f0, g0 found nothing, and other figures rest on it |
| ss_1v6_85c_low | 0 | 8 | 53.261 | 3.73 | ok |
| ss_1v6_85c_low | 0 | 12 | 51.472 | 3.37 | ok |
| ss_1v6_85c_low | 0 | 14 | 50.642 | 3.2 | ok |
| ss_1v6_85c_low | 0 | 15 | 50.243 | 3.11 | ok |
| ss_1v6_85c_low | 0 | 16 | 49.853 | 3.16 | ok |
| ss_1v6_85c_low | 1 | 12 | 63.494 | 5.21 | ok |
| ss_1v6_85c_low | 2 | 12 | 73.477 | 7.6 | ok |
| ss_1v6_85c_low | 3 | 12 |  |  | failed: the measure f0, g0 found nothing, and other figures rest on it |
| ff_2v0_m40c_high | 0 | 12 | 32.09 | 1.53 | ok |
| ff_2v0_m40c_high | 1 | 12 | 39.811 | 2.14 | ok |
| ff_2v0_m40c_high | 2 | 4 | 51.573 | 4.92 | ok |
| ff_2v0_m40c_high | 2 | 6 | 50.09 | 4.4 | ok |
| ff_2v0_m40c_high | 2 | 7 | 49.395 | 4.14 | ok |
| ff_2v0_m40c_high | 2 | 8 | 48.728 | 4 | ok |
| ff_2v0_m40c_high | 2 | 12 | 46.31 | 3.16 | ok |
| ff_2v0_m40c_high | 2 | 16 | 44.22 | 2.69 | ok |
| ff_2v0_m40c_high | 3 | 12 | 53.835 | 4.86 | ok |
| tt_1v6_85c | 0 | 12 | 38.85 | 2.05 | ok |
| tt_1v6_85c | 1 | 8 | 50.144 | 3.73 | ok |
| tt_1v6_85c | 1 | 9 | 49.589 | 3.58 | ok |
| tt_1v6_85c | 1 | 10 | 49.053 | 3.43 | ok |
| tt_1v6_85c | 1 | 12 | 48.031 | 3.14 | ok |
| tt_1v6_85c | 1 | 16 | 46.166 | 2.79 | ok |
| tt_1v6_85c | 2 | 12 | 55.7 | 4.7 | ok |
| tt_1v6_85c | 3 | 12 | 64.507 | 7.14 | ok |
| tt_2v0_m40c | 0 | 12 | 41.211 | 2.26 | ok |
| tt_2v0_m40c | 1 | 8 | 53.333 | 3.88 | ok |
| tt_2v0_m40c | 1 | 12 | 51.079 | 3.26 | ok |
| tt_2v0_m40c | 1 | 14 | 50.055 | 2.95 | ok |
| tt_2v0_m40c | 1 | 15 | 49.565 | 2.8 | ok |
| tt_2v0_m40c | 1 | 16 | 49.089 | 2.9 | ok |
| tt_2v0_m40c | 2 | 12 | 59.361 | 4.72 | ok |
| tt_2v0_m40c | 3 | 12 | 68.922 | 7.09 | ok |

### bias

`signoff sim crossings/shuquad.toml bias --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/bias.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| iref_pin_ua | 2.097 | 2.097 | 2.087 | 2.092 | 2.131 | 2.095 | 2.129 |
| ib1_ua | 1.03 | 1.03 | 1.039 | 1.061 | 1.059 | 1.045 | 1.07 |
| ib2_ua | 1.03 | 1.03 | 1.039 | 1.061 | 1.059 | 1.045 | 1.07 |
| ibv_ua | 1.03 | 1.03 | 1.039 | 1.061 | 1.059 | 1.045 | 1.07 |
| ibl_ua | 1.03 | 1.03 | 1.039 | 1.061 | 1.059 | 1.045 | 1.07 |
| ibk_ua | 1.018 | 1.017 | 1.031 | 1.054 | 1.044 | 1.034 | 1.057 |
| ibs_na | 50.15 | 50.15 | 49.67 | 50.32 | 51.56 | 50.18 | 51.48 |
| ib1_vs_pin_pct | -1.795 | -1.795 | -0.4371 | 1.426 | -0.6218 | -0.2609 | 0.4738 |
| vibk | 1.069 | 1.106 | 1.061 | 1.07 | 1.341 | 1.088 | 1.323 |
| vpc | 0.9955 | 0.9955 | 0.6464 | 0.7973 | 1.225 | 0.8992 | 1.136 |
| vpg | 1.097 | 1.097 | 0.7591 | 0.9392 | 1.311 | 1.019 | 1.234 |
| vsd_mirror | 0.2585 | 0.2585 | 0.216 | 0.2735 | 0.2157 | 0.2644 | 0.215 |
| idd_ua | 7.599 | 7.597 | 7.64 | 7.759 | 7.789 | 7.674 | 7.843 |
| i1max | 1.032e-06 | 1.032e-06 | 1.043e-06 | 1.063e-06 | 1.063e-06 | 1.047e-06 | 1.073e-06 |
| i1min | 1.023e-06 | 1.023e-06 | 1.034e-06 | 1.057e-06 | 1.053e-06 | 1.039e-06 | 1.064e-06 |
| ib1_var_pct | 0.9015 | 0.9015 | 0.8041 | 0.5932 | 0.9231 | 0.7521 | 0.8101 |
| ikmax | 1.021e-06 | 1.021e-06 | 1.033e-06 | 1.056e-06 | 1.047e-06 | 1.038e-06 | 1.059e-06 |
| ikmin | 1.013e-06 | 1.013e-06 | 1.028e-06 | 1.05e-06 | 1.042e-06 | 1.031e-06 | 1.055e-06 |
| ibk_var_pct | 0.7889 | 0.7889 | 0.4536 | 0.5638 | 0.4385 | 0.6753 | 0.3856 |
| ismax | 5.019e-08 | 5.019e-08 | 4.971e-08 | 5.036e-08 | 5.16e-08 | 5.021e-08 | 5.151e-08 |
| ismin | 5.011e-08 | 5.011e-08 | 4.963e-08 | 5.028e-08 | 5.152e-08 | 5.014e-08 | 5.143e-08 |
| ibs_var_pct | 0.1488 | 0.1488 | 0.1715 | 0.1544 | 0.1383 | 0.1551 | 0.1594 |
| idd_pd_ua | 2.164 | 2.164 | 2.16 | 2.159 | 2.2 | 2.16 | 2.2 |
| iout_pd_na | 4.19 | 4.19 | 0.007521 | 0.1061 | 0.01079 | 0.6673 | 0.009809 |

### ccii

`signoff sim crossings/shuquad.toml ccii --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/ccii.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| idd_ua | 31.39 | 31.39 | 25.73 | 30.05 | 29 | 30.86 | 28.18 |
| vx_err_mv | 0.04931 | 0.04931 | 0.01354 | 0.04143 | 0.0153 | 0.04618 | 0.01275 |
| iq_ua | 3.247 | 3.247 | 2.54 | 3.106 | 2.89 | 3.198 | 2.797 |
| h0 | -0.001645 | -0.00122 | -0.001567 | -0.001599 | -0.0008001 | -0.001361 | -0.0009381 |
| bw_hz | 1.115e+07 | 1.208e+07 | 1.441e+07 | 1.022e+07 | 1.652e+07 | 1.171e+07 | 1.65e+07 |
| peak_db | -0.001639 | 0.3963 | -0.001536 | -0.001577 | 3.071 | -0.001356 | 1.368 |
| fu_hz | 5.024e+06 | 6.17e+06 | 6.524e+06 | 4.711e+06 | 9.569e+06 | 5.383e+06 | 8.689e+06 |
| lph_u | -108.7 | -115.5 | -110.5 | -107.6 | -132.6 | -108.5 | -121.4 |
| bw_mhz | 11.15 | 12.08 | 14.41 | 10.22 | 16.52 | 11.71 | 16.5 |
| fu_mhz | 5.025 | 6.17 | 6.524 | 4.711 | 9.569 | 5.383 | 8.689 |
| pm_deg | 71.33 | 64.51 | 69.47 | 72.43 | 47.4 | 71.54 | 58.59 |
| qpass | -16.56 | -16.19 | -16.29 | -16.47 | -16.08 | -16.32 | -16.18 |
| qfg_corner_hz | 70.98 | 58.04 | 0.07577 | 0.7835 | 0.0674 | 6.849 | 0.06778 |
| alpha1 | 1.001 | 1.003 | 1 | 1.001 | 1.002 | 1.002 | 1.001 |
| alpha2 | 1.003 | 1.005 | 1 | 1.001 | 1.002 | 1.003 | 1.001 |
| alpha3 | 1 | 1.001 | 1 | 1 | 1.001 | 1 | 1 |
| alphan | -1 | -1.002 | -0.9993 | -1 | -1.001 | -1.001 | -1.001 |
| alpha1_deg | -0.1829 | 0.1645 | -0.1191 | -0.06591 | 0.02865 | 0.02714 | -0.06051 |
| alphan_deg | -0.7122 | -0.3978 | -0.5647 | -0.5502 | -0.4262 | -0.4936 | -0.4971 |
| rz_ohm | 4.277e+07 | 4.277e+07 | 1.045e+08 | 7.194e+07 | 8.196e+07 | 5.445e+07 | 9.937e+07 |
| rz_mohm | 42.77 | 42.77 | 104.5 | 71.94 | 81.96 | 54.45 | 99.37 |
| gvdd_zp3_us | 0.003926 | 0.002383 | 0.005145 | 0.004798 | 0.01529 | 0.001435 | 0.01103 |
| gvdd_x_us | 0.01612 | 0.01569 | 0.01396 | 0.01641 | 0.0129 | 0.01593 | 0.01296 |
| qfg_vdd_follow | 0.8671 | 0.8618 | 0.8645 | 0.8673 | 0.8599 | 0.8645 | 0.8623 |
| vy_lo | 0.6741 | 0.6756 | 0.6735 | 0.6739 | 0.9153 | 0.6749 | 0.9146 |
| vy_hi | 1.307 | 1.305 | 1.308 | 1.307 | 1.546 | 1.306 | 1.547 |
| err_lo_mv | 0.1071 | 0.09259 | 0.06325 | 0.09615 | 0.04276 | 0.09402 | 0.04381 |
| err_hi_mv | -0.06957 | -0.02669 | -11.88 | -0.08145 | -0.03634 | -0.04453 | -0.05539 |

Rows: every row met.

### lim

`signoff sim crossings/shuquad.toml lim --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/lim.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| gl_us_t2_00 | 0.7515 | 0.5651 | 0.8138 | 0.7726 | 0.6106 | 0.6517 | 0.7025 |
| gl_r2_pct_t2_00 | 13.63 | 13.55 | 13.76 | 13.73 | 13.76 | 13.62 | 13.77 |
| isat_pos_na_t2_00 | 130.1 | 128.9 | 127.2 | 130.1 | 135.5 | 130 | 134.8 |
| isat_neg_na_t2_00 | -132.6 | -131.5 | -125.4 | -131.6 | -137.3 | -132 | -136.4 |
| knee_mv_t2_00 | 174.7 | 230.3 | 155.2 | 169.4 | 223.4 | 201.1 | 193 |
| ioff_na_t2_00 | -4.86 | -4.842 | -4.797 | -4.595 | -8.271 | -4.715 | -8.151 |
| rout_mohm_t2_00 | 29.42 | 59.52 | 34.93 | 36.01 | 49.6 | 40.34 | 64.36 |
| supply_ua_t2_00 | 2.309 | 2.309 | 2.113 | 2.149 | 2.173 | 2.175 | 2.166 |
| gl_us_t2_01 | 0.9388 | 0.7065 | 1.017 | 0.9652 | 0.7639 | 0.8147 | 0.8788 |
| gl_r2_pct_t2_01 | 13.7 | 13.61 | 13.88 | 13.83 | 13.81 | 13.7 | 13.83 |
| isat_pos_na_t2_01 | 130.4 | 129.9 | 127.5 | 130.4 | 136.1 | 130.6 | 135.2 |
| isat_neg_na_t2_01 | -132.9 | -132.4 | -125.8 | -132 | -137.9 | -132.6 | -136.9 |
| knee_mv_t2_01 | 140.3 | 185.6 | 124.5 | 135.9 | 179.3 | 161.5 | 154.8 |
| ioff_na_t2_01 | -4.883 | -4.855 | -4.824 | -4.619 | -8.286 | -4.733 | -8.171 |
| rout_mohm_t2_01 | 26.89 | 31.07 | 34.47 | 32.94 | 68.94 | 31.79 | 70.89 |
| supply_ua_t2_01 | 2.346 | 2.346 | 2.113 | 2.15 | 2.173 | 2.183 | 2.166 |
| gl_us_t2_11 | 1.286 | 0.9696 | 1.395 | 1.323 | 1.05 | 1.118 | 1.207 |
| gl_r2_pct_t2_11 | 13.83 | 13.73 | 14.11 | 14.03 | 13.9 | 13.86 | 13.94 |
| isat_pos_na_t2_11 | 130.8 | 130.5 | 127.9 | 130.7 | 136.7 | 131 | 135.7 |
| isat_neg_na_t2_11 | -133.3 | -133 | -126.2 | -132.3 | -138.4 | -133 | -137.3 |
| knee_mv_t2_11 | 102.6 | 135.9 | 91.05 | 99.43 | 131 | 118.1 | 113.1 |
| ioff_na_t2_11 | -4.938 | -4.887 | -4.888 | -4.676 | -8.324 | -4.775 | -8.22 |
| rout_mohm_t2_11 | 25.93 | 26.71 | 34.22 | 31.73 | 68.96 | 29.48 | 69.81 |
| supply_ua_t2_11 | 2.384 | 2.384 | 2.113 | 2.151 | 2.173 | 2.19 | 2.166 |

### r1_array

`signoff sim crossings/shuquad.toml r1_array --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/r1_array.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| delta_t2_00_t1_0 | 12.42 | 12.49 | 12.23 | 12.29 | 12.58 | 12.41 | 12.52 |
| delta_t2_00_t1_1 | 11.73 | 11.81 | 11.55 | 11.61 | 11.88 | 11.73 | 11.83 |
| delta_t2_00_t1_2 | 11.05 | 11.12 | 10.88 | 10.93 | 11.19 | 11.04 | 11.14 |
| delta_t2_00_t1_3 | 10.37 | 10.44 | 10.2 | 10.26 | 10.5 | 10.37 | 10.45 |
| delta_t2_00_t1_4 | 9.68 | 9.735 | 9.558 | 9.586 | 9.806 | 9.675 | 9.764 |
| delta_t2_00_t1_5 | 8.997 | 9.053 | 8.877 | 8.909 | 9.111 | 8.995 | 9.071 |
| delta_t2_00_t1_6 | 8.312 | 8.362 | 8.212 | 8.234 | 8.419 | 8.31 | 8.383 |
| delta_t2_00_t1_7 | 7.63 | 7.679 | 7.53 | 7.558 | 7.724 | 7.631 | 7.69 |
| delta_t2_01_t1_0 | 13.61 | 13.71 | 13.36 | 13.43 | 13.83 | 13.6 | 13.75 |
| delta_t2_01_t1_1 | 12.93 | 13.04 | 12.68 | 12.76 | 13.14 | 12.93 | 13.06 |
| delta_t2_01_t1_2 | 12.25 | 12.35 | 12.02 | 12.09 | 12.44 | 12.24 | 12.37 |
| delta_t2_01_t1_3 | 11.57 | 11.67 | 11.34 | 11.42 | 11.75 | 11.57 | 11.68 |
| delta_t2_01_t1_4 | 10.89 | 10.97 | 10.71 | 10.76 | 11.06 | 10.88 | 11 |
| delta_t2_01_t1_5 | 10.21 | 10.29 | 10.03 | 10.09 | 10.37 | 10.21 | 10.31 |
| delta_t2_01_t1_6 | 9.529 | 9.604 | 9.375 | 9.416 | 9.678 | 9.529 | 9.626 |
| delta_t2_01_t1_7 | 8.851 | 8.927 | 8.697 | 8.745 | 8.985 | 8.855 | 8.933 |
| delta_t2_10_t1_0 | 14.22 | 14.34 | 13.93 | 14.01 | 14.49 | 14.2 | 14.4 |
| delta_t2_10_t1_1 | 13.54 | 13.66 | 13.26 | 13.34 | 13.8 | 13.53 | 13.71 |
| delta_t2_10_t1_2 | 12.87 | 12.98 | 12.6 | 12.68 | 13.11 | 12.86 | 13.03 |
| delta_t2_10_t1_3 | 12.19 | 12.31 | 11.93 | 12.01 | 12.42 | 12.19 | 12.33 |
| delta_t2_10_t1_4 | 11.51 | 11.61 | 11.31 | 11.35 | 11.73 | 11.5 | 11.66 |
| delta_t2_10_t1_5 | 10.84 | 10.93 | 10.63 | 10.68 | 11.04 | 10.83 | 10.97 |
| delta_t2_10_t1_6 | 10.16 | 10.25 | 9.977 | 10.02 | 10.35 | 10.15 | 10.28 |
| delta_t2_10_t1_7 | 9.485 | 9.574 | 9.301 | 9.353 | 9.656 | 9.486 | 9.593 |
| delta_t2_11_t1_0 | 14.72 | 14.86 | 14.37 | 14.46 | 15.05 | 14.7 | 14.93 |
| delta_t2_11_t1_1 | 14.05 | 14.2 | 13.69 | 13.8 | 14.35 | 14.04 | 14.24 |
| delta_t2_11_t1_2 | 13.37 | 13.51 | 13.05 | 13.14 | 13.67 | 13.36 | 13.56 |
| delta_t2_11_t1_3 | 12.7 | 12.85 | 12.38 | 12.48 | 12.97 | 12.7 | 12.87 |
| delta_t2_11_t1_4 | 12.03 | 12.15 | 11.76 | 11.83 | 12.29 | 12.02 | 12.2 |
| delta_t2_11_t1_5 | 11.35 | 11.48 | 11.09 | 11.17 | 11.6 | 11.35 | 11.51 |
| delta_t2_11_t1_6 | 10.68 | 10.8 | 10.45 | 10.51 | 10.91 | 10.68 | 10.83 |
| delta_t2_11_t1_7 | 10.01 | 10.13 | 9.773 | 9.848 | 10.22 | 10.02 | 10.14 |
| delta_000_pct | 13.61 | 13.71 | 13.36 | 13.43 | 13.83 | 13.6 | 13.75 |
| delta_111_pct | 8.851 | 8.927 | 8.697 | 8.745 | 8.985 | 8.855 | 8.933 |
| delta_step_max_pct | 0.6862 | 0.7009 | 0.6813 | 0.6764 | 0.6948 | 0.6899 | 0.6936 |
| delta_step_min_pct | 0.6707 | 0.6674 | 0.6113 | 0.6528 | 0.6844 | 0.6639 | 0.6709 |
| delta_t2_spread_pct | 2.381 | 2.449 | 2.243 | 2.291 | 2.494 | 2.385 | 2.447 |

### r2_array

`signoff sim crossings/shuquad.toml r2_array --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/r2_array.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| r2_default_kohm | 145.9 | 192.7 | 136.4 | 143.3 | 180.8 | 168.2 | 157.4 |
| r2_00_kohm | 181.4 | 239.8 | 169 | 177.7 | 225.4 | 209 | 196.1 |
| r2_10_kohm | 125.2 | 165.2 | 117.5 | 123.3 | 154.7 | 144.4 | 134.8 |
| r2_11_kohm | 107.5 | 141.6 | 101.2 | 106.1 | 132.4 | 124 | 115.5 |
| r2_00_ratio | 1.243 | 1.245 | 1.239 | 1.24 | 1.247 | 1.243 | 1.246 |
| r2_10_ratio | 0.8583 | 0.8573 | 0.8608 | 0.8601 | 0.8559 | 0.8584 | 0.8567 |
| r2_11_ratio | 0.7368 | 0.735 | 0.7414 | 0.7402 | 0.7325 | 0.7371 | 0.7339 |
| r2_ratio_err_max_pct | 1.047 | 0.7933 | 1.673 | 1.514 | 0.4489 | 1.085 | 0.6462 |

### r3_array

`signoff sim crossings/shuquad.toml r3_array --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/r3_array.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| r3_default_kohm | 135.6 | 180 | 124.9 | 131.7 | 170.3 | 156.1 | 147.6 |
| r3_min_kohm | 101.8 | 135.2 | 93.9 | 98.97 | 127.8 | 117.2 | 110.8 |
| r3_max_kohm | 189 | 251 | 173.9 | 183.4 | 237.5 | 217.5 | 205.8 |
| r3_down_pct | 15.3 | 15.31 | 15.27 | 15.28 | 15.34 | 15.3 | 15.33 |
| r3_up_pct | 15.38 | 15.4 | 15.31 | 15.33 | 15.43 | 15.37 | 15.42 |
| r3_step_pct | 1.37 | 1.372 | 1.362 | 1.366 | 1.376 | 1.37 | 1.375 |
| r3_step_min_pct | 0.7518 | 0.7524 | 0.7499 | 0.7505 | 0.7537 | 0.7517 | 0.7532 |
| r3_ron_max_pct | 3.917 | 3.014 | 9.466 | 6.273 | 1.574 | 4.209 | 2.174 |
| r3_leak_na | 0.04773 | 0.04765 | 0.005833 | 0.04784 | 0.007243 | 0.04772 | 0.007252 |
| r3_ratio_t2_1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| r3_ratio_t2_0 | 1.249 | 1.249 | 1.248 | 1.248 | 1.25 | 1.249 | 1.249 |
| r3_ratio_t2_2 | 0.8548 | 0.8547 | 0.8552 | 0.8551 | 0.8544 | 0.8548 | 0.8546 |
| r3_ratio_t2_3 | 0.7304 | 0.7301 | 0.731 | 0.7309 | 0.7297 | 0.7304 | 0.7299 |

Rows: every row met.

### seq

`signoff sim crossings/shuquad.toml seq --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/seq.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| t_pd1 | 1.004e-05 | 1.004e-05 | 1.005e-05 | 1.004e-05 | 1.004e-05 | 1.004e-05 | 1.004e-05 |
| t_h1 | 6.093e-05 | 7.293e-05 | 7.106e-05 | 6.212e-05 | 8.773e-05 | 6.765e-05 | 8.125e-05 |
| t_pdr | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 |
| t_hr | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 |
| t_h2 | 0.0002609 | 0.0002729 | 0.000271 | 0.0002621 | 0.0002877 | 0.0002676 | 0.0002812 |
| vc_after_dis | 6.122e-05 | 6.462e-05 | 2.311e-05 | 0.0001203 | 5.771e-06 | 8.791e-05 | 6.345e-06 |
| pdf_a | 1.003e-05 | 1.003e-05 | 1.005e-05 | 1.003e-05 | 1.003e-05 | 1.003e-05 | 1.003e-05 |
| pdf_b | 1.005e-05 | 1.005e-05 | 1.006e-05 | 1.005e-05 | 1.004e-05 | 1.005e-05 | 1.004e-05 |
| hf_a | 6.092e-05 | 7.292e-05 | 7.105e-05 | 6.211e-05 | 8.772e-05 | 6.764e-05 | 8.124e-05 |
| hf_b | 6.094e-05 | 7.294e-05 | 7.106e-05 | 6.213e-05 | 8.774e-05 | 6.766e-05 | 8.126e-05 |
| hr_a | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002 | 0.0002 | 0.0002001 |
| hr_b | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 | 0.0002001 |
| hold_min_before | 1.6 | 1.6 | 1.6 | 1.6 | 2 | 1.6 | 2 |
| hold_max_after | 2.248e-06 | 2.491e-06 | 3.215e-06 | 2.227e-06 | 3.293e-06 | 1.621e-06 | 2.481e-06 |
| hold_min_2 | 1.6 | 1.6 | 1.6 | 1.6 | 2 | 1.6 | 2 |
| idd_peak | -2.49e-05 | -2.507e-05 | -2.081e-05 | -2.134e-05 | -3.759e-05 | -2.32e-05 | -3.592e-05 |
| idd_ramp | 2.236e-09 | 1.856e-09 | 1.998e-09 | 2.204e-09 | 1.704e-09 | 2.017e-09 | 1.88e-09 |
| idd_on | -2.199e-10 | -2.174e-10 | -2.207e-11 | -1.214e-10 | -2.995e-11 | -1.55e-10 | -3.052e-11 |
| idd_off | -4.062e-11 | -3.34e-11 | -2.167e-11 | -2.565e-11 | -2.111e-11 | -3.016e-11 | -3.969e-11 |
| q_ramp | 4.701e-14 | 5.027e-14 | 6.541e-14 | 6.084e-14 | 5.692e-14 | 5.56e-14 | 6.164e-14 |
| q_trip | -6.664e-12 | -8.287e-12 | -5.18e-12 | -6.06e-12 | -2.556e-13 | -7.166e-12 | -6.625e-13 |
| det_peak | 1.086e-07 | 1.082e-07 | 2.62e-08 | 5.71e-08 | 2.268e-07 | 8.061e-08 | 1.669e-07 |
| det_q | 6.953e-13 | 8.424e-13 | 1.441e-13 | 3.678e-13 | 1.495e-12 | 5.733e-13 | 9.95e-13 |
| vdd_v | 1.6 | 1.6 | 1.6 | 1.6 | 2 | 1.6 | 2 |
| pd_delay_ns | 38.43 | 38.43 | 53.43 | 38.5 | 38.29 | 38.46 | 38.3 |
| t_hold_us | 50.93 | 62.93 | 61.06 | 52.12 | 77.73 | 57.65 | 71.25 |
| t_hold2_us | 50.93 | 62.93 | 61 | 52.1 | 77.71 | 57.63 | 71.21 |
| pd_rise_delay_ns | 60.7 | 60.7 | 60.8 | 60.8 | 55.9 | 57.5 | 60.4 |
| hold_rise_delay_ns | 60.6 | 60.6 | 60.8 | 60.8 | 55.9 | 57.5 | 60.4 |
| vc_after_dis_mv | 0.06122 | 0.06462 | 0.02311 | 0.1203 | 0.005771 | 0.08791 | 0.006345 |
| pd_fall_ns | 13.48 | 13.48 | 11.37 | 13.59 | 13.26 | 13.54 | 13.28 |
| hold_fall_ns | 16.45 | 16.47 | 16.79 | 25.21 | 16.29 | 26.04 | 16.22 |
| hold_rise_ns | 17.1 | 17.1 | 17.2 | 17.2 | 16.6 | 17.2 | 16.7 |
| idd_peak_ua | 24.9 | 25.07 | 20.81 | 21.34 | 37.59 | 23.2 | 35.92 |
| idd_ramp_na | -2.236 | -1.856 | -1.998 | -2.204 | -1.704 | -2.017 | -1.88 |
| idd_on_na | 0.2199 | 0.2173 | 0.02207 | 0.1214 | 0.02995 | 0.155 | 0.03052 |
| idd_off_na | 0.04062 | 0.0334 | 0.02167 | 0.02565 | 0.02111 | 0.03016 | 0.03969 |
| q_ramp_fc | -47.01 | -50.27 | -65.41 | -60.84 | -56.92 | -55.6 | -61.64 |
| q_trip_fc | 6664 | 8287 | 5180 | 6060 | 255.6 | 7166 | 662.5 |
| det_peak_na | 108.6 | 108.2 | 26.2 | 57.1 | 226.8 | 80.61 | 166.9 |
| det_q_fc | 695.3 | 842.4 | 144.1 | 367.8 | 1495 | 573.3 | 995 |

### vcm_buf

`signoff sim crossings/shuquad.toml vcm_buf --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/vcm_buf.sp.

| figure | ff_1v6_85c_low | ff_1v6_85c_high | ss_1v6_m40c_low | ss_1v6_85c_low | ff_2v0_m40c_high | tt_1v6_85c | tt_2v0_m40c |
|---|---|---|---|---|---|---|---|
| vcm_err_mv | 8.329 | 8.455 | 0.1284 | -0.8223 | -0.9716 | 0.6432 | -1.333 |
| vkick_mv | 108.3 | 144.4 | 99.95 | 108.6 | 139.2 | 127.1 | 121.8 |
| idd_buf_ua | 8.892 | 8.704 | 9.949 | 12.04 | 8.337 | 9.986 | 10.18 |
| vgp | 1.447 | 1.447 | 0.9972 | 1.23 | 1.606 | 1.341 | 1.496 |
| vgn | 0.4179 | 0.4179 | 0.5606 | 0.4902 | 0.4997 | 0.453 | 0.5342 |
| iq_ua | 5.078 | 5.08 | 6.075 | 8.121 | 4.425 | 6.235 | 6.122 |
| gmp | 78.07 | 78.1 | 114.4 | 120.6 | 83.97 | 94.63 | 113.9 |
| gmn | 114.8 | 114.7 | 180 | 171.5 | 143.2 | 138.4 | 182.2 |
| gm1 | 11.02 | 11.02 | 13.05 | 10.43 | 13.34 | 10.42 | 13.4 |
| ugf_hz | 3.074e+05 | 2.576e+05 | 4.845e+05 | 4.142e+05 | 3.863e+05 | 3.456e+05 | 4.576e+05 |
| ph_at_ugf | -116.1 | -113.1 | -126.3 | -121.3 | -127.4 | -121.4 | -125.1 |
| loop_gain_db | 28.57 | 28.56 | 46.91 | 47.01 | 45.52 | 41.69 | 47.72 |
| ugf_10p_hz | 3.911e+05 | 3.116e+05 | 5.827e+05 | 4.744e+05 | 4.657e+05 | 4.01e+05 | 5.405e+05 |
| dc_loop_gain_10p_db | 28.57 | 28.56 | 46.91 | 47.01 | 45.52 | 41.69 | 47.72 |
| pm_vcm_10p_deg | 80.94 | 82.4 | 76.74 | 79.28 | 75.5 | 79.04 | 77.05 |
| zout_50k | 1516 | 1573 | 339.1 | 388 | 515.6 | 594.7 | 355 |
| zout_max | 2708 | 3128 | 1232 | 1446 | 1993 | 2113 | 1316 |
| zout_50k_10p_ohm | 1506 | 1561 | 337.6 | 386 | 512.1 | 590.4 | 353.3 |
| zout_max_10p_ohm | 2499 | 2857 | 1152 | 1340 | 1797 | 1907 | 1226 |
| ugf_20p_hz | 3.731e+05 | 3.006e+05 | 5.66e+05 | 4.655e+05 | 4.522e+05 | 3.922e+05 | 5.269e+05 |
| dc_loop_gain_20p_db | 28.57 | 28.56 | 46.91 | 47.01 | 45.52 | 41.69 | 47.72 |
| pm_vcm_20p_deg | 75.82 | 78.09 | 70.43 | 74.05 | 69.18 | 73.75 | 71.16 |
| zout_50k_20p_ohm | 1508 | 1564 | 337.9 | 386.4 | 512.8 | 591.3 | 353.6 |
| zout_max_20p_ohm | 2542 | 2914 | 1167 | 1360 | 1833 | 1945 | 1243 |
| ugf_60p_hz | 3.074e+05 | 2.576e+05 | 4.845e+05 | 4.142e+05 | 3.863e+05 | 3.456e+05 | 4.576e+05 |
| dc_loop_gain_60p_db | 28.57 | 28.56 | 46.91 | 47.01 | 45.52 | 41.69 | 47.72 |
| pm_vcm_60p_deg | 63.92 | 66.87 | 53.7 | 58.66 | 52.61 | 58.63 | 54.94 |
| zout_50k_60p_ohm | 1516 | 1573 | 339.1 | 388 | 515.6 | 594.7 | 355 |
| zout_max_60p_ohm | 2708 | 3128 | 1232 | 1446 | 1993 | 2113 | 1316 |
| vcm_final | 0.9683 | 0.9685 | 0.9601 | 0.9592 | 1.199 | 0.9606 | 1.199 |
| t_on | 8.737e-06 | 9.505e-06 | 9.368e-06 | 8.936e-06 | 1.044e-05 | 9.159e-06 | 1.02e-05 |
| vcm_lo | 0.9574 | 0.9566 | 0.9566 | 0.9549 | 1.194 | 0.9544 | 1.195 |
| vcm_hi | 0.985 | 0.9856 | 0.9641 | 0.9637 | 1.205 | 0.9673 | 1.203 |
| vkick_final | 1.077 | 1.113 | 1.06 | 1.068 | 1.338 | 1.088 | 1.32 |
| vdd_at | 1.6 | 1.6 | 1.6 | 1.6 | 2 | 1.6 | 2 |
| idd_avg | -1.07e-05 | -1.051e-05 | -1.165e-05 | -1.341e-05 | -1.032e-05 | -1.161e-05 | -1.185e-05 |
| t_settle_us | 3.687 | 4.455 | 4.318 | 3.886 | 5.386 | 4.109 | 5.147 |
| vcm_err_on_mv | 8.33 | 8.456 | 0.1298 | -0.8197 | -0.9712 | 0.6446 | -1.332 |
| vcm_ripple_mvpp | 27.59 | 29.02 | 7.533 | 8.852 | 11.48 | 12.94 | 7.967 |
| zout_50k_ohm | 1150 | 1209 | 313.9 | 368.8 | 478.5 | 539.3 | 332 |
| vkick_on_mv | 108.3 | 144.4 | 99.95 | 108.6 | 139.2 | 127.1 | 121.8 |
| idd_buf_load_ua | 10.7 | 10.51 | 11.65 | 13.41 | 10.32 | 11.61 | 11.85 |
| vcm_off | 0.02232 | 0.02239 | 0.01426 | 0.02425 | 0.01332 | 0.02294 | 0.01409 |
| vkick_off | 0.001326 | 0.001017 | 0.0007236 | 0.001956 | 0.0002883 | 0.001364 | 0.000413 |
| vcm_off_mv | 22.32 | 22.39 | 14.26 | 24.25 | 13.32 | 22.94 | 14.09 |
| vkick_off_mv | 1.326 | 1.017 | 0.7236 | 1.956 | 0.2883 | 1.364 | 0.413 |

Rows: every row met.

<!-- end of tables -->

### Earlier runs

The tables above come from the run on commit aae39b8, with both conveyors drawn and extracted; the uncommitted
change named in its header was the list of open items only. That design scales R2 and R3 together on T2, steps T1
by 0.68 % of delta, and carries the conveyor's Miller zero as moved for ff, 2.0 V, -40 C with high passives. Six
of the seven crossings give a window of three codes or more. At ff, 1.6 V, 85 C with low passives it is two codes
(T1 = 3 and 4): T1 = 2 settles at 283 mVpp and T1 = 5 reads 1.09 % THD on IOUT_I at 392 mVpp. The conveyor's phase
margin in its block deck is 47.4 degrees at its worst crossing, ff, 2.0 V, -40 C with high passives.

The first whole run started on 2026-12-25 at 05:37 on the schematics, two runs at a time, and took 116 min of
wall time. The limiter, the R1 array and the conveyor's copy lag changed while it ran, so its crossings did not
all see one design, and its figures are kept here only as the first look at the T1 window. Its window table:

| crossing | T2 | T3 | f_small (kHz) | error (%) | excess (%) | T1 window | failed block and osc runs | note |
|---|---|---|---|---|---|---|---|---|
| ff_1v6_85c_low | 0 | 14 | 49.803 | -0.39 | 1.5 | 3 | 4 |  |
| ff_1v6_85c_high | 3 | 11 | 50.057 | 0.11 | 8.3 | 4-6 | 4 |  |
| ss_1v6_m40c_low | 0 | 22 | 49.925 | -0.15 | 1.3 | 4-6 | 4 |  |
| ss_1v6_85c_low | 0 | 16 | 50.081 | 0.16 | 1.43 | 3 | 3 |  |
| ff_2v0_m40c_high | 3 | 18 | 49.864 | -0.27 | 8.5 | 5 | 5 |  |
| tt_1v6_85c | 1 | 9 | 49.834 | -0.33 | 4.15 | 3-6 | 3 |  |
| tt_2v0_m40c | 1 | 15 | 49.784 | -0.43 | 3.69 | 3-7 | 3 |  |

At T1 = 0 to 2 the oscillation died or stayed under 300 mVpp at every crossing. The upper edge was THD on IOUT_I
(1.56 % at T1 = 4 at ff, 1.6 V, 85 C with low passives; 1.10 % at ss, 1.6 V, 85 C with low passives).

A rerun of ff, 1.6 V, 85 C with low passives alone, on commit cf2d22a with both conveyors drawn (R2 alone carrying
the coarse trim, T1 steps of 0.98 %), found no code in the window: T1 = 3 settled at 292 mVpp, T1 = 4 read 1.53 %
THD on IOUT_I at 342 mVpp, and higher codes 2.4 to 4.6 %.
