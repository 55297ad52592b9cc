* LNA core

* Ports
* | Port            | Connects to                                            |
* |-----------------|--------------------------------------------------------|
* | pad_in          | rf_in line, pad side of the input DC block             |
* | match_in        | device side of the input DC block, to the base coil    |
* | b1              | stage-1 base, from the base coil                       |
* | e1              | stage-1 emitters, to the degeneration coil             |
* | c1              | stage-1 collector, to the load coil                    |
* | vd1             | stage-1 decoupled supply, cold end of the load coil    |
* | couple          | stage-1 side of the interstage DC block                |
* | e2              | stage-2 emitters, to the degeneration coil             |
* | c2              | stage-2 collector, to the load coil                    |
* | vd2             | stage-2 decoupled supply, cold end of the load coil    |
* | pad_out         | rf_out side of the output DC block                     |
* | damp            | return of the output shunt coil                        |
* | trap            | bypass of the damping resistor, via the trap coil      |
* | rk1 rk2         | returns of the stage-1 and stage-2 cascode-base bypass |
* | rd1 rd2         | returns of the stage-1 and stage-2 supply decoupling   |
* | rr              | return of the reference and multiplier bypasses        |
* | rt              | return of the damping resistor and trap capacitor      |
* | ib_lna1 ib_lna2 | stage bias currents into the mirror references         |
* | ib_cas          | bias current into the cascode base multiplier          |
* | vcc gnd         | supply                                                 |

* The core is drawn and carries no wire loads, so its RF figures come from its extraction.
* Each stage is two input PCells and one cascode PCell of Nx up to 10, because every npn13G2
* instance costs a transient about as much as a PSP device. The kit draws each instance's area
* with its own 10 % sigma whatever its Nx, so a stage of three instances detunes more per
* mismatch sample than one of many Nx 1 devices (S21 at 60 GHz rms 0.34 dB over 8 samples at tt).

.subckt lna_core pad_in match_in b1 e1 c1 vd1 couple e2 c2 vd2 pad_out damp trap
+ rk1 rk2 rd1 rd2 rr rt ib_lna1 ib_lna2 ib_cas vcc gnd

* input DC block
* 700 fF, series arm of the input match with the base coil
xcin pad_in match_in cap_cmim w=21.54u l=21.54u

* stage 1
* 2 x Nx 5, 3.5 mA at code 8 (0.35 mA/Nx), sizing table tt_27C row nx1_j0.25.
* Ten emitters rather than sixteen cut the capacitance at j1, where the cascode's noise enters.
xq1a j1 b1 e1 gnd npn13G2 Nx=5
xq1b j1 b1 e1 gnd npn13G2 Nx=5
* Nx 8 at 0.44 mA/Nx, between rows nx1_j0.25 and nx1_j0.50
xq2 c1 k1 j1 gnd npn13G2 Nx=8

* stage-1 mirror reference
* The emitter resistor makes the stage current grow faster than the pin current
* (3.0 times from code 0 to 15 for 1.75 times at the pin), so the upper codes still
* move the gain. rsil (+3100 ppm/K) tracks VT (+3300 ppm/K), so the law holds over temperature.
* 4 x Nx 1 at 66 uA each, only their VBE is used. Four instances match the two of the stage
* better than two would.
xqr1_0 ib_lna1 ref1_base ref1_emitter gnd npn13G2 Nx=1
xqr1_1 ib_lna1 ref1_base ref1_emitter gnd npn13G2 Nx=1
xqr1_2 ib_lna1 ref1_base ref1_emitter gnd npn13G2 Nx=1
xqr1_3 ib_lna1 ref1_base ref1_emitter gnd npn13G2 Nx=1
* 220 Ohm, 58 mV at 262 uA (code 8), w 1 um to keep it short enough to draw
xrre1 ref1_emitter gnd gnd rsil w=1u l=30.44u
* 13.2 kOhm, about the stage-to-reference current ratio times xrb1, so the
* base-current drops cancel at mid-range
xrr1 ib_lna1 ref1_base gnd rppd w=0.5u l=25.7u
* 1 kOhm base feed, 0.1 dB of noise figure
xrb1 ib_lna1 b1 gnd rppd w=0.5u l=1.69u
* 603 fF, shunts reference noise at RF
xcr1 ib_lna1 rr cap_cmim w=20u l=20u

* stage-1 supply
* 35 Ohm, gives the stage-1 output a resistive load below 10 GHz. Its 0.12 V at code 8 holds
* the stage-1 cascode under 1.45 V of VCE with -20 dBm at rf_in and 1.89 V. w 6 um for 5.5 mA
* at code 15.
xrd1 vcc vd1 gnd rsil w=6u l=28.76u
* 603 fF
xcd1 vd1 rd1 cap_cmim w=20u l=20u

* interstage DC block
* 50 fF, series arm of the interstage match into the stage-2 base
xcc couple b2 cap_cmim w=5.75u l=5.75u

