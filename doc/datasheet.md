# Pegarx datasheet

Pegarx is the I path of a 60 GHz direct-conversion receiver front end in IHP SG13G2. It converts a 57 to 64 GHz input from a 50 Ω source to an IF of a few hundred MHz into a 100 Ω differential load. The front end is a two-stage npn13G2 cascode LNA, a single-balanced active mixer driven through a lumped LO balun, and an emitter-degenerated IF buffer. A bias block mirrors a 200 µA bench reference into every stage and sets the LNA current with a 4-bit trim DAC.

## Ports

| Port | Direction | Use |
|---|---|---|
| rf_in | input | 57 to 64 GHz from 50 Ω, returned to gnd at DC through a 168.8 pH shunt coil that carries ESD current, DC-blocked ahead of the LNA |
| lo_in | input | 60 GHz, 0 dBm from 50 Ω, into the balun primary |
| iref | input | 200 µA sourced into the pin, sunk by an nMOS diode at about 0.8 V |
| trim3..trim0 | input | static trim code, 0 V or vcc, trim3 is the MSB |
| if_p, if_n | output | differential IF, DC-coupled, common mode about vcc − 0.5 V |
| vcc, gnd | supply | 1.71 to 1.89 V |

## Operating conditions

| Quantity | Value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | −20 to 85 °C |
| RF input | 57 to 64 GHz, characterised at 57.5, 60.5 and 63.5 GHz, up to −20 dBm available |
| RF pad | the SoC's pad, 30 fF from rf_in to gnd, held in every testbench |
| LO | 60 GHz, 0 dBm available from 50 Ω |
| IF load | 100 Ω between if_p and if_n, 0.3 pF from each to gnd |

## Internal bias currents

Every bias output is sourced by a pMOS device in the bias block and sunk by the receiving block's own reference device. The LNA currents follow the trim code.

| Pin | Current | Receiving device |
|---|---|---|
| ib_lna1 | 9.4 µA × (20 + code), 262 µA at code 8 | stage-1 mirror reference, four Nx 1 devices with 220 Ω of rsil |
| ib_lna2 | 7.5 µA × (20 + code), 210 µA at code 8 | stage-2 mirror reference, four Nx 1 devices with 320 Ω of rsil |
| ib_cas | 100 µA | VBE multiplier for the cascode bases |
| ib_mix | 300 µA | mixer transconductor reference |
| ib_lo | 100 µA | VBE multiplier for the LO common mode (vlo) |
| ib_buf | 500 µA | IF buffer nMOS diode, mirrored to a 6.8 mA tail on each side |

The mirror references' emitter resistors make the stage currents grow faster than the pin currents, about 3.0 times in each stage from code 0 to 15. At code 8 the stages carry about 3.5 and 5.6 mA (the sizes in cells/lna_core.sp).

## Trim

