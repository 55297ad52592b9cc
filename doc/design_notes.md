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

**A cell that uses a model subcircuit must carry it.** signoff refused the mixer because its schematic used the coil model without defining it, although the configuration's [spice] include holds it. The mixer now includes models/passives.sp itself, which ngspice reports as a redefinition and accepts.

## LNA

**Two elements with one name.** A line and a coil were both named xle1, and ngspice kept only one, so the input resistance fell to 13 Ω. Lines and coils now carry separate xw_ and xl_ prefixes.

**Gain did not follow the trim current.** The first design at 0.4 and 0.55 mA/Nx, conjugate matched, moved only +0.9 and −1.8 dB over the codes. The stages now run at 0.25 and 0.34 mA/Nx, and each mirror reference has an rsil emitter resistor, so the stage current grows faster than the pin current (+1.4 and −3.0 dB over the codes at tt).

**Gain peak off centre.** A first tuning put the gain peak at 50 GHz, so the capacitor corners widened the spread at 60 GHz. The networks were retuned against the slow and fast corners at 27 C, and the peak now sits at 57.5 GHz.

**A floating cut port.** DC-blocking both ports at the interstage cut left is2 with no DC path, and the operating point fell back to a transient one. Only the stage-1 side (is1) is DC-blocked in the stage bench.

**Cascode base inductance.** At fast_cold and code 15, 5 pH in series with the cascode base bypass lowers stage-1 mu to 1.02, and 7 pH to 0.95. Series base resistors and supply traps made it worse or cost gain. The bypass must abut the device in the layout, closer than the 10 µm of the plan. This stays open until the core is drawn.

## Mixer, balun and buffer

**No LO at the switches.** The first balun model wound both secondary halves from their outer ends towards the centre tap, so lo_p and lo_n moved in phase and the LO difference was 0.26 µV. The second half now runs from the centre tap to s2, and a test (tests/test_passives.py) checks that the halves are in antiphase.

**Conversion gain 13 dB too high.** A conjugate match at 60 GHz multiplies the base voltage by the match Q, and resistive degeneration only adds capacitive reactance. The input is now a resistive 56 Ω shunt with a capacitive tap that puts the base 16 dB below rf.

**vlo too low.** At 1.55 VBE the multiplier gave 1.16 V and left the transconductor 0.35 V of VCE, because the multiplier device at 25 µA has 0.12 V less VBE than the switches. vlo is now about 1.84 VBE of its own device.

**Switches in saturation.** A matched, tuned balun gave 1.1 V of differential LO and forward-biased the switches' base-collector junctions by 0.6 V at slow_cold. 38 fF of tuning and 300 Ω of rsil damping across the secondary hold the LO at 0.52 to 0.62 V.

**Buffer gain 2.5 dB instead of 6 dB.** The npn13G2 emitter resistance adds about 9 Ω a side at Nx 4. The pair is Nx 8.

**Buffer compression at −3.5 dBm.** Its bases sat 0.17 V above its collectors. The mixer loads were raised so that the buffer's bases sit at most 0.12 V above its collectors.

**Buffer tail 9.4 mA instead of 10.** The diode sits at 0.92 V of VDS and the tail halves near 0.55 V, so DIBL costs about 7 %. The mirror ratio is 10.8.

**Gain drift with temperature.** With the first mixer and buffer the whole receiver lost 2.6 dB from −20 to 85 C at one code (ss, 1.71 V), because the LNA alone loses about 4.7 dB while the chain gained only 2.1 dB. The mixer now has an rsil input shunt, rhigh degeneration and rsil loads, and the chain rises 4.0 to 4.2 dB, which leaves −0.57 dB of drift at code 8. Three designs were rejected on the way. An all-rhigh mirror reference let the transconductor current fall 16 % when hot, an all-rppd reference left it 9 % low at slow, and rhigh degeneration in the buffer moved the gain at 27 C by ±1.4 dB with process because the fixed IF load dominates the buffer's load.

**Transconductor VCE 0.42 V at slow_hot and fast_cold.** The rsil-only multiplier starved its device (3 µA at fast_cold) and its ratio did not move with temperature. Larger resistors with an rhigh share in the lower leg raise the ratio from 1.78 to 1.89 between −20 and 85 C.

## Trim

**The trim range does not cover the process spread.** At 27 C and 1.8 V the conversion gain at one code is 3.2 dB below typical at ss and 2.4 dB above it at ff, nearly all from the npn13G2 corner (hbt wcs and bcs move the LNA by −3.1 and +3.2 dB, rsil and cap_cmim by 0.35 dB). The 16 dB target is not reached at ss even at code 15 (14.2 dB), and ff reaches 15.9 dB at code 0. A quadratic fit of gain against stage current (rms error 0.01 dB over two designs) puts the ss maximum near 15.6 dB at about twice the present top current, so no DAC law alone can trim ss to 16 dB. A stronger expansion in the mirror reference (emitter drop doubled, DAC range widened) was tried and rejected, because its first code steps grew to 0.78 dB against the 0.6 dB budget while ss still topped out at 14.8 dB. The range needs more chain gain or less npn13G2 corner sensitivity, and stays open.

## Supply rejection bench

**The time step is set by accuracy, not by the step limit.** The supply-rejection transient took about 270,000 points with a largest step of 0.8 ps or of 0.4 ps alike, and the 0.8 ps run took more CPU time (1075 s against 791 s) with more rejected steps. The bench uses 0.4 ps.
