# Design notes

Each entry is a failure met while building Pegarx, with its cause and the fix that was kept.

## Measurement and tools

**Source resistor at the wrong temperature in .noise.** A resistor's instance parameter `temp` gave the noise of a resistor 27.15 K warmer than asked (temp=16.85 gave 317 K) in ngspice 45, while `dtemp` gave the right one. The noise figure is therefore referred to 290 K in the measurement (pegarx/noise.py) from the source's share at the circuit temperature, and no bench relies on `temp`.

**Noise parameters of small devices were extrapolated.** The first sizing tables fitted NFmin from source impedances of 10 to 100 ohm for every Nx, far from the optimum of an Nx 1 device (about 400 + j500 ohm), and gave 0.2 dB and an undefined Zopt. The source grid now scales as 4/Nx around the Nx 4 grid.

**A floating node in the sizing bench voided its operating point.** Two series capacitors in the source network left a node with no DC path, and the operating point settled at 5 uA instead of 2 mA without an error. The DC block is now the reactance capacitor itself.

## Bias block

**Supply ripple reached the outputs.** Output modulation rose from 0.08 % at DC to 0.34 % at 100 MHz, because the sinks' and switches' drain capacitance loads each pMOS diode node to gnd. Each pMOS gate line now has 20 kohm of rsil and 2 pF of cap_cmim to vcc, which brings it to 0.15 % at 100 MHz.

**Outputs sit 2.8 % low at slow_cold.** The sinks' drains sit at 0.59 V against the reference diode's 0.88 V. Doubling the pMOS fingers only moved the spread from -2.8/+0.8 % to -1.7/+1.6 % for twice the area, so it was not kept; the trim absorbs the offset at 27 C.

**Bench vectors were lost between analyses.** Vectors made with `let` after an `op` disappear at the next analysis, and a loop variable can't index a vector. The bias bench creates its result vectors before the first analysis and indexes them with `foreach` variables.

**`ac list` failed in ngspice 45.** The bias bench sweeps `ac lin 20 10meg 200meg` and picks the 10, 50 and 200 MHz points.

**A sweep of two points can hold one.** `ac lin 2 59e9 60e9` returned a single point in ngspice 45, because the last point fell past the stop frequency by rounding. Every reader of sweep data (pegarx/wrdata.py) checks the row count and the end frequencies, so a short sweep fails instead of passing.

**The bias block cost most of each transient's CPU.** The first DAC had seven offset cells and one switch per unit cell, 56 PSP devices in all. With one offset device, one switch per bit and each bit merged into one sink of the bit's width, the block has 22 PSP devices. The kit draws a sg13_hv device's mismatch from its own area, so a merged bit matches as its units would (code-step error rms 3.5 % merged against 4.7 % as units over eight samples).

**Wider low-compliance pMOS couple more supply ripple.** Doubling the finger width of the ib_cas and ib_lo mirrors, for 0.16 V of VDS(sat) at slow_cold, raised the 200 MHz ripple on ib_cas from 0.67 % to 1.21 % for 10 mV on vcc.

**A cell that uses a model subcircuit must carry it.** signoff refused the mixer because its schematic used the coil model without defining it, although the configuration's [spice] include holds it. The mixer now includes models/passives.sp itself, which ngspice reports as a redefinition and accepts.

## LNA

**Two elements with one name.** A line and a coil were both named xle1, and ngspice kept only one, so the input resistance fell to 13 Ω. Lines and coils now carry separate xw_ and xl_ prefixes.

**Gain did not follow the trim current.** The first design at 0.4 and 0.55 mA/Nx, conjugate matched, moved only +0.9 and −1.8 dB over the codes. The stages now run at 0.25 and 0.34 mA/Nx, and each mirror reference has an rsil emitter resistor, so the stage current grows faster than the pin current (+1.4 and −3.0 dB over the codes at tt).

**Gain peak off centre.** A first tuning put the gain peak at 50 GHz, so the capacitor corners widened the spread at 60 GHz. The networks were retuned against the slow and fast corners at 27 C, and the peak now sits at 57.5 GHz.

**A floating cut port.** DC-blocking both ports at the interstage cut left is2 with no DC path, and the operating point fell back to a transient one. Only the stage-1 side (is1) is DC-blocked in the stage bench.

**Cascode base inductance.** At fast_cold and code 15, 5 pH in series with the cascode base bypass lowers stage-1 mu to 1.02, and 7 pH to 0.95. Series base resistors and supply traps made it worse or cost gain. The bypass must abut the device in the layout, closer than the 10 µm of the plan.

**The bypass return through its own line was unstable.** With every RF return leaving the core through a port and a 10 µm line, stage-1 mu was 0.983 at fast_cold and code 15, and 0.708 with the lines doubled. Series base resistors (10 and 40 Ω), 5 Ω in series with the bypass or with the supply decoupling, and an R-C snubber on the collector all failed or cost up to 13 dB of gain. A smaller bypass (300 fF) helped stage 1 and made stage 2 unstable in band at 150 fF. Half of each bypass now returns to the stage's own decoupled supply node (vd1, vd2), so the loop from the cascode base through the collector load closes inside the core, and the other half returns through rk1 or rk2. Each stage's mu is at least 1.029 with every line doubled.