The production trim sets the LNA current so that conversion gain is near 16.5 dB. It measures conversion gain at codes 4 and 12 at the part's process, 27 °C and 1.8 V, interpolates in dB, and picks the code nearest 16.5 dB within 0 to 15. It then measures the picked code once more. When that measured residual is more than half a step (the interpolated gain per code) from 16.5 dB, it measures the next code toward the target and keeps whichever of the two lies nearer. The code is held over supply and temperature, so slow_cold and slow_hot share one code. The LNA's S21 at 60 GHz moves 5.23 dB from code 0 to 15 at tt, in steps of 0.15 to 0.72 dB, largest at the low codes, which is why the interpolated code can be one off (lna bench of run bc67ac0, at the corner's own temperature).

`make trim CORNER=name` runs the trim for one corner and writes its row of the table below, with the run that made it. The residual is the gain at the code less 16.5 dB.

<!-- begin trim table, written by make trim -->
| Corner | Code | Interpolated residual (dB) | Measured residual (dB) | Stepped | Temperature (°C) | Supply (V) | Run |
|---|---|---|---|---|---|---|---|
| tt | 6 | -0.28 | -0.07 | yes | 27.0 | 1.80 | make trim at commit bc67ac0 with changes |
| slow_cold | 9 | -0.27 | -0.06 | yes | 27.0 | 1.80 | make trim at commit bc67ac0 with changes |
| slow_hot | 9 | -0.27 | -0.06 | yes | 27.0 | 1.80 | make trim at commit bc67ac0 with changes |
| fast_cold | 6 | -0.31 | -0.06 | yes | 27.0 | 1.80 | make trim at commit bc67ac0 with changes |
<!-- end trim table -->

Note that the trim range covers the specification's corners and the eight mismatch samples, but not corners where the npn13G2 runs opposite the resistor and capacitor corners: those pin the code at 0 or 15 (design review, crossed corners).

## IF response

The table gives the conversion gain after trim at three IF frequencies, measured with the LO at 60 GHz and the RF at 60.5, 61 and 61.5 GHz, at the corner's supply and temperature, on the extracted core and with the trimmed code. Each 2 ns window holds whole periods of every IF. Note that the RF moves with the IF, so the LNA's own slope from 60.5 to 61.5 GHz is part of each row, and a negative fall means that gain rises with frequency. `make if-response CORNER=name` runs one or more corners and writes their rows below, with the run that made them. The fall is the gain at 0.5 GHz less the gain at 1.5 GHz.

<!-- begin IF response table, written by make if-response -->
| Corner | Code | IF 0.5 GHz (dB) | IF 1 GHz (dB) | IF 1.5 GHz (dB) | Fall at 1.5 GHz (dB) | Run |
|---|---|---|---|---|---|---|
| tt | 6 | 16.43 | 16.72 | 16.78 | -0.35 | make if-response at commit bc67ac0 |
| slow_cold | 9 | 16.23 | 16.59 | 16.65 | -0.42 | make if-response at commit bc67ac0 |
| slow_hot | 9 | 16.01 | 15.76 | 15.18 | 0.83 | make if-response at commit bc67ac0 |
| fast_cold | 6 | 15.93 | 16.36 | 16.71 | -0.78 | make if-response at commit bc67ac0 |
<!-- end IF response table -->

## Lumped passives

The coils, lines and balun are models (models/passives.sp), not drawn devices.

| Model | Value |
|---|---|
| coil | Q 15 at 60 GHz, DC resistance 2.3 Ω/nH, skin-effect branch with its corner at 20 GHz, 30 fF/nH to substrate |
| line | 0.7 pH/µm, resistance from the sheet resistance of its metal (TopMetal1 by default) |
| balun | Q 10 per winding at 60 GHz, primary 120 pH, secondary 200 pH with a centre tap, coupling 0.7 from primary to secondary and 0.5 between the secondary halves |

## Layout

The LNA core is drawn (150 × 132 µm) and simulated from its extraction, capacitance only. Its RF returns leave the core through ports and reach gnd through lines of their drawn length, 0.3 to 17.1 µm. The coils, lines, mixer, IF buffer and bias block are not drawn.

![Drawn LNA core](lna_core_layout.png)

## Performance

This section is generated by pegarx/datasheet.py and pegarx/plots.py (`make docs`) from one whole signoff run, which it names. There is no logic in Pegarx, so no timing or logic figure applies: the trim pins drive the DAC's switches directly and nothing is clocked.

<!-- begin generated by pegarx/datasheet.py; do not edit by hand -->
Figures from run bc67ac0. Figures marked "extracted core" come from transistors, with lna_core extracted from its layout (capacitance only) and mixer, if_buffer, bias as schematics. Figures marked "model" come from pegarx/model.py with its parameters from block runs on the same netlists. Every testbench that drives rf_in holds the SoC's RF pad as 30 fF from rf_in to gnd. signoff/pending lists what is not met.

### Every row at every corner

A figure of a mismatch row gives the least and greatest over its fixed-seed samples at tt, and vce_max is taken at 1.89 V.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | From |
|---|---|---|---|---|---|---|
| conversion gain, 60.5 GHz RF to 500 MHz IF, after trim | ≥ 12 dB | 16.4 | 16.2 | 16 | 15.9 | extracted core |
| conversion gain at the typical corner alone, after trim | ≥ 12 dB | 16.4 | – | – | – | extracted core |
| gain_slow_cold | printed | – | 16.2 | – | – | extracted core |
| gain_slow_hot | printed | – | – | 16 | – | extracted core |
| gain_fast_cold | printed | – | – | – | 15.9 | extracted core |
| untrimmed_tt | printed | 17.1 | – | – | – | extracted core |
| untrimmed_slow_cold | printed | – | 16 | – | – | extracted core |
| untrimmed_slow_hot | printed | – | – | 15.7 | – | extracted core |
| untrimmed_fast_cold | printed | – | – | – | 16.5 | extracted core |
| supply current with the LO running | ≤ 30 mA | 26.4 | – | – | – | extracted core |
| largest collector-emitter voltage of any npn13G2 in the conversion transient | ≤ 1.6 V | 1.32 | 1.41 | 1.25 | 1.4 | extracted core |
| LNA S21 at 60 GHz, at the trimmed code | ≥ 15 dB | 17 | 18 | 16 | 18 | extracted core |
| LNA mu, least from 1 to 110 GHz over every trim code | ≥ 1.05 | 1.41 | 1.41 | 1.42 | 1.41 | extracted core |
| input S11, largest from 57 to 64 GHz, at the trimmed code | ≤ -7 dB | -12.3 | -12.2 | -12.8 | -11.2 | extracted core |
| LNA noise figure at 60 GHz from .noise, source at 290 K, at the trimmed code | ≤ 6 dB | 3.62 | 3.39 | 4.94 | 2.61 | extracted core |
| supply tone over differential IF tone, least from 10 to 200 MHz | ≥ 25 dB | 77.9 | 75.2 | 84.4 | 78.9 | extracted core |
| supply rejection over mismatch samples | ≥ 25 dB | 38.2 to 62.5 (8 samples) | – | – | – | extracted core |
| largest model error on conversion gain against the transistors | ≤ 1 dB | 0.0478 | 0.0226 | 0.0127 | 0.0355 | model |
| input 1 dB compression point, from the model | ≥ -20 dBm (stretch) | -17.7 | -18.4 | -17.6 | -15.8 | model |
| receiver noise figure, an estimate from the model | ≤ 9 dB (stretch) | 4.47 | 4.28 | 6.02 | 3.41 | model |
| trimmed code, never pinned at 0 or 15 | ≥ 1, ≤ 14 | 6 | 9 | 9 | 6 | extracted core |
| largest VCE of any npn13G2 over the transient, -20 dBm at rf_in, 57.5 to 63.5 GHz, trimmed code | ≤ 1.6 V | 1.43 | 1.46 | 1.33 | 1.51 | extracted core |
| least conversion gain after trim at RF 57.5, 60.5 and 63.5 GHz, LO 0.5 GHz below | ≥ 12 dB | 15.8 | 15.7 | 15.6 | 15.5 | extracted core |
| largest less least conversion gain over the three band points, an aim | ≤ 2 dB (stretch) | 1.03 | 0.549 | 0.457 | 0.871 | extracted core |
| least LNA S21 from 57 to 64 GHz at the trimmed code | ≥ 15 dB | 16.4 | 17.5 | 15.5 | 17.6 | extracted core |
| least mu of each LNA stage alone, cut at the interstage plane, 1 to 110 GHz, every code | ≥ 1 | 1.09 | 1.09 | 1.08 | 1.05 | extracted core |
| LNA mu with every line inductance doubled, returns included, 1 to 110 GHz, every code | ≥ 1.05 | 1.37 | 1.37 | 1.37 | 1.38 | extracted core |
| least mu of each LNA stage alone with every line inductance doubled, every code | ≥ 1 | 1.08 | 1.08 | 1.08 | 1.04 | extracted core |

The gain spread after trim is 0.51 dB (limit 3 dB) and before trim 1.34 dB. slow_cold and slow_hot share one code, and their gains differ by 0.22 dB.

### Trim and conversion gain

Conversion gain is transducer gain from 50 Ω available power at 60.5 GHz to the 100 Ω load at 500 MHz, at the corner's supply and temperature, on the extracted core. The residuals are those of the production trim at 27 °C and 1.8 V, interpolated and measured. The largest VCE is taken over the transient at 1.89 V. LO leakage is the 60 GHz amplitude of the differential IF output, and the IF offset its mean, over the same window.

| Corner | Trim code | Interpolated residual (dB) | Measured residual (dB) | Gain at code 8 (dB) | Gain trimmed (dB) | Supply (mA) | Largest VCE (V) | LO at IF (mV peak) | IF offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | -0.28 | -0.07 | 17.06 | 16.43 | 26.4 | 1.323 | 17.5 | +0.02 |
| slow_cold | 9 | -0.27 | -0.06 | 16.02 | 16.23 | 27.5 | 1.411 | 17.1 | +0.02 |
| slow_hot | 9 | -0.27 | -0.06 | 15.73 | 16.01 | 26.8 | 1.246 | 12.9 | +0.00 |
| fast_cold | 6 | -0.31 | -0.06 | 16.52 | 15.93 | 27.3 | 1.396 | 23.1 | +0.03 |

### Band and drive

Conversion gain after trim at RF 57.5, 60.5 and 63.5 GHz, each with the LO 0.5 GHz below it, at the corner's supply and temperature, on the extracted core. The ripple is the greatest of the three gains less the least. The largest VCE under drive is taken over every npn13G2 and the whole transient, with −20 dBm available at rf_in at each of the three band points, at 1.89 V and the corner's temperature.

| Corner | 57.5 GHz (dB) | 60.5 GHz (dB) | 63.5 GHz (dB) | Least (dB) | Ripple (dB) | Largest VCE at −20 dBm (V) |
|---|---|---|---|---|---|---|
| tt | 15.79 | 16.43 | 16.82 | 15.79 | 1.03 | 1.431 |
| slow_cold | 15.68 | 16.23 | 16.21 | 15.68 | 0.55 | 1.458 |
| slow_hot | 15.60 | 16.01 | 15.56 | 15.56 | 0.46 | 1.335 |
| fast_cold | 15.53 | 15.93 | 16.40 | 15.53 | 0.87 | 1.508 |

### Model

The model cascades the LNA's S21 and S22 at 60.5 GHz with the mixer's input reflection, taken with the LO running, and the mixer and buffer gain from a 50 Ω source. The gain error is the largest difference from the transistors at codes 0, 8 and 15. Compression and noise are at the trimmed code. Noise figures are estimates, referred to a 50 Ω source at 290 K, because ngspice has no periodic noise analysis. The receiver figure is double sideband, as for direct conversion, and the single-sideband figure beside it counts the LNA's gain at the image (59.5 GHz).

| Corner | Gain error (dB) | Mixer and buffer gain (dB) | Mixer input reflection | Input P1dB (dBm) | LNA NF (dB) | Mixer and buffer NF, DSB (dB) | Receiver NF, DSB (dB) | Receiver NF, SSB (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.05 | -0.61 | 0.049 at +16° | -17.7 | 3.61 | 16.6 | 4.47 | 7.38 |
| slow_cold | 0.02 | -1.73 | 0.061 at +14° | -18.4 | 3.39 | 17.2 | 4.28 | 7.23 |
| slow_hot | 0.01 | 0.07 | 0.064 at +13° | -17.6 | 4.95 | 17.5 | 6.02 | 9.00 |
| fast_cold | 0.04 | -2.14 | 0.026 at -2° | -15.8 | 2.60 | 16.6 | 3.41 | 6.35 |

### LNA

S21 and noise figure at 60 GHz, and the least S21 and the largest S11 from 57 to 64 GHz, are taken at the trimmed code, on the extracted core with its coils and lines as models. mu is the least from 1 to 110 GHz over all 16 codes, for the whole LNA, for each stage cut at the interstage plane, and with every line inductance doubled. |S22| is the largest over the codes. The noise figure is referred to a 50 Ω source at 290 K.

| Corner | S21 (dB) | S21 in band (dB) | S11 (dB) | NF (dB) | mu | stage mu | mu / stage mu, lines x2 | abs(S22) at 1 / 10 / 110 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 17.04 | 16.36 | -12.29 | 3.62 | 1.412 | 1.089 | 1.374 / 1.080 | 0.014 / 0.149 / 0.486 |
| slow_cold | 18.01 | 17.48 | -12.24 | 3.39 | 1.412 | 1.091 | 1.374 / 1.083 | 0.021 / 0.167 / 0.474 |
| slow_hot | 15.99 | 15.50 | -12.76 | 4.94 | 1.420 | 1.084 | 1.375 / 1.077 | 0.146 / 0.244 / 0.438 |
| fast_cold | 18.04 | 17.61 | -11.20 | 2.61 | 1.409 | 1.054 | 1.377 / 1.043 | 0.141 / 0.170 / 0.553 |

### Supply rejection and IF offset

10 mV tones at 10, 50 and 200 MHz on vcc, LO running, RF off, at the trimmed code, which each sample finds for itself. Samples are fixed-seed mismatch draws at tt. Each tone's amplitude comes from one least-squares fit over 80 ns, 5 ns after the start, and the IF offset is the fit's DC level. Figures above about 55 dB lie near the bench's numerical floor (design notes, Benches).

| Corner | Trim code | 10 MHz (dB) | 50 MHz (dB) | 200 MHz (dB) | Least (dB) | IF offset (mV) |
|---|---|---|---|---|---|---|
| tt | 6 | 92.9 | 80.2 | 77.9 | 77.9 | -0.03 |
| slow cold | 9 | 81.5 | 84.8 | 75.2 | 75.2 | +0.02 |
| slow hot | 9 | 84.4 | 89.6 | 117.6 | 84.4 | -0.00 |
| fast cold | 6 | 78.9 | 90.0 | 98.6 | 78.9 | +0.00 |
| tt sample 1 | 9 | 57.9 | 56.8 | 52.3 | 52.3 | -1.71 |
| tt sample 2 | 7 | 54.8 | 51.8 | 44.7 | 44.7 | +3.87 |
| tt sample 3 | 7 | 60.0 | 57.2 | 51.6 | 51.6 | -2.05 |
| tt sample 4 | 6 | 43.8 | 42.6 | 38.2 | 38.2 | +9.26 |
| tt sample 5 | 7 | 62.5 | 58.3 | 52.1 | 52.1 | -3.38 |
| tt sample 6 | 6 | 65.3 | 64.9 | 62.5 | 62.5 | +0.46 |
| tt sample 7 | 7 | 46.4 | 45.9 | 41.5 | 41.5 | +5.02 |
| tt sample 8 | 6 | 49.3 | 50.2 | 48.1 | 48.1 | -0.47 |

### Main curves

![LNA S-parameters, mu and mu' at each corner](lna.png)

![Conversion gain against trim code, model and transistors](gain_code.png)

![Conversion gain after trim against RF frequency, LO 0.5 GHz below](band.png)

![Receiver input compression from the model](compression.png)

![Supply rejection against tone frequency, corners and samples](psrr.png)

![IF output at tt](conversion_tt.png)
<!-- end generated -->
