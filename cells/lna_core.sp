* LNA core

* Ports
* | Port            | Connects to                                          |
* |-----------------|------------------------------------------------------|
* | pad_in          | rf_in line, pad side of the input DC block           |
* | match_in        | device side of the input DC block, to the base coil  |
* | b1              | stage-1 base, from the base coil                     |
* | e1              | stage-1 emitters, to the degeneration coil           |
* | c1              | stage-1 collector, to the load coil                  |
* | vd1             | stage-1 decoupled supply, cold end of the load coil  |
* | couple          | stage-1 side of the interstage DC block              |
* | e2              | stage-2 emitters, to the ground line                 |
* | c2              | stage-2 collector, to the load coil                  |
* | vd2             | stage-2 decoupled supply, cold end of the load coil  |
* | pad_out         | rf_out side of the output DC block                   |
* | damp            | return of the output shunt coil                      |
* | trap            | bypass of the damping resistor, via the trap coil    |
* | ib_lna1 ib_lna2 | stage bias currents into the mirror references       |
* | ib_cas          | bias current into the cascode base multiplier        |
* | vcc gnd         | supply                                               |

.subckt lna_core pad_in match_in b1 e1 c1 vd1 couple e2 c2 vd2 pad_out damp trap
+ ib_lna1 ib_lna2 ib_cas vcc gnd

* input DC block
* 193 fF, 14 Ohm at 60 GHz, part of the series input match with the base coil
xcin pad_in match_in cap_cmim w=11.3u l=11.3u

* stage 1
* 2 x Nx 8 at 2 mA each, sizing table tt_27C row nx8_j0.25, low density so gain follows the trim current
xq1a j1 b1 e1 gnd npn13G2 Nx=8
xq1b j1 b1 e1 gnd npn13G2 Nx=8
* Nx 8 at 4 mA, row nx8_j0.50, a smaller cascode raised the noise figure through its base resistance
xq2 c1 k1 j1 gnd npn13G2 Nx=8

* stage-1 mirror reference
* The emitter resistor makes the stage current grow as ib*exp(ib*R/VT), so the upper trim codes
* still move the gain. rsil (+3100 ppm/K) tracks VT (+3300 ppm/K), so the expansion holds over temperature.
* Nx 2 at 0.31 mA (0.15 mA/Nx), nearest row nx2_j0.25, 1.6 times below the stage density because of its emitter resistor
xqr1 ib_lna1 ref1_base ref1_emitter gnd npn13G2 Nx=2
* 56 Ohm, 17 mV at 0.31 mA
xrre1 ref1_emitter gnd gnd rsil w=2u l=14.86u
* 12 kOhm, drops the reference base current by as much as xrb1 drops the stage base current
xrr1 ib_lna1 ref1_base gnd rppd w=0.5u l=23.36u
* 1 kOhm base feed, 0.1 dB of noise figure
xrb1 ib_lna1 b1 gnd rppd w=0.5u l=1.69u
* 600 fF, shunts reference noise at RF
xcr1 ib_lna1 gnd cap_cmim w=20u l=20u

* stage-1 supply
* 20 Ohm, gives the stage-1 output a resistive load below 10 GHz, w 6 um for 4 mA (5.4 mA at code 15)
xrd1 vcc vd1 gnd rsil w=6u l=15.91u
* 600 fF, 4.4 Ohm at 60 GHz
xcd1 vd1 gnd cap_cmim w=20u l=20u

* interstage DC block
* 126 fF, series arm of the interstage match
xcc couple b2 cap_cmim w=9.1u l=9.1u

* stage 2
* 2 x Nx 8 at 2.75 mA each, 0.34 mA/Nx, between rows nx8_j0.25 and nx8_j0.50, sized for compression
xq3a j2 b2 e2 gnd npn13G2 Nx=8
xq3b j2 b2 e2 gnd npn13G2 Nx=8
* Nx 8 at 5.5 mA, row nx8_j0.75
xq4 c2 k2 j2 gnd npn13G2 Nx=8

* stage-2 mirror reference
* Nx 2 at 0.43 mA, 0.22 mA/Nx, near row nx2_j0.25
xqr2 ib_lna2 ref2_base ref2_emitter gnd npn13G2 Nx=2
* 41 Ohm, 18 mV at 0.43 mA
xrre2 ref2_emitter gnd gnd rsil w=2u l=10.53u
* 12 kOhm, matches the base-current drop of xrb2
xrr2 ib_lna2 ref2_base gnd rppd w=0.5u l=23.36u
* 1 kOhm base feed
xrb2 ib_lna2 b2 gnd rppd w=0.5u l=1.69u
* 600 fF reference bypass
xcr2 ib_lna2 gnd cap_cmim w=20u l=20u

* stage-2 supply
* 10 Ohm, w 8 um for 5.5 mA (7.3 mA at code 15)
xrd2 vcc vd2 gnd rsil w=8u l=10.17u
* 600 fF
xcd2 vd2 gnd cap_cmim w=20u l=20u

* output DC block and damping
* 17 fF, series arm of the output match
xcout c2 pad_out cap_cmim w=3.3u l=3.3u
* 50 Ohm, what rf_out sees through the shunt coil below 10 GHz and near 110 GHz
xrdamp damp gnd gnd rsil w=2u l=13.13u
* 84 fF, series-resonant with the trap coil near 45 GHz, so the resistor is mostly bypassed in band
xcdamp trap gnd cap_cmim w=7.4u l=7.4u

* cascode base voltage
* vcas is 1.71 VBE of xqv, which runs at 0.06 mA/Nx, or about 1.55 VBE of the stage devices.
* Nx 1 at 60 uA, below row nx1_j0.25, only its VBE is used
xqv ib_cas mult_base gnd gnd npn13G2 Nx=1
* 20 kOhm and 28 kOhm, the ratio sets vcas, rhigh keeps them short
xrv1 ib_cas mult_base gnd rhigh w=0.5u l=6.08u
xrv2 mult_base gnd gnd rhigh w=0.5u l=8.55u
* 1.35 pF, the outer capacitor of each C-R-C network
xcvc ib_cas gnd cap_cmim w=30u l=30u

* cascode base bypass
* Each bypass must abut its cascode. 5 pH in series with it lowers the stage-1 mu to 1.02 at
* fast_cold and code 15, and 7 pH to 0.95. 30 Ohm between the bypass and xcvc damps their resonance.
xrk1 ib_cas k1 gnd rsil w=2u l=7.36u
* 600 fF at xq2
xck1 k1 gnd cap_cmim w=20u l=20u
xrk2 ib_cas k2 gnd rsil w=2u l=7.36u
* 600 fF at xq4
xck2 k2 gnd cap_cmim w=20u l=20u

* estimated wire loads, 20 um at 0.1 fF/um, 5 um at the cascode junctions
cw_b1 b1 gnd 2f
cw_j1 j1 gnd 0.5f
cw_c1 c1 gnd 2f
cw_b2 b2 gnd 2f
cw_j2 j2 gnd 0.5f
cw_c2 c2 gnd 2f
cw_out pad_out gnd 2f
.ends lna_core
