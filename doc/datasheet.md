# Pegarx datasheet

Pegarx is the I path of a 60 GHz direct-conversion receiver front end in IHP SG13G2. It converts a 57 to 64 GHz input from a 50 Ω source to an IF of a few hundred MHz into a 100 Ω differential load. The front end is a two-stage npn13G2 cascode LNA, a single-balanced active mixer driven through a lumped LO balun, and an emitter-degenerated IF buffer. A bias block mirrors a 200 µA bench reference into every stage and sets the LNA current with a 4-bit trim DAC.

## Ports

| Port | Direction | Use |
|---|---|---|
| rf_in | input | 57 to 64 GHz from 50 Ω, DC-blocked inside |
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
| RF input | 57 to 64 GHz, characterised at 60.5 GHz |
| LO | 60 GHz, 0 dBm available from 50 Ω |
| IF load | 100 Ω between if_p and if_n, 0.3 pF from each to gnd |

## Internal bias currents

Every bias output is sourced by a pMOS device in the bias block and sunk by the receiving block's own reference device. The LNA currents follow the trim code.

| Pin | Current | Receiving device |
|---|---|---|
| ib_lna1 | 9.4 µA × (20 + code), 262 µA at code 8 | stage-1 mirror reference, four Nx 1 devices with 220 Ω of rsil |
| ib_lna2 | 7.5 µA × (20 + code), 210 µA at code 8 | stage-2 mirror reference, two Nx 1 devices with 160 Ω of rsil |
| ib_cas | 100 µA | VBE multiplier for the cascode bases |
| ib_mix | 300 µA | mixer transconductor reference |
| ib_lo | 100 µA | VBE multiplier for the LO common mode (vlo) |
| ib_buf | 500 µA | IF buffer nMOS diode, mirrored to a 10.85 mA tail |

The mirror references' emitter resistors make the stage currents grow faster than the pin currents, about 3.0 times (stage 1) and 2.4 times (stage 2) from code 0 to 15. At tt the LNA draws 4.8 mA at code 0 and 12.2 mA at code 15 (LNA operating points on the extracted core, on the circuits of run d429eb7).

## Trim

The production trim sets the LNA current so that conversion gain is near 16.5 dB. It measures conversion gain at codes 4 and 12 at the part's process, 27 °C and 1.8 V, interpolates in dB, and picks the code nearest 16.5 dB within 0 to 15. It then measures the picked code once more. When that measured residual is more than half a step (the interpolated gain per code) from 16.5 dB, it measures the next code toward the target and keeps whichever of the two lies nearer. The code is held over supply and temperature, so slow_cold and slow_hot share one code. The LNA's gain steps are 0.18 to 0.75 dB a code at 27 °C (LNA runs on the extracted core, on the circuits of run d429eb7), largest at the low codes, which is why the interpolated code can be one off.

`make trim CORNER=name` runs the trim for one corner and writes its row of the table below, with the run that made it. The residual is the gain at the code less 16.5 dB.

<!-- begin trim table, written by make trim -->
| Corner | Code | Interpolated residual (dB) | Measured residual (dB) | Stepped | Temperature (°C) | Supply (V) | Run |
|---|---|---|---|---|---|---|---|
| tt | 5 | -0.19 | -0.06 | yes | 27.0 | 1.80 | make trim at commit 6aaf539 |
| slow_cold | 11 | +0.06 | +0.16 | no | 27.0 | 1.80 | make trim at commit 6aaf539 |
| slow_hot | 11 | +0.06 | +0.16 | no | 27.0 | 1.80 | make trim at commit 6aaf539 |
| fast_cold | 6 | -0.19 | +0.02 | yes | 27.0 | 1.80 | make trim at commit 6aaf539 |
<!-- end trim table -->

Note that the trim range covers the specification's corners and the eight mismatch samples, but not corners where the npn13G2 runs opposite the resistor and capacitor corners: those pin the code at 0 or 15 (design review, crossed corners).

## IF response

The table gives the conversion gain after trim at three IF frequencies, measured with the LO at 60 GHz and the RF at 60.5, 61 and 61.5 GHz, at the corner's supply and temperature, on the extracted core and with the trimmed code. Each 2 ns window holds whole periods of every IF. Note that the RF moves with the IF, so the LNA's own slope from 60.5 to 61.5 GHz is part of each row, and a negative fall means that gain rises with frequency. `make if-response CORNER=name` runs one or more corners and writes their rows below, with the run that made them. The fall is the gain at 0.5 GHz less the gain at 1.5 GHz.

<!-- begin IF response table, written by make if-response -->
| Corner | Code | IF 0.5 GHz (dB) | IF 1 GHz (dB) | IF 1.5 GHz (dB) | Fall at 1.5 GHz (dB) | Run |
|---|---|---|---|---|---|---|
| tt | 6 | 15.84 | 15.93 | 15.71 | 0.14 | make if-response at commit b27798a |
| slow_cold | 12 | 15.11 | 14.82 | 14.17 | 0.94 | make if-response at commit b27798a |
| slow_hot | 12 | 15.95 | 15.05 | 13.75 | 2.20 | make if-response at commit b27798a |
| fast_cold | 8 | 14.13 | 14.71 | 15.14 | -1.01 | make if-response at commit b27798a |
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
Figures from run e3ffad7 (the signoff run of commit e3ffad7). Figures marked "extracted core" come from transistors, with lna_core extracted from its layout (capacitance only) and mixer, if_buffer, bias as schematics. Figures marked "model" come from pegarx/model.py with its parameters from block runs on the same netlists. signoff/pending lists what is not met.

