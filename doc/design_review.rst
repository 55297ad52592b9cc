Design review
=============

The plan was reviewed before design work, and each fault found (DR-1 to DR-10) was fixed in the plan. A second reading of the plan added SR-1, and the first sign-off run added R-1. The review of the first landing found LR-1 to LR-6, and the crossed corners were run once outside CI. The review of the second and third landings found SL-1 to SL-7, which have their own table below. The table gives, for each case, the fix, the test or run that covers it, what that run showed, and what is still open.

"Run e3ffad7" is the signoff run of commit e3ffad7 (``make signoff``, which runs ``signoff run`` on signoff/pegarx.toml and signoff/lna_core.toml), and "run d429eb7" the one of commit d429eb7, whose circuits e3ffad7 keeps. The commits between them added the model bench and the trim's verify step, which moved the trimmed codes at tt and fast_cold. The first table keeps the figures of the runs it names, which are older circuits. The datasheet holds the per-corner figures of run bc67ac0, on the circuits of the SL section below. Every transient and every LNA row uses lna_core as extracted from its layout (capacitance only) with the schematic mixer, IF buffer and bias block, although signoff labels the pegarx rows "on the schematic" because their benches hold schematic cells. The other runs named below were made with the ``make`` targets on the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 20 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result and what is open
   * - DR-1
     - The trim range covers less than the process spread of gain at 27 C, so the code pins at 0 or 15 and the residual stays large.
     - high
     - The LNA networks are tuned so that every process peaks near 60.5 GHz, which cut the spread at one code from 7.2 to about 2 dB. The mirror references expand the DAC current, which runs from 0.57 to 1 of full scale. The trim target is 16 dB of conversion gain, near the middle of the window that every corner and sample reaches with codes 1 to 14.
     - conversion bench at four corners and psrr bench at eight samples, run e3ffad7
     - Codes 5 (tt), 11 (slow_cold, slow_hot), 6 (fast_cold), and 3 to 9 over the samples. Gain at code 8 is 17.19, 14.67, 15.20 and 15.00 dB, trimmed 15.94, 15.45, 16.07 and 14.37 dB, a spread of 2.52 dB before and 1.69 dB after trim. The largest LNA step is 0.77 dB at a corner and 0.82 dB over the samples (LNA runs on the extracted core at 27 C). Nothing open at the specification's corners. The crossed corners pin the code (CC below).
   * - DR-2
     - slow_cold and slow_hot share one code, and the HBT stages lose gain from -20 to 85 C.
     - high
     - The LNA's own drift is 3.45 dB at one code (LNA runs on the extracted core, ss, 1.71 V). The mixer's rhigh degeneration and rsil loads and the buffer's three-fifths rhigh degeneration raise the mixer and buffer by 3.95 dB from slow_cold to slow_hot. No self-biased current source.
     - conversion bench at slow_cold and slow_hot, runs d429eb7 and e3ffad7; mixer block bench at slow_cold and slow_hot (``make blocks CORNER=...``)
     - Both trim to code 11. Gain 15.45 dB at slow_cold and 16.07 dB at slow_hot, a drift of -0.62 dB against the 1.6 dB budget. Nothing open.
   * - DR-3
     - Judged at the worst of 16 codes, LNA S21 at slow_hot falls to about 13 dB.
     - high
     - S21, S11 and noise figure are judged at the trimmed code and mu at every code.
     - lna bench at four corners, run d429eb7
     - S21 at the trimmed code is 19.38 dB at slow_hot and 19.88 to 22.59 dB elsewhere. mu over all codes is at least 1.301 (fast_cold). Nothing open.
   * - DR-4
     - mu can never exceed 1/\|S22\|, and a DC-blocked output is nearly open at 1 GHz.
     - high
     - rf_out sees 50 Ω of rsil through the port-side shunt coil below 10 GHz and near 110 GHz, bypassed in band by a trap.
     - lna bench at four corners, run d429eb7; planted fault lna_output_damping_bypassed
     - \|S22\| over all codes is at most 0.145, 0.194 and 0.497 at 1, 10 and 110 GHz. With the shunt coil returned straight to gnd (the planted fault) \|S22\| at 1 GHz rises to 0.988 and mu falls to 1.012 at every corner. Nothing open.
   * - DR-5
     - A cascode base set by a current times rsil puts the upper device over 1.6 V at fast_cold and 1.89 V.
     - high
     - vcas and vlo are VBE multipliers fed by single wide pMOS sources. The cascode multiplier's upper arm is rhigh and rppd in series, and a collector resistor holds the multiplier device itself at 1.39 V.
     - conversion bench at vdd = 1.89 at four corners, run d429eb7; ``make op-table`` (table below)
     - Largest VCE in the transient 1.416, 1.474, 1.387 and 1.455 V (tt, slow_cold, slow_hot, fast_cold). At the operating point every VCE lies from 0.472 to 1.452 V, and the least bias-output VDS is 0.258 V (ib_lo, slow_cold), 0.1 V above its VDS(sat). Nothing open.
   * - DR-6
     - ngspice puts the 50 Ω source at the corner's temperature, so the noise figure reads low when hot.
     - high
     - The noise figure is referred to a 290 K source in the measurement.
     - pytest ``test_pad_at_85c_refers_to_290k``; lna bench at slow_hot, run d429eb7
     - The matched 3 dB pad at 85 C gives 3.493 dB. LNA noise figure 4.62 dB at slow_hot on the extracted core. Nothing open.
   * - DR-7
     - A model that multiplies 50 Ω gains misses the LNA-to-mixer mismatch by up to 0.9 dB.
     - medium
     - The model uses the complex LNA S22 and mixer input reflection.
     - pytest ``test_mismatch_at_minus_10_db_each_side`` and ``test_mismatch_uses_the_product_not_its_conjugate``; model bench at four corners, run e3ffad7
     - The cascade gives +0.92 and -0.83 dB at -10 dB on each side. The mixer's input reflection with the LO running is 0.075 to 0.175, so the mismatch term is only 0.1 to 0.3 dB, and the model agrees with the transistors within 0.094 dB at codes 0, 8 and 15 at every corner (fast_cold worst). Nothing open.
   * - DR-8
     - Extraction gives capacitance only, so inductance in the cascode base bypass or ground return is not seen by the mu row.
     - medium
     - The cascode base is bypassed within 3 µm of every cascode base, every RF return leaves the core through a port and a line of its drawn length, and half of each bypass returns to the stage's own decoupled supply.
     - lna bench, run d429eb7 (rows lna_mu_lines2x and lna_stage_mu_lines2x)
     - With every line doubled, mu is at least 1.285 and each stage's mu at least 1.029 (fast_cold). Nothing open.
   * - DR-9
     - The supply-rejection transient may near the bench time-out.
     - medium
     - Every transient starts at the temperatures that the LO sets, the supply-rejection run uses 0.8 ps and reltol 1e-3 from a recorded comparison, and no bench repeats a run.
     - CPU times of run e3ffad7 (LR-6 below)
     - A conversion point takes 57 to 110 s of CPU, a psrr point 204 to 371 s and a model point 255 to 514 s. The whole signoff run took 90 CPU minutes. Nothing open.
   * - DR-10
     - A 3 mA second stage and a 6 mA buffer tail put input P1dB near -24 dBm.
     - low
     - The buffer tail runs at 10.85 mA and the mixer takes +2 to +4 dBm at its input. The second LNA stage runs at 3.6 to 4.3 mA at the trimmed codes, set by the trim range.
     - model bench at four corners, run e3ffad7 (stretch row input_p1db); ``make compression CORNER=tt,slow_cold`` on the same circuits
     - Input P1dB from the model -22.1 (tt, code 5), -25.0 (slow_cold, code 11), -21.9 (slow_hot) and -19.3 dBm (fast_cold, code 6), against the -20 dBm stretch limit and the -18 dBm aim. On transistors (``make compression`` on the circuits of commit da6c042, whose windows open after 2 ns) the receiver gives -21.4 dBm at tt and -24.8 dBm at slow_cold, 0.7 and 0.2 dB above the model. The mixer and buffer lose 1 dB near +2 to +5 dBm at their input. Open: the LNA's second stage compresses first, worst at slow_cold where it has the least headroom and the trim runs it at code 11. A stretch row gates nothing, and the miss is listed in signoff/pending.
   * - SR-1
     - mu at the outer ports can pass while the LNA oscillates between its stages, because mu proves stability only without unstable internal poles.
     - high
     - lna.sp holds lna_split, cut at the interstage DC block, and the lna bench requires each biased stage's own mu to exceed 1 from 1 to 110 GHz at every code, with the lines as drawn and doubled.
     - lna bench at four corners, run d429eb7 (rows lna_stage_mu and lna_stage_mu_lines2x)
     - Least stage mu 1.039 (fast_cold, stage 1 near 110 GHz), 1.029 with every line doubled. Nothing open, though the margin at fast_cold is thin.
   * - R-1
     - With fixed-seed mismatch, supply ripple reached the IF differentially, 23.1 dB at tt sample 1.
     - high
     - The windows open after settling (LR-3), and the buffer pair is two instances a side.
     - psrr bench at eight samples, run e3ffad7
     - 44.2 dB at worst (tt sample 5), 44.1 dB at worst over the corners (fast_cold, code 6). IF offset at most 7.77 mV over the samples, against the 10 mV budget. Nothing open.
   * - LR-1
     - The trim range is short of the process spread, the code pins at 15 and 0, and a tt sample one sigma low would land near 12.6 dB at slow_hot.
     - high
     - As DR-1, with the target at 16 dB.
     - conversion bench at four corners and psrr bench at eight samples, run e3ffad7 (row trim_in_range)
     - Every corner and sample trims to 3 to 11. Gain at least 14.37 dB at every corner, spread 1.69 dB after trim and 2.52 dB before. Nothing open.
   * - LR-2
     - The cascode-base bypass and supply decoupling return to the core's own gnd, which extraction keeps ideal.
     - high
     - Every return leaves lna_core through a port (rk1, rk2, rd1, rd2, rr, rt) and reaches gnd in lna.sp through a line of the drawn length that layout/lna_core.py prints (0.3 to 17.1 µm). The emitter lines add 7.0 and 9.8 µm of drawn length to their 10 µm estimates.
     - lna bench at four corners, run d429eb7; signoff/lna_core.toml, run d429eb7
     - mu 1.301 and stage mu 1.039 as drawn, 1.285 and 1.029 with every line doubled. lna_core passes DRC and LVS, and its own row (mu with bench bias) gives 1.301 to 1.314. Nothing open.
   * - LR-3
     - The Fourier windows open inside the npn13G2 self-heating transient.
     - high
     - A first 3 ns run with the LO starts the circuit from the operating point, each npn13G2's temperature is fitted as a first-order rise, and every later run starts with the moved devices held at their final temperatures. Gain windows open 2 ns after the start and the supply-rejection window 15 ns after it.
     - ``make psrr-residual`` against the psrr bench at tt samples 1 and 2; ``make settle-check``
     - At tt sample 1 the run with the tones at zero holds 0.207, 0.116 and 0.034 µV at 10, 50 and 200 MHz, against 3.47, 8.43 and 6.42 µV with the tones on, 24.5 dB and more below. The conversion gain at tt is 16.393 dB from the pre-heated start against 16.394 dB in a window 38 ns after a cold start. Nothing open.
   * - LR-4
     - The mixer input threw away 16 dB ahead of its transconductor, so the mixer and buffer reached about 23 dB of noise figure.
     - medium
     - A reactive match feeds a common-base transconductor through its series degeneration, with nothing ahead of it, and the excess gain is taken out in the loads and the buffer.
     - model bench at four corners, run e3ffad7 (an estimate from .noise with the switches held at 17 LO phases, fed by the bias block, and the receiver by cascade)
     - Mixer and buffer 17.6 (tt), 19.2 (slow_cold), 18.5 (slow_hot) and 17.5 dB (fast_cold) double sideband, against the 18 dB aim. With the LNA's noise figure and available gain at the trimmed code, the receiver is 4.26, 3.95, 5.70 and 3.33 dB double sideband, against the 9 dB stretch limit and the 7.5 dB aim at slow_hot, and 6.9, 6.9, 8.7 and 5.8 dB single sideband. Open: the mixer is 1.2 dB over its aim at slow_cold and 0.5 dB at slow_hot, which the receiver figure absorbs, and the input P1dB (DR-10).
   * - LR-5
     - The trim's residual is an interpolation, not a measurement.
     - medium
     - The production trim measures the picked code once more and steps one code toward the target when the measured residual exceeds half the interpolated step, keeping whichever of the two measures nearer. It reports the code, both residuals, and the temperature and supply of its runs.
     - pytest ``test_verify_*`` and ``test_search_*`` (tests/test_trim.py); conversion bench at four corners, run e3ffad7; ``make trim``
     - tt moved from code 6 (interpolated +0.18 dB, measured +0.39 dB) to 5 (measured -0.06 dB), fast_cold from 7 to 6 (+0.02 dB), and slow measured +0.16 dB at code 11. Every measured residual is within 0.16 dB. Nothing open.
   * - LR-6
     - The whole signoff run took 255 CPU minutes.
     - high
     - Pre-heated starts, 2 ns of settling for gain windows, the supply-rejection tolerance from a recorded comparison, no repeated runs, Nx 5 and Nx 8 devices in the core, and a bias block of 22 PSP devices.
     - ``make signoff`` of commit e3ffad7 on 8 cores
     - See CPU time below. Nothing open.
   * - CC
     - At corners that cross the specification's, a block may stop working or miss a row.
     - high
     - Run each of the receiver's benches once at ff, 85 C and 1.71 V, and with the npn13G2 corner opposite the resistor and capacitor corners (``make crossed``). ss at -20 C and 1.71 V is the locked corner slow_cold.
     - ``make crossed`` on the circuits of run d429eb7
     - Every LNA row holds at the three crossed corners (mu at least 1.306, stage mu with lines doubled at least 1.021, S21 at least 17.44 dB, noise figure at most 4.57 dB), supply rejection and conversion gain hold (gain 14.70 to 17.49 dB). The largest VCE is 1.575 V with hbt bcs and res and cap wcs. Open: the trim pins at code 15 with hbt wcs against res and cap bcs (residual -1.27 dB) and at code 0 with the reverse (+2.75 dB), listed in signoff/pending.