**The corners' gain peaks sat apart.** The first landing peaked at 56.5 GHz at tt and 53.5 GHz at ss, so at 60.5 GHz the slow process lost about 3 dB to detuning as well as to its fT, and the spread at one code was 7.2 dB from ss to ff. The networks were retuned so that every process peaks near 60.5 GHz, which cut the spread at equal current to 1.4 to 1.9 dB, with a Nelder-Mead search over the coils and capacitors whose objective held the slow_hot gain and noise figure, the spread, S11, S22, |S22| over frequency and mu.

**The cascode made most of the noise at slow_hot.** With 16 input devices the stage-1 cascode gave 30 % of the output noise through the capacitance at j1, more than the input devices. Ten input emitters at a higher density gave 0.34 dB less noise figure.

**The mirror expansion fell short of its hand formula.** The stage current grew only about half as fast in the exponent as Iref·Re/VT, and the ratio from code 0 to 15 saturated near 3.0 (stage 1) and 2.4 (stage 2), because the stage base current rises along its 1 kΩ feed while the reference's does not. The trim law was set from simulated currents, not by hand.

**Stage-2 VCE with RF.** At 1.89 V, fast_cold and the trimmed code, the stage-2 cascode reached 1.54 V with a 10 Ω supply resistor. 20 Ω gives 1.47 V, and the regrouped core reaches 1.45 V at slow_cold and 1.89 V.

**Grouping and extraction moved the tuning up.** The networks tuned for Nx 1 devices with estimated wire loads peaked at 62.5, 65.5 and 68.5 GHz (ss, tt, ff) once the stages were regrouped into Nx 5 and Nx 8 devices and extracted, and the trim window closed. The networks were retuned on the extracted core with the bias block and real codes.

**Fewer instances detune more with mismatch.** The kit draws each npn13G2 instance's area with a 10 % sigma, which scales its capacitances and detunes the networks. Over the eight tt samples the LNA gain moved by rms 0.55 dB with Nx 1 devices and 0.87 dB with three instances a stage. The grouping was kept because each instance costs a whole-receiver transient as much as a PSP device, and every sample still trims to codes 3 to 8.

**The lower cascode device lost headroom when hot.** vcas, 1.71 VBE of the multiplier, fell faster with temperature than the cascode's VBE, and the lower devices had 0.39 to 0.43 V at slow_hot. An upper arm of rppd alone made slow_cold worse, because rppd and rhigh move differently with the resistor corner. The upper arm is rhigh and rppd in series, which keeps the lower devices at 0.47 V or more from slow_cold to slow_hot. That raised the multiplier's own VCE to 1.53 V at fast_cold, so a 2.4 kΩ collector resistor holds it at 1.39 V.

**Mismatch samples follow the netlist order.** Adding one resistor to the core changed every sample's draws, because the kit draws mismatch in instance order. Samples are comparable only on one netlist.

**The stage-2 tank swung past both VCE limits.** In run e3ffad7 the stage-2 collector was a high-Q tank behind a 14 fF output arm, and with −20 dBm at rf_in and 1.89 V it swung from 0.46 to 3.39 V (slow_cold), so the cascode passed 1.6 V at the top and saturated at the bottom. The output arm is now 38 fF, which with the 140.7 pH load coil puts about 75 to 110 Ω on the collector across the band and the corners, and the LNA gives about 17.5 dB instead of 19.4 to 22.6 dB. The mixer and buffer took the gain back (Mixer, balun and buffer, below).

**A larger supply drop saturated stage 2 at low supply.** A 20 Ω stage-2 supply resistor left the cascode's DC VCE near 1.3 V at 1.89 V. Raising the drop far enough to hold the drive peak under 1.5 V saturated the collector at the bottom of the swing near −15 dBm at 1.71 V. The resistor is 37 Ω (0.2 V at code 8), with 35 Ω in stage 1.

**Stage 2 ran out of current before the mixer did.** At 4.3 mA the stage could not carry the current that the lower load line needs at −15 dBm at slow_cold, so its gain into the mixer fell by more than 1 dB there. The stage runs at 5.6 mA at code 8 (0.35 mA/Nx on the input pair), and the LNA's gain into the mixer now falls 1 dB near −15 dBm.

**The trim lost range with the new gain plan.** With two stage-2 references and 160 Ω, the stage current grew 2.4 times from code 0 to 15 and S21 moved about 4.2 dB at tt. Four Nx 1 references over 320 Ω expand the mirror more, 3.0 times, and give 5.2 dB. The 320 Ω rsil is drawn 0.5 µm wide so that it fits beside the references without a spacing error.

**A higher vcas stressed its own multiplier.** vcas was raised from 1.83 to 1.86 VBE so that the lower devices keep 0.45 V at slow_hot up to code 15. That put the multiplier device near its limit at fast_cold and 1.89 V, so its collector resistor went from 2.4 to 2.8 kΩ, which holds it at 1.40 V.

**rf_in had no DC path and no pad.** The input reached gnd only through the 737 fF input block and the stage-1 bases, and 20 fF of pad took the band-worst S11 at fast_cold from −10.3 to −7.0 dB (design review, SL-5). A 168.8 pH shunt coil on rf_in now resonates the SoC's 30 fF pad and carries a discharge to gnd. The base coil, the input block (700 fF) and the emitter coil were retuned with the pad in every bench.

## Layout

