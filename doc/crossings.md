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

Run of 2026-12-25 08:54, `python3 -m shuquad.crossings run --corner ff_1v6_85c_low` on commit cf2d22a with uncommitted changes: 25 runs, 6 of them failed, 56.3 min wall and 92.5 min CPU, 4 runs at a time. The macro benches ran with the drawn blocks extracted; the block decks and the other blocks ran as schematics with estimated wire loads.

### T1 window at the trimmed code

| crossing | T2 | T3 | f_small (kHz) | error (%) | excess (%) | T1 window | failed block and osc runs | note |
|---|---|---|---|---|---|---|---|---|
| ff_1v6_85c_low | 0 | 14 | 49.798 | -0.41 | 2.58 | none | 5 |  |

### osc runs

`signoff sim crossings/shuquad.toml osc --corner CROSSING --samples 0 -j 1 --schematic` with `--at t2code=T2 --at t3code=T3 --at t1code=T1` for the trimmed code, or no `--at` for the fixture's default code. A code is in the window when its run meets the five window rows.

| crossing | T2 | T3 | T1 | freq (kHz) | phase (deg) | THD I (%) | THD Q (%) | I (mVpp) | Q (mVpp) | start-up (ms) | power (uW) | in window | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v6_85c_low | default | |  | 62.64 | 90.43 | 0.8131 | 1.049 | 484 | 509.4 | 0.1955 | 122.7 |  | ok |
| ff_1v6_85c_low | 0 | 14 | 0 | 49.75 | 91.69 | 0.6639 | 1.968 | 0.02458 | 0.03182 | withheld | 120.8 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 0.0 mVpp, envelope spread 258.4 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 14 | 1 | 49.75 | 90.79 | 0.2718 | 0.6354 | 3.526 | 4.507 | withheld | 121 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 3.5 mVpp, envelope spread 112.2 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 14 | 2 | 49.8 | 90.32 | 0.3133 | 0.3298 | 204.4 | 259.6 | withheld | 121.3 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 204.4 mVpp, envelope spread 0.4 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 14 | 3 | 49.94 | 90.23 | 0.878 | 0.7168 | 292.4 | 368.9 | withheld | 121.8 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 292.4 mVpp, envelope spread 2.4 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 14 | 4 | 50.13 | 90.14 | 1.529 | 1.132 | 342.3 | 428.7 | 0.3267 | 121.9 | no | ok |
| ff_1v6_85c_low | 0 | 14 | 5 | 50.37 | 90.02 | 2.371 | 1.669 | 388 | 481.2 | withheld | 122.2 | no | failed: startup_ms withheld, IOUT_I is not a steady oscillation of full swing: 388.0 mVpp, envelope spread 5.5 % over the last 1 ms |
| ff_1v6_85c_low | 0 | 14 | 6 | 50.67 | 89.89 | 3.399 | 2.326 | 430.6 | 528 | 0.2857 | 122.5 | no | ok |
| ff_1v6_85c_low | 0 | 14 | 7 | 51 | 89.75 | 4.559 | 3.072 | 470.2 | 569.1 | 0.245 | 122.8 | no | ok |

### Trim search

`signoff sim crossings/shuquad.toml margin --corner CROSSING --samples 0 -j 1 --schematic --at t2code=T2 --at t3code=T3`, by code.

| crossing | T2 | T3 | f_small (kHz) | excess (%) | status |
|---|---|---|---|---|---|
| ff_1v6_85c_low | 0 | 8 | 53.072 | 3.02 | ok |
| ff_1v6_85c_low | 0 | 12 | 50.821 | 2.72 | ok |
| ff_1v6_85c_low | 0 | 13 | 50.301 | 2.65 | ok |
| ff_1v6_85c_low | 0 | 14 | 49.798 | 2.58 | ok |
| ff_1v6_85c_low | 0 | 16 | 48.841 | 2.62 | ok |
| ff_1v6_85c_low | 1 | 12 | 62.214 | 5.5 | ok |
| ff_1v6_85c_low | 2 | 12 | 71.249 | 9.92 | ok |
| ff_1v6_85c_low | 3 | 12 |  |  | failed: the measure f0, g0 found nothing, and other figures rest on it |

