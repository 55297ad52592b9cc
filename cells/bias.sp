* Pegarx bias and LNA trim DAC

.subckt bias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc gnd

* Every nMOS sink is built from 1u/2u fingers at 1.25 uA each (tt), and every
* pMOS mirror family from fingers of one width and length, so each ratio is a
* finger count.

* reference diode
* 160 fingers for 200 uA at 1.25 uA/finger, VGS about 0.8 V at tt
xref iref iref gnd gnd sg13_hv_nmos w=160u l=2u ng=160 as=30.7p ad=30.4p ps=223.4u pd=220.8u
* 0.6 pF holds the gate line against pickup from the sinks' drains
xcref iref gnd cap_cmim w=20u l=20u

* mixer and buffer family
* 40 fingers sink 50 uA into the main pMOS diode
xsink_main main_diode iref gnd gnd sg13_hv_nmos w=40u l=2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
* 2 fingers of 10u/1u at 25 uA/finger, VSG about 1.05 V at tt
xdiode_main main_diode main_diode vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 12 fingers, 6 x diode for 300 uA
xout_mix ib_mix pmain vcc vcc sg13_hv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
* 20 fingers, 10 x diode for 500 uA
xout_buf ib_buf pmain vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* Filter the gate line with 20 kOhm and 2 pF to vcc (4 MHz) so the output
* VSG holds still under supply ripple, because the sink drains load the diode
* node to gnd above a few MHz. The 20 kOhm rsil is 2850 squares, drawn as a
* serpentine, and carries no DC current.
xrmain main_diode pmain gnd rsil w=0.5u l=1427u
xcmain pmain vcc cap_cmim w=36u l=36u

* low-compliance family for the VBE multipliers
* 20 fingers sink 25 uA
xsink_low low_diode iref gnd gnd sg13_hv_nmos w=20u l=2u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
* 4 fingers of 20u/2u at 6.25 uA/finger. The low density keeps VSD(sat) near 0.16 V at
* slow_cold, where the multipliers leave their sources only 0.26 to 0.29 V.
xdiode_low low_diode low_diode vcc vcc sg13_hv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
* single device, 16 fingers of 20u/2u, 4 x diode for 100 uA
xout_cas ib_cas plow vcc vcc sg13_hv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u
* same as xout_cas
xout_lo ib_lo plow vcc vcc sg13_hv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u
* gate line filter as for the main family
xrlow low_diode plow gnd rsil w=0.5u l=1427u
xclow plow vcc cap_cmim w=36u l=36u

* trim DAC
* The DAC diode carries 3.75 uA x (20 + code), with the offset from one sink of 60
* fingers and the LSB from one sink of 3 fingers (1.25 uA per finger). It runs
* from 75 to 131 uA, 105 uA at code 8. The outputs copy it 2.5 and 2.0 times, so
* ib_lna1 steps by 9.4 uA and ib_lna2 by 7.5 uA. Change the range through the offset
* fingers and the step through the bit fingers. Every switch is 1u wide per sink
* finger at l = 0.5u, so every sink drops the same 15 mV and sees the same drain voltage.
* Each bit is one sink of the bit's whole width. The kit draws the mismatch of an sg13_hv
* device from its own total area, so a wide sink matches as well as separate unit cells
* (code-step error over 8 samples rms 3.5 % merged against 4.7 % as units) and saves 11
* PSP devices in every transient.

* offset sink and its switch, held on
xsink_offset offset iref gnd gnd sg13_hv_nmos w=60u l=2u ng=60 as=11.7p ad=11.4p ps=85.4u pd=82.8u
xswitch_offset dac_diode vcc offset gnd sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* bit 0, 3 fingers
xsink_b0 bit0 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b0 dac_diode trim0 bit0 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bit 1, 6 fingers
xsink_b1 bit1 iref gnd gnd sg13_hv_nmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xswitch_b1 dac_diode trim1 bit1 gnd sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* bit 2, 12 fingers
xsink_b2 bit2 iref gnd gnd sg13_hv_nmos w=12u l=2u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
xswitch_b2 dac_diode trim2 bit2 gnd sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* bit 3, 24 fingers
xsink_b3 bit3 iref gnd gnd sg13_hv_nmos w=24u l=2u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u
xswitch_b3 dac_diode trim3 bit3 gnd sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* DAC diode and LNA outputs
* 4 fingers of 10u/1u at 26 uA/finger (code 8), as in the main family
xdiode_dac dac_diode dac_diode vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 10 fingers of 10 um, 2.5 x diode for 262 uA at code 8
xout_lna1 ib_lna1 pdac vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* 8 fingers of 10 um, 2.0 x diode for 210 uA at code 8
xout_lna2 ib_lna2 pdac vcc vcc sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* gate line filter as for the main family
xrdac dac_diode pdac gnd rsil w=0.5u l=1427u
xcdac pdac vcc cap_cmim w=36u l=36u
.ends bias