**Nx 1 arrays were slow and heavy.** The first drawing placed the kit's Nx 1 npn13G2 cell from sg13g2_pr.gds in arrays of 24 a stage. Its extraction held 39 npn13G2 instances, which made every whole-receiver transient about 74 % slower, and 40 to 45 fF on the base and emitter nets. The stages are drawn from the kit's npn13G2 PCell at Nx 5 and Nx 8, which signoff reads as one device of that Nx. The extraction holds 13 instances and 5 to 15 fF on those nets.

**Neighbouring npn13G2 cells broke Act.b and pSD.b.** Cells placed at 6.5 to 7.0 µm left their outer Activ and pSD rings 0.2 to 0.3 µm apart. Abutted or shared rings pass.

**TopVia1 enclosure and off-grid vias.** The script's via function enclosed TopVia1 by 0.1 µm where TopMetal1 needs 0.42 µm (408 errors), and centred via arrays landed on 2.5 nm (1,152 errors). It now encloses TopVia1 by 0.42 µm, and every coordinate is snapped to 5 nm.

**A split junction net.** Each row's input collectors were joined only to that row's cascode emitters, so j1 came out as four nets in LVS. A strap joins all rows.

**Series resistors in the wrong order.** The layout put rppd at the multiplier's base and rhigh at ib_cas, the schematic the other way. netgen does not merge series resistors of different kinds, so the schematic follows the layout.

**LVS refused the estimated wire loads.** A drawn block's schematic may hold no ideal element, so lna_core lost its estimated wire loads once drawn.

## Mixer, balun and buffer

**No LO at the switches.** The first balun model wound both secondary halves from their outer ends towards the centre tap, so lo_p and lo_n moved in phase and the LO difference was 0.26 µV. The second half now runs from the centre tap to s2, and a test (tests/test_passives.py) checks that the halves are in antiphase.

**Conversion gain 13 dB too high.** A conjugate match at 60 GHz multiplies the base voltage by the match Q, and resistive degeneration only adds capacitive reactance. The first mixer used a resistive 56 Ω shunt with a capacitive tap that put the base 16 dB below rf, which cost about 23 dB of double-sideband noise figure in the mixer and buffer. The common-base transconductor below replaced it.

**vlo too low.** At 1.55 VBE the multiplier gave 1.16 V and left the transconductor 0.35 V of VCE, because the multiplier device at 25 µA has 0.12 V less VBE than the switches. vlo is now about 1.84 VBE of its own device.

**Switches in saturation.** A matched, tuned balun gave 1.1 V of differential LO and forward-biased the switches' base-collector junctions by 0.6 V at slow_cold. 38 fF of tuning and 300 Ω of rsil damping across the secondary hold the LO at 0.52 to 0.62 V.

**Buffer gain 2.5 dB instead of 6 dB.** The npn13G2 emitter resistance adds about 9 Ω a side at Nx 4. The pair is Nx 8.

**Buffer compression at −3.5 dBm.** Its bases sat 0.17 V above its collectors. The mixer loads were raised so that the buffer's bases sit at most 0.12 V above its collectors.

**Buffer tail 9.4 mA instead of 10.** The diode sits at 0.92 V of VDS and the tail halves near 0.55 V, so DIBL costs about 7 %. The mirror ratio is 10.8.

**Gain drift with temperature.** With the first mixer and buffer the whole receiver lost 2.6 dB from −20 to 85 C at one code (ss, 1.71 V), because the LNA alone loses about 4.7 dB while the chain gained only 2.1 dB. The mixer now has an rsil input shunt, rhigh degeneration and rsil loads, and the chain rises 4.0 to 4.2 dB, which leaves −0.57 dB of drift at code 8. Three designs were rejected on the way. An all-rhigh mirror reference let the transconductor current fall 16 % when hot, an all-rppd reference left it 9 % low at slow, and rhigh degeneration in the buffer moved the gain at 27 C by ±1.4 dB with process because the fixed IF load dominates the buffer's load.

**A matched common-emitter transconductor could not take +2 dBm.** Output compression at −4 dBm with about −5 dB of mixer and buffer gain needs about +2 dBm available at the mixer input (+3 to +4 dBm at fast_cold). At 60 GHz the npn13G2's current gain is only about 4.4, so a matched common-emitter stage at 3 mA clips near −14 dBm of input, and an emitter coil large enough to lift its input resistance would need nanohenries. The transconductor is now common base: a reactive step-up match (28 fF series, 260 pH shunt coil) feeds the emitter through 238 Ω of rppd and rhigh, which set both the input resistance and the swing at compression. Nothing attenuates the signal ahead of the device. A capacitor from base to emitter, tried first to lower the current gain, sat outside the device's base and emitter resistance and acted as a tap (22 dB front-end noise figure).

**Fixed transconductor current and rsil loads.** The load drop reached 0.59 V at slow_hot and left the buffer tail at 0.29 V of VDS, at its knee. The transconductor's mirror now holds a nearly fixed 86 mV over an rsil in the emitter's DC path, so its current follows 1/rsil like the loads' conductance, and the drop stays within 0.35 to 0.46 V at every corner.

**Buffer offset.** With one Nx 8 instance a side, the buffer's VBE mismatch dominated the IF offset (−14 mV at tt sample 1 after settling). Each side is now two Nx 4 instances, the degeneration is 73 Ω, and the mixer loads drop less, so the worst of the eight samples is 7.8 mV in the receiver (run d429eb7).