### bias

`signoff sim crossings/shuquad.toml bias --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/bias.sp.

| figure | ff_1v6_85c_low |
|---|---|
| iref_pin_ua | 2.097 |
| ib1_ua | 1.03 |
| ib2_ua | 1.03 |
| ibv_ua | 1.03 |
| ibl_ua | 1.03 |
| ibk_ua | 1.018 |
| ibs_na | 50.15 |
| ib1_vs_pin_pct | -1.795 |
| vibk | 1.069 |
| vpc | 0.9955 |
| vpg | 1.097 |
| vsd_mirror | 0.2585 |
| idd_ua | 7.599 |
| i1max | 1.032e-06 |
| i1min | 1.023e-06 |
| ib1_var_pct | 0.9015 |
| ikmax | 1.021e-06 |
| ikmin | 1.013e-06 |
| ibk_var_pct | 0.7889 |
| ismax | 5.019e-08 |
| ismin | 5.011e-08 |
| ibs_var_pct | 0.1488 |
| idd_pd_ua | 2.164 |
| iout_pd_na | 4.19 |

### ccii

`signoff sim crossings/shuquad.toml ccii --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/ccii.sp.

| figure | ff_1v6_85c_low |
|---|---|
| idd_ua | 31.39 |
| vx_err_mv | 0.04931 |
| iq_ua | 3.247 |
| h0 | -0.001646 |
| bw_hz | 1.164e+07 |
| peak_db | -0.001639 |
| fu_hz | 4.833e+06 |
| lph_u | -99.47 |
| bw_mhz | 11.64 |
| fu_mhz | 4.833 |
| pm_deg | 80.53 |
| qpass | -16.56 |
| qfg_corner_hz | 70.98 |
| alpha1 | 1.002 |
| alpha2 | 1.003 |
| alpha3 | 1 |
| alphan | -1.001 |
| alpha1_deg | 0.1692 |
| alphan_deg | -0.3601 |
| rz_ohm | 4.277e+07 |
| rz_mohm | 42.77 |
| gvdd_zp3_us | 0.004929 |
| gvdd_x_us | 0.01557 |
| qfg_vdd_follow | 0.8671 |
| vy_lo | 0.6741 |
| vy_hi | 1.307 |
| err_lo_mv | 0.1071 |
| err_hi_mv | -0.06957 |

Rows: every row met.

### lim

`signoff sim crossings/shuquad.toml lim --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/lim.sp.

| figure | ff_1v6_85c_low |
|---|---|
| gl_us_t2_00 | 0.6021 |
| gl_r2_pct_t2_00 | 13.59 |
| isat_pos_na_t2_00 | 129.3 |
| isat_neg_na_t2_00 | -131.8 |
| knee_mv_t2_00 | 216.8 |
| ioff_na_t2_00 | -4.845 |
| rout_mohm_t2_00 | 43.11 |
| supply_ua_t2_00 | 2.309 |
| gl_us_t2_01 | 0.9388 |
| gl_r2_pct_t2_01 | 13.7 |
| isat_pos_na_t2_01 | 130.4 |
| isat_neg_na_t2_01 | -132.9 |
| knee_mv_t2_01 | 140.3 |
| ioff_na_t2_01 | -4.883 |
| rout_mohm_t2_01 | 26.88 |
| supply_ua_t2_01 | 2.346 |
| gl_us_t2_11 | 1.727 |
| gl_r2_pct_t2_11 | 13.97 |
| isat_pos_na_t2_11 | 131 |
| isat_neg_na_t2_11 | -133.5 |
| knee_mv_t2_11 | 76.6 |
| ioff_na_t2_11 | -5.032 |
| rout_mohm_t2_11 | 25.64 |
| supply_ua_t2_11 | 2.384 |

### r1_array

`signoff sim crossings/shuquad.toml r1_array --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/r1_array.sp.