### Every row at every corner

A figure of a mismatch row gives the least and greatest over its fixed-seed samples at tt, and vce_max is taken at 1.89 V.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | From |
|---|---|---|---|---|---|---|
| conversion gain, 60.5 GHz RF to 500 MHz IF, after trim | ≥ 12 dB | 15.9 | 15.4 | 16.1 | 14.4 | extracted core |
| conversion gain at the typical corner alone, after trim | ≥ 12 dB | 15.9 | – | – | – | extracted core |
| gain_slow_cold | printed | – | 15.4 | – | – | extracted core |
| gain_slow_hot | printed | – | – | 16.1 | – | extracted core |
| gain_fast_cold | printed | – | – | – | 14.4 | extracted core |
| untrimmed_tt | printed | 17.2 | – | – | – | extracted core |
| untrimmed_slow_cold | printed | – | 14.7 | – | – | extracted core |
| untrimmed_slow_hot | printed | – | – | 15.2 | – | extracted core |
| untrimmed_fast_cold | printed | – | – | – | 15 | extracted core |
| supply current with the LO running | ≤ 30 mA | 22.1 | – | – | – | extracted core |
| largest collector-emitter voltage of any npn13G2 in the conversion transient | ≤ 1.6 V | 1.42 | 1.47 | 1.39 | 1.45 | extracted core |
| LNA S21 at 60 GHz, at the trimmed code | ≥ 15 dB | 19.8 | 22.6 | 19.4 | 19.6 | extracted core |
| LNA mu, least from 1 to 110 GHz over every trim code | ≥ 1.05 | 1.31 | 1.31 | 1.31 | 1.3 | extracted core |
| input S11, largest from 57 to 64 GHz, at the trimmed code | ≤ -7 dB | -11.6 | -12.1 | -12.9 | -10.3 | extracted core |
| LNA noise figure at 60 GHz from .noise, source at 290 K, at the trimmed code | ≤ 6 dB | 3.3 | 3.09 | 4.62 | 2.21 | extracted core |
| supply tone over differential IF tone, least from 10 to 200 MHz | ≥ 25 dB | 67.1 | 61.8 | 58.2 | 44.1 | extracted core |
| supply rejection over mismatch samples | ≥ 25 dB | 44.2 to 61.5 (8 samples) | – | – | – | extracted core |
| largest model error on conversion gain against the transistors | ≤ 1 dB | 0.072 | 0.024 | 0.0417 | 0.0945 | model |
| input 1 dB compression point, from the model | ≥ -20 dBm (stretch) | -22.1 | -25 | -21.9 | -19.3 | model |
| receiver noise figure, an estimate from the model | ≤ 9 dB (stretch) | 4.26 | 3.95 | 5.7 | 3.33 | model |
| trimmed code, never pinned at 0 or 15 | ≥ 1, ≤ 14 | 5 | 11 | 11 | 6 | extracted core |
| least mu of each LNA stage alone, cut at the interstage plane, 1 to 110 GHz, every code | ≥ 1 | 1.07 | 1.1 | 1.11 | 1.04 | extracted core |
| LNA mu with every line inductance doubled, returns included, 1 to 110 GHz, every code | ≥ 1.05 | 1.29 | 1.29 | 1.3 | 1.28 | extracted core |
| least mu of each LNA stage alone with every line inductance doubled, every code | ≥ 1 | 1.07 | 1.1 | 1.1 | 1.03 | extracted core |

The gain spread after trim is 1.69 dB (limit 3 dB) and before trim 2.52 dB. slow_cold and slow_hot share one code, and their gains differ by -0.62 dB.

### Trim and conversion gain

Conversion gain is transducer gain from 50 Ω available power at 60.5 GHz to the 100 Ω load at 500 MHz, at the corner's supply and temperature, on the extracted core. The residuals are those of the production trim at 27 °C and 1.8 V, interpolated and measured. The largest VCE is taken over the transient at 1.89 V. LO leakage is the 60 GHz amplitude of the differential IF output, and the IF offset its mean, over the same window.

| Corner | Trim code | Interpolated residual (dB) | Measured residual (dB) | Gain at code 8 (dB) | Gain trimmed (dB) | Supply (mA) | Largest VCE (V) | LO at IF (mV peak) | IF offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | -0.19 | -0.06 | 17.18 | 15.94 | 22.1 | 1.416 | 17.6 | -0.01 |
| slow_cold | 11 | +0.06 | +0.16 | 14.67 | 15.45 | 24.4 | 1.474 | 16.5 | +0.01 |
| slow_hot | 11 | +0.06 | +0.16 | 15.20 | 16.07 | 23.9 | 1.387 | 12.9 | +0.01 |
| fast_cold | 6 | -0.19 | +0.02 | 15.00 | 14.37 | 23.4 | 1.455 | 24.3 | -0.03 |