**Held switches unbalanced the noise bench.** With one switch fully on, the DC-coupled buffer sat 0.8 V off balance with half of it off, and the IF-side noise read 2.5 times too low. A noiseless bench current between the mixer outputs restores the balanced operating point. Holding only the two switched states also missed the switching pair's noise at the LO crossings (40 % of the IF-side noise), so the estimate averages 17 held LO phases.

**OSDI noise totals by device were wrong.** The parent noise vector of a PSP device read ten times its parts. The noise estimate sums only the front-end devices, whose parents agree with their parts, and takes the IF side as the total less the front end.

**LO common-mode capacitors cost compression.** Capacitors from each balun secondary end to gnd hold the transconductor's VCE above 0.47 V at the LO crossings at fast_cold (it dips to 0.29 V without them, where no limit applies), but they moved the output P1dB at fast_cold from −3.2 to −3.9 dBm. The 38 fF across the secondary was kept.

**Transconductor VCE 0.42 V at slow_hot and fast_cold.** The rsil-only multiplier starved its device (3 µA at fast_cold) and its ratio did not move with temperature. Larger resistors with an rhigh share in the lower leg raise the ratio from 1.78 to 1.89 between −20 and 85 C.

**A resistor alone at the bled tail lost gain.** Feeding part of the transconductor's current from vcc through an rsil bleed lets the switches carry less and the loads rise to 340 Ω, but the resistor alone at the tail lost 0.6 dB at tt and compressed 0.6 dB at −1 dBm at fast_cold, because the tail capacitance takes the RF current that the switches drop at the LO crossings. A 220 pH coil with 200 fF to gnd now feeds the tail. An rppd bleed, tried later to flatten the load drop at slow_hot, took the switch current there from about 1.7 to 1.4 mA and moved the slow_hot input P1dB from +1.31 to +0.86 dBm, so the bleed stays rsil.

**Nx 4 switches loaded the LO tank.** They took the LO from 0.50 to 0.47 V at slow_cold and raised the noise. The switches are Nx 3.

**A vlo that rose with temperature cost the switches their VCE.** An rhigh share in the vlo multiplier raised its ratio to 1.88 VBE when hot and left the switches 0.08 V less VCE at slow_hot under the larger IF swing. The multiplier is all rsil and holds 1.70 VBE at every temperature.

**rhigh degeneration in the buffer broke the trim.** With four fifths of the buffer's degeneration in rhigh, which moves 25 % with the resistor corner, the mixer and buffer moved about 1.9 dB from ss to ff at 27 C and the LNA another 0.9 dB. Joined with the new LNA, the receiver read 13.09, 15.52 and 17.09 dB at code 4 (ss, tt, ff, 27 C, 1.8 V), so ss pinned at code 15 and ff trimmed to code 2. The degeneration is now 90 Ω of rppd at the least length, whose fixed heads carry about a third of the resistance, and the mixer's input resistance is two short rppd resistors. The buffer now reads 0.58 dB less at ss than at ff, which cancels the 0.56 dB that the mixer's rsil loads read more, and the receiver reads 14.87, 15.63 and 15.52 dB at code 4.

**The LNA's reflective output turned the mixer's match into gain spread.** The new LNA is not matched to 50 Ω at its output (|S22| about 0.61 to 0.68 in band), so a mixer input reflection of 0.07 to 0.18 with a phase that moved by more than 100 degrees between corners moved the conversion gain by up to about ±1 dB. The match is now two sections (56 fF series, 220 pH shunt, 357 pH series, 6 fF shunt), and the reflection with the LO running is at most 0.068 from 57.5 to 63.5 GHz at every corner.

**The mixer's shunt coil also sets the LNA's drive VCE.** A 211 pH shunt coil took the reflection from 0.065 to 0.045, but the LNA's stage-2 cascode then reached 1.509 V at fast_cold, 1.89 V and −20 dBm. That VCE follows the mixer's input impedance (1.53, 1.49 and 1.46 V for 200, 225 and 240 pH), so the coil stays at 220 pH (1.493 V).

**More transconductor current did not move compression.** 15 % more current with a larger bleed raised the slow_hot input P1dB by exactly the 0.22 dB of gain it lost, so the output 1 dB point stayed. Headroom sets it: at +2 dBm the switches reach 0.18 V of VCE and the buffer's tail 0.20 V of VDS against 0.22 V of VDS(sat). A 1440 µm pMOS source ran in triode and lost 0.4 dB, a 1000 µm tail cut the temperature rise by 0.12 dB, and rppd loads cost 0.55 dB of the rise, so none was kept.

**One tail device a half doubles its noise.** The first pass split each buffer tail half into four 180 µm devices, because the kit's gate resistance does not fall with the finger count (ng = 144 was worse than ng = 72). Every sg13_hv instance costs a receiver transient about as much as an npn13G2, so each half is again one 720 µm device. Its noise is 19 % of the IF-side noise at slow_cold, and the mixer and buffer stay at 17.45 dB double sideband or less.

