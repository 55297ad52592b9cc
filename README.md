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

The design contains no logic, because the trim code is static and its four pins drive the DAC's switches directly, so nothing is clocked or stored. It has no self-biased block and no feedback amplifier either, and every current comes from the bench reference through MOS mirrors.

## Results

Every figure below comes from run bc67ac0, the signoff run of commit bc67ac0 (`make signoff`: `signoff run` on signoff/pegarx.toml and signoff/lna_core.toml, four corners and eight mismatch samples). Every bench that drives rf_in holds the SoC's RF pad, 30 fF from rf_in to gnd. The LNA core is drawn, and every LNA row and every transient simulates its extraction (capacitance only) with the schematic mixer, IF buffer and bias block ("extracted core" below). signoff labels the receiver's rows "on the schematic", because their benches also hold those schematic cells. Model rows come from pegarx/model.py, whose parameters come from block runs on the same netlists at each corner. The datasheet (doc/datasheet.md) has the figures of every corner.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| conversion gain after trim, 60.5 GHz | at least 12 dB | 15.93 dB | fast_cold | extracted core | met |
| conversion gain at tt | at least 12 dB | 16.43 dB | tt | extracted core | met |
| conversion gain after trim at 57.5, 60.5 and 63.5 GHz (project row) | at least 12 dB | 15.53 dB | fast_cold | extracted core | met |
| gain ripple over those three points (project row, stretch) | at most 2 dB | 1.03 dB | tt | extracted core | met |
| gain spread after trim | at most 3 dB | 0.51 dB | four corners | extracted core | met |
| gain spread before trim | printed | 1.34 dB | four corners | extracted core | |
| supply current | at most 30 mA | 26.4 mA | tt | extracted core | met |
| largest VCE at 1.89 V, −40 dBm | at most 1.6 V | 1.412 V | slow_cold | extracted core | met |
| largest VCE at 1.89 V, −20 dBm at 57.5, 60.5 and 63.5 GHz (project row) | at most 1.6 V | 1.508 V | fast_cold | extracted core | met |
| LNA S21 at 60 GHz | at least 15 dB | 15.99 dB | slow_hot | extracted core | met |
| LNA S21, least from 57 to 64 GHz (project row) | at least 15 dB | 15.50 dB | slow_hot | extracted core | met |
| LNA noise figure | at most 6 dB | 4.94 dB | slow_hot | extracted core | met |
| LNA mu, 1 to 110 GHz, every code | at least 1.05 | 1.409 | fast_cold | extracted core | met |
| input S11, 57 to 64 GHz | at most −7 dB | −11.20 dB | fast_cold | extracted core | met |
| supply rejection | at least 25 dB | 75.2 dB | slow_cold | extracted core | met |
| supply rejection with mismatch | at least 25 dB | 38.2 dB | tt sample 4 | extracted core | met |
| model agreement on conversion gain, codes 0, 8 and 15 | at most 1 dB | 0.048 dB | tt | model against extracted core | met |
| input P1dB (stretch) | at least −20 dBm | −18.4 dBm | slow_cold | model | met |
| receiver noise figure, double sideband (stretch, estimate) | at most 9 dB | 6.02 dB | slow_hot | model | met |
| trim code within 1 to 14 (project row) | 1 to 14 | 6 to 9 | four corners | extracted core | met |
| each LNA stage's own mu (project row) | at least 1 | 1.054 | fast_cold | extracted core | met |
| LNA mu, every line doubled (project row) | at least 1.05 | 1.374 | slow_cold | extracted core | met |
| each stage's mu, every line doubled (project row) | at least 1 | 1.043 | fast_cold | extracted core | met |
| LNA mu of the drawn core at mid-scale bias (lna_core's row) | at least 1.05 | 1.423 | fast_cold | extracted | met |

The receiver noise figure is an estimate, because ngspice has no periodic noise analysis. Its single-sideband value, printed beside it, is 9.00 dB at slow_hot.

lna_core passes the kit's DRC with no error and matches its schematic in LVS. Two planted faults (a missing via in the layout and a bypassed output damping network in the LNA) are caught in run bc67ac0. The third, a mixer input coil entered as 22 pH instead of 220 pH, was judged there by the typical corner's gain row, which the trim hid (12.12 dB at code 15), so it is now judged by the band row, where the patched circuit reads 5.0 to 10.0 dB at the four corners (design notes, Mixer, balun and buffer). In `bash .ci/run` of commit c992d06 in a fresh clone with an empty HOME, every planted fault is caught and both configurations end in SIGNOFF PASS. That CI took 140.7 CPU minutes and 26 min 40 s on 8 cores, over the project's budget of 90 CPU minutes and 25 minutes, which stands open in signoff/pending (ci_budget). The input P1dB and the band ripple are stretch rows, which signoff prints and which gate nothing. Items that are not built yet (the drawn core's current density and ground, each stage's mu to 200 GHz) and the trim at the crossed corners stand in signoff/pending, and `signoff run` prints that list.

Figures that no row holds, from runs on the same circuits: on transistors the receiver's input P1dB is −17.8 dBm at tt and −18.5 dBm at slow_cold (`make compression CORNER=tt,slow_cold` at commit bc67ac0), against −17.7 and −18.4 dBm from the model. The IF response after trim, at 1 and 1.5 GHz against 500 MHz, is in the datasheet (`make if-response`). At the crossed corners (`make crossed` at commit bc67ac0) the trim pins at code 15 and 0 where the npn13G2 corner runs opposite the resistor and capacitor corners, and the LNA's least S21 in band falls to 14.54 dB at 85 C with hbt wcs against res and cap bcs (signoff/pending), while the conversion gain stays at 13.35 dB or more across the band.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | every simulation, with the kit's compiled models |
| KLayout, Magic and Netgen | DRC, extraction and LVS of the drawn core, run by signoff |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models (npn13G2, sg13_hv MOS, rsil, rppd, rhigh, cap_cmim) and the PCells that the layout script places |
| Python 3.11 | measurements, trim, bench drivers and the layout script, with numpy, scikit-rf, matplotlib, pytest, gdstk and the klayout module (requirements.txt) |

## Getting started

On a fresh machine, two commands do all the set-up and run:

```
make        # the conversion bench at the typical corner, with its figures
make test   # the tests, then signoff run on every configuration in signoff/
```

`bash .ci/run` installs the Python packages and runs `make test`, as CI does. `make test` draws the core (`make layout`, which writes build/gds/lna_core.gds and doc/lna_core_layout.png) before it runs signoff.

Other targets:

| Target | Runs |
|---|---|
| `make lna`, `make psrr`, `make model`, `make compression` | one bench at `CORNER` (tt by default, several as `CORNER=tt,fast_cold`) |
| `make trim CORNER=...` | the production trim at one corner, which writes its code and measured residual into the datasheet's trim table |
| `make blocks` | each block's own testbench at `CORNER` |
| `make crossed` | the receiver's benches at corners that cross the specification's (benches/crossed.toml) |
| `make op-table` | operating points at fast_cold and slow_cold |
| `make psrr-step`, `make psrr-residual`, `make settle-check` | the comparisons behind the benches' step, tolerance and settling |
| `make psrr-whole`, `make psrr-compare` | the supply-rejection bench with whole periods of every tone in 100 ns, and its fit held against them and against the tones off |
| `make if-response` | conversion gain at IF 0.5, 1 and 1.5 GHz after trim at `CORNER`, written into the datasheet's IF response table |
| `make sizing` | the npn13G2 tables |
| `make docs LABEL=...` | the datasheet's tables and plots from a whole signoff run in build/signoff/pegarx |

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block: lna_core, lna (coils and lines around the core), mixer, if_buffer, bias and the top level pegarx with the LO balun |
| models/passives.sp | lumped coil, line and balun models |
| layout/ | lna_core.py, the gdstk script that draws the LNA core |
| sizing/ | the npn13G2 fT, fmax and NFmin tables against current density, and their generator |
| benches/ | the ngspice decks of the sign-off benches and of the model's block runs, and blocks/ for each block alone |
| pegarx/ | measurements (S-parameters and mu, noise figure, tone amplitude, VCE scan, compression), the self-heating start, the production trim, the receiver model (model.py) with the block runs that set it, and the bench drivers |
| tests/ | pytest cases of the measurements and passive models, and in faults/ the planted faults |
| signoff/ | the sign-off configurations (the receiver and the drawn core), the specification's limits and the pending list |
| doc/ | datasheet, design review table, design notes, the plots lna.png, gain_code.png, compression.png, psrr.png and conversion_tt.png (generated by pegarx/plots.py from a whole signoff run) and lna_core_layout.png (generated by layout/lna_core.py) |

The benches conversion, lna, psrr and model are command benches. Each judges the receiver at the code of the production trim (conversion gain at codes 4 and 12 at 27 C and 1.8 V against a target of 16.5 dB, then the picked code once more, and a step of one code when it misses by more than half a step). The trim runs once for each circuit and process in a signoff run: every other point whose trim would simulate the same decks (slow_cold and slow_hot, a corner at 1.89 V, the same corner in another bench) waits for it and takes its code, and its log names the point that made it. Each mismatch sample is trimmed on its own. Every transient starts with each npn13G2 that the LO heats or cools held at the temperature that the LO sets, measured by a first short run (design notes, Benches). Items not met yet are listed in signoff/pending with their figures, and `signoff run` prints them.