| figure | ff_1v6_85c_low |
|---|---|
| delta_t2_00_t1_0 | 12.28 |
| delta_t2_00_t1_1 | 11.32 |
| delta_t2_00_t1_2 | 10.35 |
| delta_t2_00_t1_3 | 9.391 |
| delta_t2_00_t1_4 | 8.427 |
| delta_t2_00_t1_5 | 7.466 |
| delta_t2_00_t1_6 | 6.503 |
| delta_t2_00_t1_7 | 5.542 |
| delta_t2_01_t1_0 | 14.09 |
| delta_t2_01_t1_1 | 13.14 |
| delta_t2_01_t1_2 | 12.19 |
| delta_t2_01_t1_3 | 11.24 |
| delta_t2_01_t1_4 | 10.28 |
| delta_t2_01_t1_5 | 9.333 |
| delta_t2_01_t1_6 | 8.38 |
| delta_t2_01_t1_7 | 7.429 |
| delta_t2_10_t1_0 | 13.95 |
| delta_t2_10_t1_1 | 13.01 |
| delta_t2_10_t1_2 | 12.06 |
| delta_t2_10_t1_3 | 11.12 |
| delta_t2_10_t1_4 | 10.18 |
| delta_t2_10_t1_5 | 9.237 |
| delta_t2_10_t1_6 | 8.294 |
| delta_t2_10_t1_7 | 7.354 |
| delta_t2_11_t1_0 | 15.19 |
| delta_t2_11_t1_1 | 14.26 |
| delta_t2_11_t1_2 | 13.33 |
| delta_t2_11_t1_3 | 12.4 |
| delta_t2_11_t1_4 | 11.47 |
| delta_t2_11_t1_5 | 10.54 |
| delta_t2_11_t1_6 | 9.613 |
| delta_t2_11_t1_7 | 8.686 |
| delta_000_pct | 14.09 |
| delta_111_pct | 7.429 |
| delta_step_max_pct | 0.9639 |
| delta_step_min_pct | 0.927 |
| delta_t2_spread_pct | 3.144 |

### r2_array

`signoff sim crossings/shuquad.toml r2_array --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/r2_array.sp.

| figure | ff_1v6_85c_low |
|---|---|
| r2_default_kohm | 145.9 |
| r2_00_kohm | 225.7 |
| r2_10_kohm | 107.5 |
| r2_11_kohm | 80.94 |
| r2_00_ratio | 1.547 |
| r2_10_ratio | 0.7368 |
| r2_11_ratio | 0.5546 |
| r2_ratio_err_max_pct | 2.576 |

### r3_array

`signoff sim crossings/shuquad.toml r3_array --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/r3_array.sp.

| figure | ff_1v6_85c_low |
|---|---|
| r3_default_kohm | 135.5 |
| r3_min_kohm | 101.7 |
| r3_max_kohm | 188.9 |
| r3_down_pct | 15.31 |
| r3_up_pct | 15.39 |
| r3_step_pct | 1.372 |
| r3_step_min_pct | 0.7523 |
| r3_ron_max_pct | 3.815 |
| r3_leak_na | 0.01612 |

Rows: every row met.

### seq