**The trim hid the planted mixer fault at 60.5 GHz.** With the mixer's shunt coil entered as 22 pH, the trim ran tt to code 15 and the receiver still read 12.12 dB at 60.5 GHz, so the typical corner's gain row passed (fault run of commit bc67ac0 against gain_tt). The band points read 10.0 and 11.0 dB at 57.5 and 63.5 GHz there, and 5.0 to 8.1 dB in band at the other corners. The fault is now judged by the band row at every corner.

## Trim

**The trim range does not cover the process spread.** At 27 C and 1.8 V the conversion gain at one code is 3.2 dB below typical at ss and 2.4 dB above it at ff, nearly all from the npn13G2 corner (hbt wcs and bcs move the LNA by −3.1 and +3.2 dB, rsil and cap_cmim by 0.35 dB). The 16 dB target is not reached at ss even at code 15 (14.2 dB), and ff reaches 15.9 dB at code 0. A quadratic fit of gain against stage current (rms error 0.01 dB over two designs) puts the ss maximum near 15.6 dB at about twice the present top current, so no DAC law alone can trim ss to 16 dB. A stronger expansion in the mirror reference (emitter drop doubled, DAC range widened) was tried and rejected, because its first code steps grew to 0.78 dB against the 0.6 dB budget while ss still topped out at 14.8 dB. The range needed more chain gain or less npn13G2 corner sensitivity, which the retuned LNA gave (below).

**The corners' gain peaks, not the DAC, set the range.** Once every process peaked near 60.5 GHz (LNA, above), the spread at one code fell to about 2.5 dB of conversion gain, and the DAC from 0.57 to 1 of full scale with the mirror expansion covers it. A target of 15 dB left two of the eight tt samples at code 0, because a sample's LNA gain moves by up to 1.3 dB. The target is 16 dB, which puts the corners at codes 6 to 11 and the samples at 3 to 9.

**Crossed corners pin the trim.** With the npn13G2 slow against fast resistors and capacitors (85 C, 1.71 V) the trim reaches code 15 with a residual of -1.27 dB, and with the reverse (-20 C, 1.89 V) code 0 with +2.75 dB (`make crossed`). The networks balance the locked corners, where the npn13G2 and the capacitors move together, and detuning by the capacitor corner alone moves the LNA by more than the 4-bit current range covers. Every row still holds there, and the trim range is listed as open at those corners.

**slow_hot fell below 15 dB of LNA S21 at the band edge.** With the balanced mixer and buffer the receiver drifts only -0.36 dB from slow_cold to slow_hot at one code, so with a 16 dB target both slow corners trimmed to code 7, where the LNA's own fall of about 2 dB from 27 to 85 C left its least S21 from 57 to 64 GHz at 14.87 dB at slow_hot (signoff run of commit d951aa6, stopped after the lna bench). The LNA reads 15.50 dB there at code 9 and 15.76 dB at code 10, so the target is now 16.5 dB. Run bc67ac0 trims ss to code 9 and tt and ff to code 6, each one below its interpolated code after the verify step, and slow_hot keeps 15.50 dB of LNA S21 across the band.

**The trim is made once for each circuit and process.** Every bench point used to run its own trim, so one signoff run made 28 of them (eight conversion points, four lna, four model and twelve psrr points), although slow_cold and slow_hot, a corner at 1.89 V and the same corner in another bench all trim the same decks at 27 C and 1.8 V. The trim of a point is now kept beside the run's bench folders under a hash of everything its decks and measurement read, and every later point with the same hash waits for it and takes its code (pegarx/trim.py). A run then makes eleven trims, one each for ss, tt and ff and one for each mismatch sample.

## Model

**The mixer's noise counted the bias block's.** Driven from the bias block instead of bench sources, the held-LO estimate of the mixer and buffer read 20.1 dB double sideband at tt against 17.6 dB. Nearly all of the difference was the pMOS output of ib_mix (xout_mix), whose 500 MHz noise reaches the transconductor's base and, with the switches held, the IF. In the running mixer that noise is chopped to the LO's odd harmonics, like the transconductor's own, so the IF part of the estimate now leaves out the bias block with the front end and reads 17.6 dB again. Its noise near 60.5 GHz stays in F_RF.

**Device noise was counted twice.** ngspice prints each device's whole noise and then each of its sources under the device's name with a suffix (qnpn13g2 and qnpn13g2_ib), so a sum over every vector under a path counted each device twice and left the IF part negative at the LO peak. The estimate sums only the wholes. In these runs a PSP device's whole equals the sum of its parts, and the wholes add up to the total, at the crossing, at 0.09 rad and at the peak.

**A two-point S-parameter sweep gave one point.** `sp lin 2 59.5g 60.5g` wrote only 59.5 GHz. The model's sweep uses three points from 59.5 to 60.5 GHz and reads the first and last.

**The LNA's compression runs had not settled.** With the window opening 1 ns after the start, the power that the mixer takes from the LNA at tt, code 5 and -19 dBm rose through the window, and a run of 8 ns read -0.95 dBm at 0.25 ns, -0.87 dBm at 1.25 ns, -0.78 dBm at 3.25 ns and -0.69 dBm at 7.25 ns (windows of 30 RF periods), with a time constant near 3 ns. At fast_cold the drift across the 1 ns window was 0.23 dB at -21 dBm and 0.43 dB at -19 dBm, while -26 and -23 dBm held within 0.05 dB. The LNA's runs now open their window after 3 ns, where it reads about 0.1 dB low at -19 dBm, and the top level moved from -13 to -15 dBm to pay for part of the longer runs. The mixer's runs were checked the same way: at +5 dBm its supply current moved by 0.6 % from 1 to 3 ns. The receiver's own compression bench (`make compression`) opens its window 2 ns after the start and carries the same tail.

