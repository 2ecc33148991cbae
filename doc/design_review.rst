Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below came with a
failing case worked by hand; the plan was fixed before any circuit was drawn. A second reading of the plan
against the specification added cases C1 to C3. Faults that the first simulations of the macro found in the
plan, D1 and D2, were reviewed the same way. A review of the first landed macro, its runs repeated on a clean
clone and at the crossings, added cases E1 to E7. The coarse step that scales R2 and R3 together (the fix of E1)
changes the architecture, so it was reviewed the same way before it was built, which added F1 to F3. The model,
the production trim and the yield were reviewed as code before they landed, which added G1 to G5. The last
column names the test or run that covers each row.
A run made outside CI says so, with its result and date.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.6 V, -40 C the nfet_01v8_lvt pair and its tail need Y above about 0.56 to 0.74 V. With the
       mid-rail at VDD/2 node A could swing only 60 to 240 mV below it, against the 332 mVpp the default
       code needs.
     - fatal
     - The mid-rail comes from the divider at 0.6 VDD, so node A has a window of 0.74 to 1.3 V at 1.6 V.
     - The conveyor's block deck (its range sweep) at ss, 1.6 V, -40 C, outside CI (2026-12-25, schematic, the
       kit's ss section with nominal passives): follower error +0.47 mV with Y at 0.68 V (VCM - 0.28 V) and
       -0.69 mV at 1.3 V. In the crossings run with low passives the error at VCM + 0.34 V is -11.9 mV. The
       ``osc`` rows at ss_cold run in CI.
   * - R2
     - A limiter of anti-parallel diode-connected MOS has a knee that moves with the threshold voltage over
       corners and differs between its halves through body effect, so amplitude wanders and even
       harmonics appear.
     - serious
     - ``lim`` is a degenerated nfet_01v8_lvt pair whose knee is a bias current times res_high_po,
       symmetric about VCM.
     - ``osc`` rows thd_i, thd_q, amp_i, amp_q at every corner (CI).
   * - R3
     - At ss_hot with the default code a kick scaled by VDD (89 mV) and 0.8 % excess reach 90 % of final
       after 2.0 to 2.3 ms.
     - serious
     - The kick is I_K R_K (about 120 mV) from the bias current and a poly resistor; the start margin
       is budgeted with slow-corner R and C.
     - ``osc`` row startup at every corner and at eight mismatch samples (CI).
   * - R4
     - IOUT_Q lags IOUT_I by 90 degrees. A figure taken as the angle of Q minus the angle of I prints -90 on a
       working circuit.
     - serious
     - phase_deg is the lag of IOUT_Q behind IOUT_I.
     - ``tests/test_measure.py`` and ``tests/test_osc.py``: known sines in both orders give +90 and -90.
   * - R5
     - A binary R3 with reach of 15 % and steps under 1.4 % needs Ru / R3(0) between 2.68 and 2.78 %. A round
       R3(0) of 32 Ru misses the step and 40 Ru misses the reach.
     - serious
     - R3(0) = 36 Ru with default code 01100, identical units, switch resistance below 8 % of Ru at ss_cold.
     - ``model`` rows r3_down, r3_up, r3_step at every corner (CI); ``tests/test_arrays.py``.
   * - R6
     - T1 is chosen at the tester's temperature. Hot, the Z output resistance drops and the excess loses about
       0.5 %, so a part trimmed to its smallest passing T1 may not start at 85 C or 1.6 V.
     - serious
     - The trim takes the smallest T1 that starts within 2 ms on transistors at its corner and on the model over
       the whole range; R1 is built as copies of R2's sections, each with its own T1 segments.
     - ``trim`` bench at every corner (CI run of 2026-12-25 on commit 0e46766, conveyors extracted): the model picks
       T1 = 2, 3, 2, 3 at tt, ss_hot, ss_cold, ff_cold over -40 to 85 C and 1.6 to 2.0 V; on transistors the kept
       part's swing, carried to the ends of the range by the model, holds at 316 mVpp or more, and ss_hot steps down
       to T1 = 2. ``trim`` rows trim_startup, trim_amp_i, trim_amp_q at every corner. The yield on the model at tt
       (1000 parts, each trimmed so) starts 98.6 % of parts within 2 ms and keeps 98.6 % at 300 mVpp or more over
       the whole range.
   * - R7
     - At ss, 1.6 V, -40 C a regular NMOS at mid-rail has a threshold near 0.77 V and a regular PMOS with its
       well at VDD 0.85 to 1.08 V, so a transmission gate of regular devices opens near mid-rail.
     - serious
     - lvt switches, each PMOS in its own n-well tied to its source, sized over VCM +- 0.35 V at ss_cold.
     - ``model`` rows at ss_cold (CI); the arrays' block decks in the crossings run (switch resistance 9.4 % of
       a unit at ss, 1.6 V, -40 C with low passives, worst step 1.377 %).
   * - R8
     - With EN low the divider is off and the tank floats, so the next enable starts from an unknown state.
     - minor
     - In power-down VCM and VKICK are pulled to VSS, and HOLD ties node A to VKICK and node B to VCM.
     - ``reenable`` bench (``make reenable``), outside CI (2026-12-25, tt, schematic): EN high at 10 us, low at
       1.2 ms, high again at 1.4 ms; from 0.1 ms after each edge the outputs differ by at most 0.77 mV on a
       313 mV peak.
   * - B1
     - The start-up budget used typical R and C. At ss_hot C1 R2 is 4.2 us, and 0.8 % excess with an 89 mV
       kick needs 1.87 to 2.26 ms with the hold time.
     - serious
     - As R3: a fixed kick near 60 % of final, at least 1.2 % excess, slow-corner R and C in the budget.
     - ``osc`` row startup at ss_hot and ss_cold and at eight mismatch samples (CI).
   * - B2
     - The output current is V_A / R2 and T2 scales R2 by 0.54 to 1.42. With a knee in volts, the output would
       follow T2: 958 mVpp trimmed at ss_cold, 220 to 290 mVpp at ff, 1.6 V, 85 C.
     - serious
     - The limiter's knee is I_L times an R_L switched by T2 with R2, so the output current holds across T2.
     - ``trim`` rows trim_amp_i, trim_amp_q, trim_thd_i, trim_thd_q at every corner (CI run of 2026-12-25 on commit
       0e46766, conveyors extracted): at the trimmed codes (T2 = 01, 11, 10, 00 at tt, ss_hot, ss_cold, ff_cold)
       333 to 365 mVpp on IOUT_I and 328 to 414 mVpp on IOUT_Q, THD 0.42 to 0.63 % (I) and 0.21 to 0.28 % (Q). The
       crossing at ff, 1.6 V, 85 C is in the crossings document (``make crossings``, outside CI).
   * - B3
     - A peaky limiter gives THD near epsilon / 3.4, and the loop's excess phase adds 2 to 2.5 % of excess at
       every corner, so a +2 sigma part at the lowest T1 reaches 0.85 to 1.3 % THD.
     - serious
     - A saturating limiter (THD below g / 7.5), the excess written with all its terms, delta from 3 to 10 % in
       steps under 1 % inside each T2 section.
     - ``osc`` rows thd_i, thd_q at every corner (CI).
   * - B4
     - With switch resistance of 2 to 10 % of the unit varying with the code, codes 11 and 13 miss the reach or
       step, and the resistor heads cost 0.07 % of span at 85 C.
     - serious
     - The default is code 12 by design; every code has five switches in the path; every segment is built of
       identical units.
     - ``model`` rows r3_down, r3_up, r3_step at every corner (CI).
   * - B5
     - The ripple's 5th harmonic at 100 kHz lies within 1 kHz of the carrier's 2nd. A 2 ms Blackman-Harris
       window is about +-2 kHz wide, so the line is either excluded or read as a spur.
     - serious
     - The ripple bench holds a clean and a rippled macro on one time grid, takes spurs from their
       difference and from the rippled output away from the harmonics, over 8 ms.
     - ``ripple`` rows at every corner (CI); ``tests/test_measure.py`` finds a line 0.5 kHz from 2 f0.
   * - C1
     - Ripple rejection rests on PMOS/NMOS replica match in each Z copy, while the ripple rows run without
       mismatch. A one-sigma part can reach about -48 dBc from one Z output alone.
     - serious
     - A row of the project's own, ripple_gm: the VDD-to-ZP3 transadmittance of a conveyor at 20 kHz held to
       0.3 uS at eight mismatch samples.
     - ``psr`` row ripple_gm at eight mismatch samples (CI). The first conveyor missed it (0.57 uS in two of eight
       samples); the conveyor now ties most of its QFG capacitance to VDD.
   * - C2
     - A mismatch sample whose oscillation dies rings down from the kick. Its envelope has been above 90 % of
       its small final value since release, so the start-up row passed.
     - serious
     - ``osc`` withholds startup_ms and fails the run unless both outputs are at least 300 mVpp with an envelope
       flat within 5 % over the last 1 ms.
     - ``tests/test_osc.py``: a decaying sine and a small steady one give no startup_ms.
   * - C3
     - Slow transistors with low passives at 1.6 V, -40 C trim to T2 = 00, where R2 reaches 204 kOhm and node A
       needs 266 mV peak below a mid-rail that leaves 220 mV above the conveyor's Y floor.
     - serious
     - The conveyor as built holds its follower error under 0.5 mV down to Y = 0.68 V at that corner, so the
       mid-rail stays at 0.6 VDD and node A may reach 280 mV below it at 1.6 V. Whether the trimmed code at that
       crossing keeps its amplitude inside the window is what the case asks, and only the trim can run it.
     - ``osc`` at that crossing outside CI (2026-12-25, schematic, ``signoff sim`` on a configuration with its
       corner, before the copies' lag changed): at T2 = 00, T3 = 10110 (49.9 kHz), T1 = 100 to 110 give 329 to
       438 mVpp on IOUT_I with THD at most 0.99 %, and ``make crossings`` finds the same three codes. Closed; the
       trim's own choice of T1 comes with the trim.
   * - D1
     - HOLD tied node A to VKICK, a 120 kOhm source. While the conveyors wake up, ZP1 (positive feedback at A)
       can sink several uA and pull A below the conveyor's input range, where the state latches. Two of eight
       mismatch samples at tt never oscillated.
     - serious
     - HOLD ties node A to the buffered VCM and node B to VKICK. The kick now starts the tank from node B, a
       quarter period later on the same orbit.
     - ``osc`` row startup at eight mismatch samples (CI).
   * - D2
     - Each Z copy mirrors the output devices, which also drive the Miller capacitor and X's junctions, so alpha
       leads I_X by about 2 degrees at 50 kHz. A lead Phi in the loop costs Phi omega C1 of conductance at node
       A: with the first arrays the excess was -10 % and the tank rang down.
     - serious
     - Small switches in the R2 and R1 arrays, and an RC lag (180 kOhm into the copies' NMOS gates) that
       cancels the phase lead on every Z output.
     - ``margin`` bench at every corner and eight samples, outside CI (2026-12-25, schematic): excess 1.9 to
       6.0 % over the samples at tt; ``osc`` rows at every corner (CI).
   * - E2
     - The limiter's super-source followers are feedback amplifiers, and their stability was shown only in unit
       decks outside CI. Once measured, the loop had 39 degrees of phase margin at tt with 72 fF on each inner
       node.
     - serious
     - 0.42 pF on each inner node; the ``loop`` bench reads each follower's return ratio from the impedance matrix
       of its two loop nodes, T = -z_dx z_xd / (z_xx z_dd), with no probe in the cell.
     - ``loop`` row loop_pm_lim (own, at least 45 degrees) at every corner (CI): 58.8 to 60.7 degrees.
   * - E3
     - The ``osc`` bench runs at eight mismatch samples, but THD and amplitude were held only at the corners, so
       an offset-driven harmonic or a low-excess sample would pass unseen.
     - minor
     - Rows of the project's own on THD and amplitude of both outputs at the eight samples; they cost no run.
     - ``osc`` rows thd_i_mc, thd_q_mc, amp_i_mc, amp_q_mc (CI).
   * - E4
     - The block decks in ``benches/unit/`` were typed out per corner and named the kit's path, so none could run
       at a crossing.
     - minor
     - One deck a block, fed its corner, models and temperature by signoff; a configuration outside
       ``signoff/`` holds the crossings.
     - ``make crossings`` (outside CI), recorded in the project's crossings document.
   * - E5
     - With 0.72 pF to the OTA and 3.4 pF to VDD the QFG gate follows 0.15 of the OTA swing, so the NMOS carries
       most of the signal and the stage works in class A; THD at ff_cold came from the copies nearing cut-off.
     - note
     - None required by a row. The datasheet states the stage's quiescent and peak currents and the PMOS's share,
       from the ``stage`` bench (device currents of conveyor 1 in the oscillating macro). A coupling that keeps the
       PMOS both ripple-free and driven is the path to the 0.3 % stretch row; it is not built.
     - ``stage`` bench (``make datasheet-runs``, outside CI, schematic, 2026-12-25): quiescent current of XMNO /
       XMPO 2.67 to 3.26 / 2.61 to 3.20 uA over the four corners, peak out of X 1.14 to 1.68 uA (ff_cold), each
       device's least current 1.42 uA or more, the PMOS's share of the swing 11.4 to 12.7 %. The stage is in class
       A at every corner.
   * - E6
     - VDD ramps from 0 in 1 ms with EN tied to it through 1 kOhm. The timer charged as soon as the bias woke and
       HOLD fell while the supply still rose, so the QFG gates kept 0.15 of the rest of the step: 31.8 kHz with
       THD of 23.9 and 44.5 % at ss_cold, 187 and 228 uW at tt and ff_cold against 139 and 152 uW.
     - serious
     - The sequencer senses the supply's rise: a MIM from VDD into a diode whose copy, 60 times wider, holds
       the timing capacitor empty while VDD rises faster than about 100 V/s; HOLD falls 0.6 to 0.9 ms after the
       ramp ends, so the QFG gates are reset at the settled supply. Ramps slower than about 15 ms still escape
       (a 30 ms ramp at ss_cold leaves 12 mV on the QFG gates); a QFG reset that follows the supply is not built.
     - ``poweron`` rows poweron_* at every corner (CI). Schematic, 2026-12-25: 139.0 uW at tt, start-up 0.82 to
       1.29 ms from the end of the ramp, steady figures equal to osc's within 0.6 uW and 0.004 %. A 10 ms ramp at
       ss_cold and ss_hot, outside CI: start-up 0.91 and 0.98 ms, figures equal to osc's.
   * - E7
     - The ripple bench held a clean and a rippled macro, each with its own mismatch draw; at the eight tt
       samples their carriers differed by up to 900 Hz and the difference read -1 to -48 dBc. The rippled
       output alone read down to -49.1 dBc, its worst line at 60 kHz, where the tank lifts any current injected
       at nodes A and B.
     - serious
     - One macro run twice in one deck, clean and then rippled, the clean run aligned onto the rippled carrier
       (the square pulls f0 by tens of ppm). At the path: the copies' PMOS gates lag with their NMOS gates, so
       the supply ripple the OTA cancels at X reaches both halves of each copy together (60 kHz transadmittance
       0.134 to 0.012 uS at tt, schematic). ``psr`` is held over the square's lines from 20 to 180 kHz.
     - ``ripple`` rows at every corner and ``psr`` row ripple_gm at eight samples (CI); ``make ripple-mc``
       outside CI, both conveyors extracted: rows ripple_spur_i_mc and ripple_spur_q_mc met at all eight samples,
       worst -52.0 dBc (IOUT_I, sample 5), best -61.5 dBc (run of 2026-12-25 on commit aae39b8; the run before
       the coarse-step and Miller changes gave -50.8 dBc at its worst).
   * - E1
     - At the trimmed code the T1 codes that meet amplitude and THD on both outputs spanned one or two, and none
       at ff, 1.6 V, 85 C with low passives: the small-signal excess ran from 1.3 % at T2 = 00 to 8.9 % at T2 = 11,
       the amplitude rose 25 % and more per T1 step, and at T2 = 00 node A swings 1.56 times the output with IOUT_I
       the smaller of the two outputs.
     - serious
     - Three steps. A stiffer limiter (G_L R2 from 9.2 to 13.8 %); R1 a share of each R2 branch of its own; then a
       coarse step that scales R2 and R3 together (R2 = R3 at T3 = 01100 on every T2, rows F1 to F3), with R1's
       shares set again (0.873, 0.860, 0.853, 0.847) and a T1 step of 0.68 % of delta. The excess at the trimmed
       code is now 2.9 to 4.4 % on every crossing (extracted). Left: two codes at ff, 1.6 V, 85 C with low
       passives, where THD rises with amplitude (1.09 % at 392 mVpp); listed in ``signoff/pending``.
     - ``make crossings`` (outside CI) on commit aae39b8, both conveyors extracted, recorded in the project's
       crossings document: windows of 3 to 7 codes at six crossings, 2 codes (T1 = 3, 4) at ff, 1.6 V, 85 C with
       low passives. Earlier runs: none at that crossing with R2 alone carrying the coarse trim.
   * - F1
     - The first cut of the coarse step put three changeover segments (series and bypass switch, W = 80 um PMOS)
       above R3's fine segments. Each conducting switch adds about 250 fF of gate capacitance at a fraction of
       X2's swing, and the quadrature current it draws at X2 reaches node A as a loss: 0.96 to 1.21 % of excess
       at the default code (0.19 % before), up to 2.3 % on the T3 code at T2 = 00, more than R1's per-branch
       shares can hold. At ss_hot the default excess would fall from 2.4 to about 1.5 %.
     - serious
     - The coarse part is a tapped string from X2 with one switch a tap onto the top of the fine segments, one-hot
       on T2, so six switches conduct at every code and the tap switch sits low in the swing. R1's shares and the
       default T1 were set again with the margin bench on the finished array.
     - ``margin`` bench outside CI, 2026-12-25, schematic: excess at the default code 2.62 % at tt (2.88 % before
       the change); at the trimmed code of each sign-off corner and crossing 2.57 to 3.45 %. ``osc`` rows at every
       corner and at eight samples (CI).
   * - F2
     - Away from T2 = 01 the fine array no longer meets the specification's sentence on R3: at T2 = 00 its reach is
       +11.7 / -12.8 %, and its step at T3 = 0 is 1.65 % at T2 = 10 and 2.06 % at T2 = 11. The locked R3 rows
       measure T2 = 01 only.
     - minor
     - The production trim keeps to codes where R3 is at least 36 Ru (T2 = 10 with T3 >= 7, T2 = 11 with T3 >= 13),
       which still covers 0.70 to 1.34 times the default frequency, and the model prints reach and step on each
       T2.
     - ``trim`` bench (CI): its search keeps to those codes (``tests/test_trim.py``), and ss_cold trims to T2 = 10,
       T3 = 7, the lowest allowed. ``model`` bench (CI run of 2026-12-25 on commit 0e46766): R3's reach
       +11.8 / -12.8 % on T2 = 00, step 1.67 % on T2 = 10 and 2.09 % on T2 = 11 at tt, each from the simulated array.
   * - F3
     - With T2 pins on R3, the model bench's R3 deck and the block deck instantiated R3 with the old pin count,
       so ngspice would stop and the R3 rows fail at every corner.
     - minor
     - Both decks tie T2 = 01.
     - ``model`` rows r3_down, r3_up, r3_step at every corner (CI); ``tests/test_arrays.py``.
   * - G1
     - The Monte Carlo's tester was kinder than the trim: where the model found no T1 it took T1 = 7, it never
       counted its runs against the trim's eight, and it read frequency without the counter's count, so its share
       trimmed within 1 % was 100 % by construction.
     - serious
     - The tester follows the trim step for step (the counter's +-1 count drawn on every reading, the run count, the
       walk onward, T1 up and down), and a part the trim would stop on is a reject with its reason.
     - ``tests/test_montecarlo.py``; ``trim`` at tt (CI run of 2026-12-25 on commit 0e46766): 1.2 % of 1000 parts
       rejected (10 needing more than eight runs, 2 not holding at T1 = 7), 98.8 % trimmed within 1 %.
   * - G2
     - The model's THD counts the limiter's harmonics at node A alone, while the measured THD is mostly the
       copies' second harmonic (design notes, Macro), so the yield's THD share read too well.
     - serious
     - The yield scales the model's THD of each output to the THD that the trim measured on transistors at its
       kept code, and says so. The copies' own distortion is not modelled.
     - ``trim`` at tt (CI run on commit 0e46766): THD scaled by 1.55 (I) and 1.81 (Q); 92.4 % of parts at 1 % or
       less over the range, the misses being parts with the limiter's current 2 to 3 sigma high (over 400 mVpp).
   * - G3
     - A check run's figures come from its last 0.5 ms, so a part settling between about 0.8 and 2 ms is turned
       away though the specification allows 2 ms, and T1 rises further than it needs.
     - minor
     - The model's choice of T1 applies the 2 ms; a check requires the explicit start-up within 2 ms as well, and
       the rows say that the run keeps only a part settled by about 0.8 ms.
     - ``tests/test_trim.py``; ``trim`` at every corner (CI): start-up 0.07 to 0.33 ms at the kept codes.
   * - G4
     - R3 on T2 other than 01 is derived from its tap's offset, not simulated, and nothing checked the sum.
     - minor
     - Each other tap is also simulated at T3 = 11111 and a derived value more than 0.1 % away fails the block
       decks (left out at mismatch samples, where each instance draws apart).
     - ``tests/test_blocks.py``; ``model`` and ``trim`` benches at every corner (CI).
   * - G5
     - CI took 187 CPU-minutes with the model and the trim in it, against 150.
     - minor
     - A 200 ns step for the macro's transients (figures within 0.05 % in frequency and 0.001 % in THD of the
       100 ns runs), the corner's own condition built once, and a lower T1 run only where the model lets it hold.
     - ``.ci/run`` on a clean clone of commit 0e46766: see the Results section of the README.
   * - H1
     - Amplitudes, ripple rows and powered-down current held only under conditions left unnamed: a load
       following the corner, the default code, four corners.
     - minor
     - Each now names its condition and what it leaves out.
     - Documents only; nothing simulated.