`signoff sim crossings/shuquad.toml seq --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/seq.sp.

| figure | ff_1v6_85c_low |
|---|---|
| t_pd1 | 1.004e-05 |
| t_h1 | 6.093e-05 |
| t_pdr | 0.0002001 |
| t_hr | 0.0002001 |
| t_h2 | 0.0002609 |
| vc_after_dis | 6.122e-05 |
| pdf_a | 1.003e-05 |
| pdf_b | 1.005e-05 |
| hf_a | 6.092e-05 |
| hf_b | 6.094e-05 |
| hr_a | 0.0002001 |
| hr_b | 0.0002001 |
| hold_min_before | 1.6 |
| hold_max_after | 2.248e-06 |
| hold_min_2 | 1.6 |
| idd_peak | -2.49e-05 |
| idd_ramp | 2.236e-09 |
| idd_on | -2.199e-10 |
| idd_off | -4.062e-11 |
| q_ramp | 4.701e-14 |
| q_trip | -6.664e-12 |
| det_peak | 1.086e-07 |
| det_q | 6.953e-13 |
| vdd_v | 1.6 |
| pd_delay_ns | 38.43 |
| t_hold_us | 50.93 |
| t_hold2_us | 50.93 |
| pd_rise_delay_ns | 60.7 |
| hold_rise_delay_ns | 60.6 |
| vc_after_dis_mv | 0.06122 |
| pd_fall_ns | 13.48 |
| hold_fall_ns | 16.45 |
| hold_rise_ns | 17.1 |
| idd_peak_ua | 24.9 |
| idd_ramp_na | -2.236 |
| idd_on_na | 0.2199 |
| idd_off_na | 0.04062 |
| q_ramp_fc | -47.01 |
| q_trip_fc | 6664 |
| det_peak_na | 108.6 |
| det_q_fc | 695.3 |

### vcm_buf

`signoff sim crossings/shuquad.toml vcm_buf --corner CROSSING --samples 0 -j 1 --schematic`, deck benches/unit/vcm_buf.sp.

| figure | ff_1v6_85c_low |
|---|---|
| vcm_err_mv | 8.329 |
| vkick_mv | 108.3 |
| idd_buf_ua | 8.892 |
| vgp | 1.447 |
| vgn | 0.4179 |
| iq_ua | 5.078 |
| gmp | 78.07 |
| gmn | 114.8 |
| gm1 | 11.02 |
| ugf_hz | 3.074e+05 |
| ph_at_ugf | -116.1 |
| loop_gain_db | 28.57 |
| ugf_10p_hz | 3.911e+05 |
| dc_loop_gain_10p_db | 28.57 |
| pm_vcm_10p_deg | 80.94 |
| zout_50k | 1516 |
| zout_max | 2708 |
| zout_50k_10p_ohm | 1506 |
| zout_max_10p_ohm | 2499 |
| ugf_20p_hz | 3.731e+05 |
| dc_loop_gain_20p_db | 28.57 |
| pm_vcm_20p_deg | 75.82 |
| zout_50k_20p_ohm | 1508 |
| zout_max_20p_ohm | 2542 |
| ugf_60p_hz | 3.074e+05 |
| dc_loop_gain_60p_db | 28.57 |
| pm_vcm_60p_deg | 63.92 |
| zout_50k_60p_ohm | 1516 |
| zout_max_60p_ohm | 2708 |
| vcm_final | 0.9683 |
| t_on | 8.737e-06 |
| vcm_lo | 0.9574 |
| vcm_hi | 0.985 |
| vkick_final | 1.077 |
| vdd_at | 1.6 |
| idd_avg | -1.07e-05 |
| t_settle_us | 3.687 |
| vcm_err_on_mv | 8.33 |
| vcm_ripple_mvpp | 27.59 |
| zout_50k_ohm | 1150 |
| vkick_on_mv | 108.3 |
| idd_buf_load_ua | 10.7 |
| vcm_off | 0.02232 |
| vkick_off | 0.001326 |
| vcm_off_mv | 22.32 |
| vkick_off_mv | 1.326 |

Rows: every row met.

<!-- end of tables -->

### The first run at all seven crossings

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
(1.56 % at T1 = 4 at ff, 1.6 V, 85 C with low passives; 1.10 % at ss, 1.6 V, 85 C with low passives). The
tables above come from the later run, on the finished design with both conveyors drawn, of the crossing where
the window was narrowest (ff, 1.6 V, 85 C with low passives); the other six were not run again.