**The trim's interpolated code was one off at tt.** Codes 4 and 12 put 16 dB at code 6 with +0.18 dB, but code 6 measured +0.39 dB against a step of 0.37 dB, because the LNA's steps shrink with code. The verify step (design review, LR-5) moved tt to code 5 (-0.06 dB) and fast_cold from 7 to 6.

## Benches

Unless an entry names another commit, the runs in this section were made on the circuit of commit 65af9c5 with the bench decks of this section.

**Gear integration read the gain low.** With `method=gear` and a largest step of 0.4 ps the conversion gain at tt and code 7 read 16.06 dB. The same transient read 16.25 dB with gear at 0.2 ps, 16.27 dB with `method=trap` at 0.4 ps and 16.30 dB with trap at 0.2 ps, because gear damps the 60 GHz resonators of the LNA and the balun. The conversion and trim transients use trap at 0.4 ps, within about 0.04 dB of the finer step. A looser reltol of 1e-3 with larger steps (1 or 2 ps) read 1 to 2 dB low, so the gain transients keep reltol at 1e-4.

**Windows opened inside the self-heating transient.** When the LO starts at time zero, the mixer switches and transconductor change temperature by 1 to 1.5 K with the npn13G2 time constant of about 5.2 ns. At tt sample 1 the operating point without LO is far from balanced (switches at 7.0 and 8.9 K of self-heating, buffer devices at 2.0 and 7.8 K), so the IF offset drifted for about 25 ns and the supply-rejection bench read 23.1 dB at 10 MHz. A window opened 25 ns after the start read 37.9, 36.2 and 34.9 dB at 10, 50 and 200 MHz (0.4 ps, reltol 1e-4), but 25 ns of settling in every transient was more CPU than the budget holds. Every bench now starts the LO once from the operating point for 3 ns, fits each npn13G2's temperature over the last nanosecond as a first-order rise with the time constant of the kit's model card (rth times cth), and starts its later transients with each device whose temperature moved held at its final value by `.ic` (pegarx/thermal.py). Devices that the LO does not move keep their own operating-point temperature, because that follows the trim code. At tt code 7 the pre-heated window 2 ns after the start read 16.276 dB, against 16.273 dB in the window at 38 ns of a 40 ns run started cold. At tt sample 1 with the supply tones at zero, the window from 2 ns held 2.2, 1.2 and 0.4 uV at 10, 50 and 200 MHz, against 109, 149 and 179 uV with the tones on, 34 dB and more below the response.

**The pre-heat fit saw the IF tone.** With RF on during the pre-heat run, the 500 MHz product ripples the switch and buffer temperatures, and a fit over one nanosecond (half an IF period) put the two buffer devices 0.27 K apart at tt. The IF offset then read -0.46 mV where a balanced circuit gives 0. The pre-heat run has no RF, and the offset reads -0.05 mV.

**Gain windows from 1 ns, at 0.5 ps.** The band and drive runs and the new circuits made the conversion-type transients most of CI's CPU, so their settling and step were measured again on the circuits of commit d290e3b. One run of 4 ns a step, at tt (code 5) and fast_cold (code 3), gave these gains in windows from 2 and from 1 ns after the pre-heated start:

| Step (ps) | tt, from 2 ns (dB) | tt, from 1 ns (dB) | fast_cold, from 2 ns (dB) | fast_cold, from 1 ns (dB) | Largest VCE, fast_cold, 1.89 V, -20 dBm (V) |
|---|---|---|---|---|---|
| 0.2 | 15.959 | 15.957 | 15.409 | 15.404 | 1.4310 |
| 0.4 | 15.944 | 15.941 | 15.401 | 15.397 | 1.4301 |
| 0.5 | 15.937 | 15.935 | 15.402 | 15.398 | 1.4295 |
| 0.6 | 15.932 | 15.930 | 15.400 | 15.396 | 1.4291 |
| 0.8 | 15.937 | 15.934 | 15.384 | 15.380 | 1.4290 |

The window from 1 ns reads within 0.005 dB of the one from 2 ns, and 0.5 ps within 0.025 dB of 0.2 ps. Above 0.5 ps the run took no less CPU, because ngspice's own step control then rejects steps. The gain transients now open their window 1 ns after the start and take 0.5 ps steps, which cut a 3 ns transient from 22.4 to 19.9 s of CPU beside the 25 % that the shorter settling saves.

**Band runs start from the 60 GHz LO's temperatures.** The runs at 57.5 and 63.5 GHz take their starting temperatures from the pre-heat with the LO at 60 GHz, so a point needs one pre-heat, not three. At tt and code 5 on the circuits of commit 280d984, a scratch call of `pegarx.conversion.simulate` that pre-heated with each run's own LO (57 and 63 GHz) read 15.7465 and 16.0657 dB, against 15.7448 and 16.0660 dB from the 60 GHz pre-heat, a difference of 0.002 dB at most. The IF offset moved by 2 uV at most.