Drive, band and pad (SL-1 to SL-7)
----------------------------------

The review of the second and third landings found that the rows passed under narrower conditions than the receiver sees: one RF frequency, one small input and no pad. "Run bc67ac0" is the signoff run of commit bc67ac0 (``make signoff``), on the circuits that this section describes. Every bench that drives rf_in holds the SoC's 30 fF RF pad from rf_in to gnd. SL-1, SL-2 and SL-6 concern the drawn core and its stability sweep, and are open until the next piece of work.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 20 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result and what is open
   * - SL-1
     - Each cascode collector leaves its bar through one Metal1 strip far narrower than the kit's current density allows at the stage current, and the junction straps and pad stacks are over too.
     - high
     - Not built yet.
     - None yet. signoff checks no current density.
     - Open, listed in signoff/pending (drawn_core_current_density).
   * - SL-2
     - The bypass, decoupling and damping returns reach an ideal gnd through short lines, and no drawn ground plane joins them, so the shared return paths are in no model.
     - high
     - Not built yet.
     - None yet.
     - Open, listed in signoff/pending (drawn_core_ground).
   * - SL-3
     - Under drive the stage-2 cascode broke the VCE limit (2.80 and 3.29 V at -20 dBm, slow_cold and fast_cold, 1.89 V) and saturated at the bottom of its swing, which also set the input P1dB.
     - high
     - Gain moved from the LNA to the mixer and buffer. The stage-2 collector sees about 75 to 110 Ω across the band (38 fF output arm, 140.7 pH load coil), its supply resistor drops 0.2 V, and it runs at 5.6 mA at code 8. The mixer's bled tail and 340 Ω loads and the buffer's pMOS load sources give about 4 dB more gain and output.
     - project row vce_max_drive (conversion bench at 1.89 V with -20 dBm at rf_in at 57.5, 60.5 and 63.5 GHz, largest VCE of every npn13G2 over each whole transient), run bc67ac0; model row input_p1db; ``make compression CORNER=tt,slow_cold``
     - Largest VCE under drive 1.431 (tt), 1.458 (slow_cold), 1.335 (slow_hot) and 1.508 V (fast_cold), each at the LNA's xq4 and 57.5 GHz. Input P1dB from the model -17.74 (tt, code 6), -18.41 (slow_cold, code 9), -17.59 (slow_hot) and -15.84 dBm (fast_cold, code 6), against the -20 dBm stretch limit and the -18 dBm aim, which slow_cold misses by 0.41 dB. On transistors (``make compression CORNER=tt,slow_cold`` at commit bc67ac0) the receiver gives -17.81 dBm at tt and -18.54 dBm at slow_cold, within 0.13 dB of the model. Nothing open.
   * - SL-4
     - Across the band the conversion gain fell to 11.66 dB at 58 GHz at fast_cold, and the LNA's tilt reversed between the fast and slow corners.
     - high
     - Lower-Q LNA networks centred for every process, and a two-section mixer input match whose reflection with the LO running stays at 0.068 or less, because the new LNA's output is not matched to 50 Ω. The trim target is 16.5 dB, so that slow_hot, which shares the ss code, keeps its LNA above 15 dB across the band.
     - project rows conversion_gain_band (after trim at 57.5, 60.5 and 63.5 GHz, LO 0.5 GHz below) and lna_s21_band (least S21 from 57 to 64 GHz at the trimmed code), stretch row band_ripple, run bc67ac0
     - Least gain in band 15.79 (tt), 15.68 (slow_cold), 15.56 (slow_hot) and 15.53 dB (fast_cold), ripple 1.03, 0.55, 0.46 and 0.87 dB against the 2 dB aim. Least LNA S21 from 57 to 64 GHz 16.36, 17.48, 15.50 and 17.61 dB. slow_hot has 0.5 dB of margin. Nothing open.
   * - SL-5
     - rf_in had no pad and no ESD path, and a pad of 20 fF took the band-worst S11 at fast_cold to -7.0 dB.
     - medium
     - 30 fF from rf_in to gnd in every bench that drives rf_in. A 168.8 pH shunt coil inside the input match resonates the pad and returns rf_in to gnd, so a discharge never crosses the input block into the stage-1 bases. The input match was retuned with the pad in place.
     - lna bench at four corners, run bc67ac0 (rows input_s11, lna_nf, lna_mu and the project's mu rows)
     - S11 from 57 to 64 GHz at most -11.20 dB (fast_cold), noise figure at most 4.94 dB (slow_hot), mu at least 1.409 at every code, 1.374 with every line doubled, each stage's mu at least 1.054 and 1.043 with every line doubled (fast_cold). Nothing open.
   * - SL-6
     - Stage-1 mu at fast_cold was still falling at 110 GHz, where the sweep stops.
     - medium
     - Not built yet. The project rows keep 1 to 110 GHz.
     - A scratch sweep to 200 GHz on the circuits of commit 68ad06d (not a bench)
     - Each stage's mu at fast_cold read 1.036 to 200 GHz, 1.030 with every line doubled. Open, listed in signoff/pending (stage_mu_to_200ghz).
   * - SL-7
     - CI's CPU is not stable across this project's machines, and the supply-rejection window was 47 of the 99.5 CPU minutes.
     - high
     - The supply-rejection bench fits its three tones over 80 ns instead of whole periods over 100 ns (design notes, Benches), the gain transients open their window 1 ns after the start at 0.5 ps, the production trim runs once for each circuit and process in a signoff run, the buffer's tails are one device a half, and the planted mixer fault is judged at tt alone.
     - CPU of run bc67ac0 and of ``bash .ci/run`` in a fresh clone (table below)
     - Open. Run bc67ac0 took 133.3 CPU minutes and 23 min 34 s on 8 cores, and ``bash .ci/run`` of commit c992d06 in a fresh clone with an empty HOME 140.7 CPU minutes and 26 min 40 s, against 90 CPU minutes and 25 minutes. The supply-rejection bench took 74.5 of them. Each of its twelve points holds an 85 ns transient at 0.8 ps (280 to 383 s of CPU), which costs about 0.8 ms an iteration at three to four iterations a time point, and neither a larger step (11 % less at 1.0 ps) nor fewer quiet npn13G2 instances moves that much (design notes, Benches). Meeting the budget needs a shorter supply-rejection transient than the comparison supports or fewer PSP devices evaluated at every iteration. Listed in signoff/pending (ci_budget).

CPU time for SL-7
-----------------

CPU time of run bc67ac0 on an 8-core machine of this project, from ``bench_cpu_s`` of each point (the CPU of every ngspice run of that point) and from ``time`` around ``make signoff``. Run bc67ac0 judged the planted mixer fault at tt alone, which took 114 s. The fault is now judged by the band row at four corners, which took 352 s of wall time in the CI of commit c992d06. In that CI the benches took 17.7 (conversion), 5.6 (lna), 74.6 (psrr) and 29.1 CPU minutes (model).

.. list-table::
   :header-rows: 1

   * - Part
     - Points
     - CPU each (s)
     - CPU in all (min)
   * - conversion bench
     - 8
     - 88 to 254
     - 20.3
   * - lna bench
     - 4
     - 29 to 103
     - 5.5
   * - psrr bench
     - 12
     - 313 to 467
     - 74.5
   * - model bench
     - 4
     - 325 to 531
     - 28.6
   * - ``make signoff`` (layout and both configurations)
     -
     -
     - 133.3 (23 min 34 s on 8 cores)
   * - whole ``bash .ci/run`` in a fresh clone with an empty HOME
     -
     -
     - 140.7 (26 min 40 s on 8 cores), commit c992d06, SIGNOFF PASS on both configurations

The conversion points that took another point's trim took 87 to 168 s, and the three that made one 196 to 254 s. fast_cold runs twice, once as its own corner and once for the rows at 1.89 V, because its own supply is 1.89 V. A run makes eleven trims: one for each of ss, tt and ff and one for each mismatch sample.

CPU time for LR-6
-----------------

CPU time of run e3ffad7 on an 8-core machine, from ``bench_cpu_s`` of each point (the CPU of every ngspice run of that point) and from ``time`` around ``make signoff``. The first landing's run took 255 CPU minutes and 42 minutes on 8 cores, and run d429eb7 58.3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Part
     - Points
     - CPU each (s)
     - CPU in all (min)
   * - conversion bench
     - 8
     - 57 to 110
     - 10.5
   * - lna bench
     - 4
     - 43 to 63
     - 3.4
   * - psrr bench
     - 12
     - 204 to 371
     - 47.4
   * - model bench
     - 4
     - 255 to 514
     - 22.9
   * - planted mixer fault (conversion bench at four corners)
     - 4
     - not recorded
     - inside the total below (98 s of wall time)
   * - ``make signoff`` (layout and both configurations)
     -
     -
     - 89.9 (18 min 31 s on 8 cores)
   * - whole ``bash .ci/run`` of commit 71fe18d in a fresh clone with an empty HOME (pip, pytest, layout, both configurations)
     -
     -
     - 91.4 (18 min 14 s on 8 cores)

Commit 71fe18d still opened the model's LNA window after 1 ns. The 3 ns window of e3ffad7 raised the model bench from 16.8 CPU minutes (run da6c042) to 22.9, so the same CI now takes about 98 CPU minutes, and on a 2-core machine about 55 minutes, against the 120-minute limit.

LNA rows on the schematic and on the extracted core
---------------------------------------------------

The lna bench of run d429eb7 simulates the extracted core. The same bench run with ``signoff sim signoff/pegarx.toml lna --schematic`` on the same commit simulates cells/lna_core.sp, which carries no wire loads since the core was drawn, so the schematic LNA has about 2 dB less gain and trims to higher codes. Each figure is taken at the code that its own trim picks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code (schematic / extracted)
     - S21 at 60 GHz (dB)
     - S11, 57 to 64 GHz (dB)
     - Noise figure (dB)
     - mu, every code
     - Stage mu, every code
   * - tt
     - 11 / 6
     - 19.65 / 20.27
     - -15.41 / -11.59
     - 2.91 / 3.24
     - 1.307 / 1.309
     - 1.117 / 1.069
   * - slow_cold
     - 13 / 11
     - 21.63 / 22.59
     - -15.79 / -12.10
     - 2.93 / 3.09
     - 1.305 / 1.307
     - 1.124 / 1.101
   * - slow_hot
     - 13 / 11
     - 18.76 / 19.38
     - -15.98 / -12.89
     - 4.40 / 4.62
     - 1.313 / 1.314
     - 1.115 / 1.114
   * - fast_cold
     - 14 / 7
     - 18.68 / 19.88
     - -11.81 / -10.20
     - 1.95 / 2.17
     - 1.299 / 1.301
     - 1.096 / 1.039

Operating points for DR-5
-------------------------

``make op-table`` on the circuits of run d429eb7, at the trimmed code (7 at fast_cold, 11 at slow_cold), LO and RF at rest, with lna_core extracted. fast_cold runs at 1.89 V and slow_cold at 1.71 V. The extraction renames the parallel stage devices and references, which are named here by their place. The mixer, buffer and LNA stage 2 have changed since. The largest VCE of the current circuits, with and without drive, is in the SL-3 row and in the datasheet.

.. list-table::
   :header-rows: 1

   * - Device or bias output
     - Quantity
     - fast_cold (V)
     - slow_cold (V)
   * - buffer pair (xq5a, xq5b, xq6a, xq6b)
     - VCE
     - 0.826
     - 0.823
   * - LNA stage-1 inputs (x28, x29)
     - VCE
     - 0.656
     - 0.519
   * - LNA stage-2 inputs (x30, x31)
     - VCE
     - 0.663
     - 0.524
   * - LNA stage-1 references (x33 to x36)
     - VCE
     - 0.820
     - 0.839
   * - LNA stage-2 references (x37, x38)
     - VCE
     - 0.831
     - 0.852
   * - LNA stage-1 cascode (xq2)
     - VCE
     - 1.179
     - 1.100
   * - LNA stage-2 cascode (xq4)
     - VCE
     - 1.173
     - 1.093
   * - cascode multiplier (xqv)
     - VCE
     - 1.388
     - 1.257
   * - mixer transconductor (xmix.xq1)
     - VCE
     - 0.498
     - 0.472
   * - mixer switches (xmix.xq2, xq3)
     - VCE
     - 0.971
     - 0.759
   * - LO multiplier (xmix.xqlo)
     - VCE
     - 1.451
     - 1.452
   * - mixer reference (xmix.xqref)
     - VCE
     - 0.858
     - 0.874
   * - ib_lna1
     - VDS
     - 1.029
     - 0.813
   * - ib_lna2
     - VDS
     - 1.035
     - 0.825
   * - ib_cas
     - VDS
     - 0.363
     - 0.290
   * - ib_mix
     - VDS
     - 0.916
     - 0.706
   * - ib_lo
     - VDS
     - 0.439
     - 0.258
   * - ib_buf
     - VDS
     - 1.036
     - 0.726