### Model

The model cascades the LNA's S21 and S22 at 60.5 GHz with the mixer's input reflection, taken with the LO running, and the mixer and buffer gain from a 50 Ω source. The gain error is the largest difference from the transistors at codes 0, 8 and 15. Compression and noise are at the trimmed code. Noise figures are estimates, referred to a 50 Ω source at 290 K, because ngspice has no periodic noise analysis. The receiver figure is double sideband, as for direct conversion, and the single-sideband figure beside it counts the LNA's gain at the image (59.5 GHz).

| Corner | Gain error (dB) | Mixer and buffer gain (dB) | Mixer input reflection | Input P1dB (dBm) | LNA NF (dB) | Mixer and buffer NF, DSB (dB) | Receiver NF, DSB (dB) | Receiver NF, SSB (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.07 | -4.42 | 0.075 at +10° | -22.1 | 3.32 | 17.6 | 4.26 | 6.92 |
| slow_cold | 0.02 | -7.30 | 0.175 at +65° | -25.0 | 3.11 | 19.2 | 3.95 | 6.86 |
| slow_hot | 0.04 | -3.33 | 0.138 at +55° | -21.9 | 4.67 | 18.5 | 5.70 | 8.71 |
| fast_cold | 0.09 | -6.19 | 0.150 at -50° | -19.3 | 2.22 | 17.5 | 3.33 | 5.80 |

### LNA

S21 and noise figure at 60 GHz and S11 from 57 to 64 GHz are taken at the trimmed code, on the extracted core with its coils and lines as models. mu is the least from 1 to 110 GHz over all 16 codes, for the whole LNA, for each stage cut at the interstage plane, and with every line inductance doubled. |S22| is the largest over the codes. The noise figure is referred to a 50 Ω source at 290 K.

| Corner | S21 (dB) | S11 (dB) | NF (dB) | mu | stage mu | mu / stage mu, lines x2 | abs(S22) at 1 / 10 / 110 GHz |
|---|---|---|---|---|---|---|---|
| tt | 19.82 | -11.56 | 3.30 | 1.309 | 1.069 | 1.295 / 1.066 | 0.009 / 0.101 / 0.429 |
| slow_cold | 22.59 | -12.10 | 3.09 | 1.307 | 1.101 | 1.294 / 1.096 | 0.018 / 0.114 / 0.421 |
| slow_hot | 19.38 | -12.89 | 4.62 | 1.314 | 1.114 | 1.301 / 1.104 | 0.145 / 0.194 / 0.393 |
| fast_cold | 19.56 | -10.29 | 2.21 | 1.301 | 1.039 | 1.284 / 1.029 | 0.142 / 0.158 / 0.497 |

### Supply rejection and IF offset

10 mV tones at 10, 50 and 200 MHz on vcc, LO running, RF off, at the trimmed code, which each sample finds for itself. Samples are fixed-seed mismatch draws at tt. The IF offset is the differential DC output over the same window. Figures above about 55 dB lie near the bench's numerical floor (design notes, Benches).

| Corner | Trim code | 10 MHz (dB) | 50 MHz (dB) | 200 MHz (dB) | Least (dB) | IF offset (mV) |
|---|---|---|---|---|---|---|
| tt | 5 | 78.3 | 73.3 | 67.1 | 67.1 | -0.03 |
| slow cold | 11 | 64.4 | 61.8 | 62.8 | 61.8 | +0.04 |
| slow hot | 11 | 65.8 | 63.9 | 58.2 | 58.2 | -0.01 |
| fast cold | 6 | 46.5 | 44.1 | 46.4 | 44.1 | +0.02 |
| tt sample 1 | 3 | 69.2 | 61.5 | 63.8 | 61.5 | +0.57 |
| tt sample 2 | 6 | 60.7 | 58.1 | 57.8 | 57.8 | -3.71 |
| tt sample 3 | 3 | 64.0 | 59.5 | 53.8 | 53.8 | +2.42 |
| tt sample 4 | 4 | 62.8 | 60.6 | 58.8 | 58.8 | -0.58 |
| tt sample 5 | 6 | 47.9 | 47.2 | 44.2 | 44.2 | -7.61 |
| tt sample 6 | 6 | 71.0 | 64.0 | 56.0 | 56.0 | -0.75 |
| tt sample 7 | 9 | 61.2 | 57.8 | 51.3 | 51.3 | -1.64 |
| tt sample 8 | 8 | 54.1 | 51.2 | 46.1 | 46.1 | -7.77 |

### Main curves

![LNA S-parameters, mu and mu' at each corner](lna.png)

![Conversion gain against trim code, model and transistors](gain_code.png)

![Receiver input compression from the model](compression.png)

![Supply rejection against tone frequency, corners and samples](psrr.png)

![IF output at tt](conversion_tt.png)
<!-- end generated -->