**The psrr transient's cost is per iteration, not per step.** At tt on the circuits of commit 280d984 the 85 ns transient took 297 s of CPU at 0.8 ps (106,259 time points, 362,281 iterations) and 264 s at 1.0 ps (85,013 points, 316,389 iterations), about 0.8 ms an iteration, two thirds of it in device evaluation. A larger step saves 11 % because each point then needs more Newton iterations, so the bench keeps 0.8 ps. Merging the LNA's eight Nx 1 mirror references into two Nx 4 devices did not move the CPU of a 3 ns conversion transient (18.44 against 18.37 s), so the quiet npn13G2 instances cost little. A profile of a 1 ns run (perf) put 22 % of the CPU in the PSP model's evaluation and 9 % in libm's pow. The receiver holds 35 sg13_hv devices, most of them in the bias block.

**Supply-rejection step and tolerance.** At tt sample 1, pre-heated and settled for 2 ns, the 100 ns window gave 39.3, 36.5 and 34.9 dB with trap at 0.4 ps and reltol 1e-4 in 520 s of CPU, 39.3, 36.3 and 34.6 dB at 0.8 ps and reltol 1e-3 in 284 s, 39.9, 36.8 and 34.8 dB at 1.0 ps in 182 s, and 40.6, 36.9 and 34.3 dB at 1.2 ps in 166 s. The DC offset moved from -13.4 mV at 0.4 ps to -14.5, -15.5 and -19.1 mV. The bench uses 0.8 ps and reltol 1e-3. Its floor is set by numerical error, not by the circuit: at tt without mismatch the output held about 18 uV at all three tones (a rejection of 54 dB), where the fine step gave a few uV. That floor moves a figure near the 25 dB limit (560 uV) by less than 0.3 dB.

**The pre-heat left a slow tail beside a tiny response.** With the final circuit the supply rejection at tt sample 1 is about 61 dB, a response of 3 to 9 uV, and the IF offset still settled by about 10 uV over the first 30 ns after the pre-heated start. With the window at 2 ns the run with the tones off held 2.8 uV at 10 MHz, only 3 dB below the response. The whole-period window then opened 15 ns after the start, where the same check held 0.21, 0.12 and 0.03 uV at 10, 50 and 200 MHz against 3.47, 8.43 and 6.42 uV with the tones on. The fit below replaced that window. The gain windows were left at 2 ns then, because the tail moves the 500 MHz term by far less than 0.01 dB.

**The bias block took most of the CPU.** A 3 ns conversion transient took 12.4 s of CPU, 4.3 s with the bias block replaced by bench sources, and 8.9 s with the DAC's seven offset cells merged into one device and each bit's unit cells into one device of the bit's width. Drawing each LNA stage as Nx 1 instances (24 per stage) raised it to 15.5 s with the lean bias block, so the drawn stages use Nx 8 devices.

**Supply rejection needed a whole 10 MHz period.** The bench took each tone as a Fourier term over whole periods of all three tones, in a 100 ns window that opened 15 ns after the start. On the bench and circuits of commit 7abdcc7 (`signoff sim signoff/pegarx.toml psrr --corner tt --samples 8 -j 2`) a point took 428 to 543 s of CPU, 326 to 418 s of it in that transient and the rest in the trim. The bench now fits an 80 ns window that opens 5 ns after the start. It holds 4 periods of 50 MHz, 16 of 200 MHz and 4800 of the LO but only 0.8 of the 10 MHz period. The IF and vcc records are first averaged over each LO period, which removes the LO and its harmonics. One least-squares fit then gives the DC level, the sine and cosine terms of each tone and a decay with the npn13G2 self-heating time constant (pegarx/tone.py). The averages integrate a cubic spline through the samples, because straight lines between samples 0.2 to 0.8 ps apart leave several uV of a 17 mV LO in each period's mean.

**Short windows read the 10 MHz tone's products.** The fit was evaluated on the waveforms of the whole-period run above, over windows from 5 ns, and held against the whole-period figures and against runs with the tones off (below), by `python3 -m pegarx.psrr RUN --off RUN --window T` at commit a624815. At 20 ns the 10 MHz terms cover a fifth of their period and amplify whatever else the window holds about 30 times more than whole periods would. What else the window holds is the circuit's own response. At sample 5 the IF carries 9.7 and 8.3 uV at 40 and 60 MHz beside 44.0 uV at 50 MHz, and 6.5 and 6.4 uV at 190 and 210 MHz beside 61.8 uV at 200 MHz, which are products of the 10 MHz tone with the others. A window of length T keeps about the fraction sin(πT·10 MHz)/(πT·10 MHz) of each such product in its tone, 0.50 at 60 ns, 0.23 at 80 ns and none at 100 ns. Adding terms for the four largest products (40, 60, 190 and 210 MHz) to the fit put more figures outside the bound on the same waveforms, 22 instead of 17 at 40 ns and 7 instead of 5 at 60 ns, because a window shorter than 100 ns barely separates frequencies 10 MHz apart. With the tones off, the 80 ns window holds 0.003 uV or less at tt, so numerical error does not limit it.

The bound of the comparison is 0.5 dB or 1 uV of IF amplitude, whichever is larger, because figures near 1 uV (80 dB) are not known to 0.5 dB. At tt the whole-period figure at 200 MHz moves by 0.34 dB between straight-line and spline quadrature on the same window, and the 10 MHz response of 0.80 uV reads 0.54 uV over 80 ns. The settling margin is the least, over the nine points and three tones, of the response over what the same window holds with the tones off. Each point adds six figures to the count of those out of bounds, a difference and a margin at each tone.