* stage 2
* 2 x Nx 8, 5.6 mA at code 8 (0.35 mA/Nx), between rows nx1_j0.25 and nx1_j0.50. The stage
* carries the whole swing into the mixer, so its current is set for output compression
* (the LNA's gain into the mixer falls 1 dB near -15 dBm at rf_in).
xq3a j2 b2 e2 gnd npn13G2 Nx=8
xq3b j2 b2 e2 gnd npn13G2 Nx=8
* Nx 8 at 0.70 mA/Nx, between rows nx1_j0.50 and nx1_j0.75
xq4 c2 k2 j2 gnd npn13G2 Nx=8

* stage-2 mirror reference
* 4 x Nx 1 at 53 uA each. The stage current grows 3.0 times from code 0 to 15, which gives
* the trim its range (5.2 dB of S21 at tt).
xqr2_0 ib_lna2 ref2_base ref2_emitter gnd npn13G2 Nx=1
xqr2_1 ib_lna2 ref2_base ref2_emitter gnd npn13G2 Nx=1
xqr2_2 ib_lna2 ref2_base ref2_emitter gnd npn13G2 Nx=1
xqr2_3 ib_lna2 ref2_base ref2_emitter gnd npn13G2 Nx=1
* 320 Ohm, 67 mV at 210 uA (code 8), w 0.5 um to keep it short enough to draw
xrre2 ref2_emitter gnd gnd rsil w=0.5u l=22.0u
* 19.9 kOhm, 20 times xrb2 as for stage 1
xrr2 ib_lna2 ref2_base gnd rppd w=0.5u l=38.93u
* 1 kOhm base feed
xrb2 ib_lna2 b2 gnd rppd w=0.5u l=1.69u
* 603 fF reference bypass
xcr2 ib_lna2 rr cap_cmim w=20u l=20u

* stage-2 supply
* 37 Ohm, a resistive load below 10 GHz as for stage 1. Its 0.2 V at code 8 keeps the stage-2
* cascode under 1.5 V of VCE with -20 dBm at rf_in and 1.89 V. A larger drop would saturate it
* at the bottom of the swing near -15 dBm at 1.71 V. w 6 um for 8.5 mA at code 15.
xrd2 vcc vd2 gnd rsil w=6u l=30.48u
* 603 fF
xcd2 vd2 rd2 cap_cmim w=20u l=20u

* output DC block and damping
* 38 fF, series arm of the output match. With the load coil it puts about 75 to 110 Ohm on
* the stage-2 collector across the band and the corners, so the collector swings about 0.4 V
* with -20 dBm at rf_in.
xcout c2 pad_out cap_cmim w=5u l=5u
* 50 Ohm, what rf_out sees through the shunt coil below 10 GHz and near 110 GHz
xrdamp damp rt gnd rsil w=2u l=13.13u
* 87 fF, series-resonant with the trap coil near 33 GHz, so the resistor is partly bypassed in band
xcdamp trap rt cap_cmim w=7.56u l=7.56u

* cascode base voltage
* vcas is 1.86 VBE of xqv at 27 C (1.44 V at tt). The upper arm is rhigh and rppd in series over
* an rhigh lower arm, so the ratio rises with temperature (+170 against -2300 ppm/K) and the lower
* devices keep 0.45 V or more of VCE from slow_cold to slow_hot up to code 15. With rhigh alone
* they fell to 0.39 V at slow_hot. The ratio goes no higher, because ib_cas is left only 0.27 V
* at slow_cold. rppd also falls 12 % against rhigh at res_wcs, so part of the upper arm stays
* rhigh. rsil would need some 3000 squares here.
* Nx 1 at 64 uA, only its VBE is used
xqv qv_collector mult_base gnd gnd npn13G2 Nx=1
* 2.8 kOhm in the collector holds xqv at 1.40 V of VCE at fast_cold, where vcas reaches 1.55 V
xrqv ib_cas qv_collector gnd rppd w=0.5u l=5.25u
* 7.8 kOhm rhigh and 15.4 kOhm rppd over 27 kOhm
xrv1a ib_cas mult_mid gnd rhigh w=0.5u l=2.3u
xrv1b mult_mid mult_base gnd rppd w=0.5u l=30u
xrv2 mult_base gnd gnd rhigh w=0.5u l=8.25u
* 1.35 pF, the outer capacitor of each C-R-C network
xcvc ib_cas rr cap_cmim w=30u l=30u

* cascode base bypass
* Half of each bypass returns to its stage's decoupled supply (vd1, vd2), so the loop from the
* cascode base through the collector load closes inside the core and no ground line lies in it.
* Returned to gnd alone, the bypass took stage-1 mu to 0.78 at fast_cold, code 15, every line doubled.
* The two halves stand side by side over the cascode, each 8.6 um wide, so both abut its base.
* 30 Ohm between the bypass and xcvc damps their resonance.
xrk1 ib_cas k1 gnd rsil w=2u l=7.36u
* 303 fF each at xq2
xck1 k1 rk1 cap_cmim w=8.6u l=23.3u
xck1s k1 vd1 cap_cmim w=8.6u l=23.3u
xrk2 ib_cas k2 gnd rsil w=2u l=7.36u
* 303 fF each at xq4
xck2 k2 rk2 cap_cmim w=8.6u l=23.3u
xck2s k2 vd2 cap_cmim w=8.6u l=23.3u
.ends lna_core
