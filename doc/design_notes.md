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