| Window from 5 ns | Transient | Largest difference from whole periods | Largest at sample 5 | Least settling margin | Figures out of bounds |
|---|---|---|---|---|---|
| 20 ns | 25 ns | −43.7 dB (tt, 10 MHz) | 31.5 dB | 0.6 dB | 29 of 54 |
| 40 ns | 45 ns | −8.1 dB (tt, 10 MHz) | 5.9 dB | 4.8 dB | 19 of 54 |
| 60 ns | 65 ns | +3.5 dB (sample 1, 10 MHz) | 1.15 dB | 18.8 dB | 6 of 54 |
| 80 ns | 85 ns | +3.4 dB (tt, 10 MHz) | 0.37 dB | 23.7 dB | none |
| 100 ns | 105 ns | +1.8 dB (tt, 10 MHz) | 0.30 dB | 28.5 dB | none |

The 80 ns window is the shortest that holds the bound and the 20 dB settling margin. It cuts the transient from 115 to 85 ns, and a point still spends about 110 s in the trim. Products that grow with a redesign will move the short window's figures further from the whole-period ones, so `make psrr-compare` should be run again after a change to the mixer, the buffer or the bias block. It runs the whole-period bench (`make psrr-whole`) and the shortened bench with the tones off (`make psrr-residual`) at tt and eight samples, and prints both comparisons.

**The window opened inside the start.** With the window at 3 ns, tt sample 4 held 0.92 uV at 10 MHz with the tones off against a response of 7.0 uV, only 17.6 dB below it. Its IF stepped by about 34 uV between 3.0 and 3.5 ns after the start, which the decay term cannot follow, and then decayed from 14 uV at 5 ns to 4 uV at 10 ns. The least margin over the nine points was 22.5 dB with the window at 4 ns and 23.7 dB at 5 ns, where it now opens. The runs with the tones off were the whole-period bench with `PEGARX_PSRR_WHOLE=1 PEGARX_PSRR_TONE=0` on the circuits of commit 7abdcc7, whose 115 ns records hold the short window too.

**The shortened bench against the whole-period one.** The table holds the three tones at tt and the eight samples from the whole-period run above, from the fit over 80 ns from 5 ns on the same waveforms, and from the shortened bench itself (`signoff sim signoff/pegarx.toml psrr --corner tt --samples 8 -j 1` at commit 6249e1d, on the circuits of commit 7abdcc7). The bench reads each figure as the fit on the old waveforms did, within 0.001 dB, and every sample trims to the same code. A point takes 324 to 415 s of CPU against 428 to 543 s, and the nine points 3219 s against 4389 s (73 %). The trim takes 69 to 124 s of each point. The shortened bench with the tones off (`PEGARX_PSRR_TONE=0 signoff sim signoff/pegarx.toml psrr --corner tt --samples 8 -j 2` at commit 6249e1d, as `make psrr-residual` runs it) held what the long records held, with the least margin again 23.7 dB at sample 4 and 10 MHz, in 336 to 409 s a point. `python3 -m pegarx.psrr` over that run and the whole-period run finds no figure out of bounds.

| Point | Code | Whole periods (dB) | Fit, same waveforms (dB) | Shortened bench (dB) | IF offset (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 6 | 81.9 / 74.0 / 66.5 | 85.3 / 73.9 / 66.5 | 85.3 / 73.9 / 66.5 | -0.03 / -0.03 | 490 / 415 |
| sample 1 | 5 | 69.7 / 62.1 / 63.9 | 70.1 / 61.8 / 63.6 | 70.1 / 61.8 / 63.6 | +0.57 / +0.57 | 481 / 340 |
| sample 2 | 8 | 60.8 / 58.1 / 57.7 | 61.2 / 58.1 / 57.7 | 61.2 / 58.1 / 57.7 | -3.71 / -3.71 | 504 / 372 |
| sample 3 | 4 | 63.4 / 59.7 / 53.9 | 64.4 / 59.9 / 54.1 | 64.4 / 59.9 / 54.1 | +2.42 / +2.42 | 454 / 324 |
| sample 4 | 5 | 62.7 / 60.5 / 59.3 | 62.9 / 60.7 / 59.3 | 62.9 / 60.7 / 59.3 | -0.58 / -0.58 | 516 / 372 |
| sample 5 | 7 | 47.8 / 47.1 / 44.2 | 48.1 / 47.0 / 44.1 | 48.1 / 47.0 / 44.1 | -7.61 / -7.61 | 543 / 363 |
| sample 6 | 8 | 69.7 / 64.1 / 56.4 | 69.8 / 64.3 / 56.1 | 69.8 / 64.3 / 56.1 | -0.75 / -0.75 | 453 / 346 |
| sample 7 | 11 | 61.5 / 57.9 / 51.3 | 61.7 / 58.0 / 51.3 | 61.7 / 58.0 / 51.3 | -1.64 / -1.64 | 520 / 339 |
| sample 8 | 10 | 54.2 / 51.3 / 46.1 | 54.0 / 51.0 / 46.0 | 54.0 / 51.0 / 46.0 | -7.77 / -7.77 | 428 / 347 |
