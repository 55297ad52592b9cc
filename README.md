# Pegarx

Pegarx is a 60 GHz receiver front end for IHP SG13G2, the I path of a direct-conversion radio for short-range multi-gigabit links. A two-stage npn13G2 cascode LNA, designed for unconditional stability by the mu-factor, amplifies a 57 to 64 GHz input from a 50 Ω source. A single-balanced active mixer, driven from a 0 dBm LO through a lumped balun, converts it to IF, and an emitter-degenerated differential buffer drives a 100 Ω differential load. A bias block mirrors a 200 µA bench reference into every stage and sets the LNA current with a 4-bit trim DAC from four static pins.

```
                     vcc 1.71 to 1.89 V
                          |
 rf_in  ---[ lna: coils + lna_core ]---[ mixer ]---[ if_buffer ]--- if_p, if_n
 50 ohm        ^  ^  ^                  ^  ^  ^          ^          100 ohm between,
               |  |  |            lo_p  |  |  | lo_n     |          0.3 pF each to gnd
               |  |  |   lo_in ---[ balun ]---+ vlo      |
               |  |  |   50 ohm, 0 dBm                   |
 iref ----[ bias: sg13_hv mirrors, 4-bit DAC ]-----------+
 trim3..0  ib_lna1 ib_lna2 ib_cas   ib_mix ib_lo         ib_buf
```

The design contains no logic, no self-biased block and no feedback amplifier. Every current comes from the bench reference through MOS mirrors, and the trim pins drive the DAC switches directly.

## Results

Every figure below comes from the signoff run of commit ae8c7ed (`signoff run signoff/pegarx.toml`, four corners and eight mismatch samples), simulated on the schematic netlists. The LNA core is not drawn yet, so the rows that the specification judges on the extracted core are judged on the schematic for now. The datasheet (doc/datasheet.md) has the figures of every corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| conversion gain after trim | at least 12 dB | 13.11 dB | slow_hot | met |
| conversion gain at tt | at least 12 dB | 16.06 dB | tt | met |
| gain spread after trim | at most 3 dB | 2.95 dB | four corners | met |
| gain spread before trim | printed | 6.43 dB | four corners | |
| supply current | at most 30 mA | 23.9 mA | tt | met |
| largest VCE at 1.89 V | at most 1.6 V | 1.528 V | fast_cold | met |
| LNA S21 at 60 GHz | at least 15 dB | 16.57 dB | slow_hot | met |
| LNA noise figure | at most 6 dB | 5.44 dB | slow_hot | met |
| LNA mu, 1 to 110 GHz, every code | at least 1.05 | 1.251 | fast_cold | met |
| input S11, 57 to 64 GHz | at most −7 dB | −11.51 dB | slow_hot | met |
| supply rejection | at least 25 dB | 75.1 dB | fast_cold | met |
| supply rejection with mismatch | at least 25 dB | 23.1 dB | tt sample 1 | not met, pending |
| each LNA stage's own mu (project row) | at least 1 | 1.100 | fast_cold | met |
| trim code within 1 to 14 (project row) | 1 to 14 | 0 and 15 | fast_cold, slow | not met, pending |
| model agreement | at most 1 dB | | | not built yet |
| input P1dB, from the model (stretch) | at least −20 dBm | | | not built yet |
| receiver noise figure, from the model (stretch) | at most 9 dB | | | not built yet |

signoff/pending lists every open item with its reason, and `signoff run` prints them. Until they are closed its verdict is SIGNOFF OPEN, which is not a sign-off.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | every simulation, with the kit's compiled models |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models (npn13G2, sg13_hv MOS, rsil, rppd, rhigh, cap_cmim) |
| Python 3.11 | measurements, trim and bench drivers, with numpy, scikit-rf, matplotlib and pytest (requirements.txt) |

## Getting started

On a fresh machine, two commands do all the set-up and run:

```
make        # the conversion bench at the typical corner, with its figures
make test   # the tests, then signoff run on every configuration in signoff/
```

`bash .ci/run` installs the Python packages and runs `make test`, as CI does. Other targets are `make lna`, `make psrr` (one bench at `CORNER`, tt by default), `make blocks` (each block's own testbench at tt), `make op-table` (operating points at fast_cold and slow_cold), `make psrr-step` (the supply-rejection step comparison), `make sizing` (the npn13G2 tables) and `make docs LABEL=...` (the datasheet's tables and plots from a whole signoff run in build/signoff/pegarx).

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block: lna_core, lna (coils and lines around the core), mixer, if_buffer, bias and the top level pegarx with the LO balun |
| models/passives.sp | lumped coil, line and balun models |
| sizing/ | the npn13G2 fT, fmax and NFmin tables against current density, and their generator |
| benches/ | the ngspice decks of the sign-off benches, and blocks/ for each block alone |
| pegarx/ | measurements (S-parameters and mu, noise figure, tone amplitude, VCE scan), the production trim and the bench drivers |
| tests/ | pytest cases of the measurements and passive models |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review table, design notes, and the plots lna_tt.png and conversion_tt.png (generated by pegarx/plots.py) |

The benches conversion, lna and psrr are command benches. Each runs the production trim first (conversion gain at codes 4 and 12 at 27 C and 1.8 V), because benches share no results. Items not met yet are listed in signoff/pending with their figures, and `signoff run` prints them.
