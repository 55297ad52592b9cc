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
* 4 fingers of 10u/2u at 6.25 uA/finger keep VSD(sat) near 0.15 V at slow_cold
xdiode_low low_diode low_diode vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* single device, 16 fingers, 4 x diode for 100 uA down to 0.25 V of VSD
xout_cas ib_cas plow vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* same as xout_cas
xout_lo ib_lo plow vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* gate line filter as for the main family
xrlow low_diode plow gnd rsil w=0.5u l=1427u
xclow plow vcc cap_cmim w=36u l=36u

* trim DAC
* The DAC diode carries I0 + code x ILSB, with I0 from 7 cells of 8 fingers
* and ILSB from one cell of 3 fingers, so I0/ILSB = 56/3 = 18.67 and the
* diode current is 70 + 3.75 x code uA (100 uA at code 8). The outputs copy
* it 3.15 and 4.4 times, so ib_lna1 steps by 11.8 uA and ib_lna2 by 16.5 uA.
* Change the range through the I0 cell count or fingers, and the step
* through the unit fingers. Each cell has its own series switch, 1u wide per
* sink finger at l = 0.5u, so every cell drops the same 15 mV and sees the
* same drain voltage.

* offset cells, 8 sink fingers and an 8u switch each, switches held on
xsink_zero0 zero0 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_zero0 dac_diode vcc zero0 gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_zero1 zero1 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_zero1 dac_diode vcc zero1 gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_zero2 zero2 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_zero2 dac_diode vcc zero2 gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_zero3 zero3 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_zero3 dac_diode vcc zero3 gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_zero4 zero4 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_zero4 dac_diode vcc zero4 gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_zero5 zero5 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_zero5 dac_diode vcc zero5 gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_zero6 zero6 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_zero6 dac_diode vcc zero6 gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bit 0, one unit cell of 3 sink fingers and a 3u switch
xsink_b0u0 b0u0 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b0u0 dac_diode trim0 b0u0 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bit 1, two unit cells
xsink_b1u0 b1u0 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b1u0 dac_diode trim1 b1u0 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b1u1 b1u1 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b1u1 dac_diode trim1 b1u1 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bit 2, four unit cells
xsink_b2u0 b2u0 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b2u0 dac_diode trim2 b2u0 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b2u1 b2u1 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b2u1 dac_diode trim2 b2u1 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b2u2 b2u2 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b2u2 dac_diode trim2 b2u2 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b2u3 b2u3 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b2u3 dac_diode trim2 b2u3 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bit 3, eight unit cells
xsink_b3u0 b3u0 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u0 dac_diode trim3 b3u0 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b3u1 b3u1 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u1 dac_diode trim3 b3u1 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b3u2 b3u2 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u2 dac_diode trim3 b3u2 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b3u3 b3u3 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u3 dac_diode trim3 b3u3 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b3u4 b3u4 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u4 dac_diode trim3 b3u4 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b3u5 b3u5 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u5 dac_diode trim3 b3u5 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b3u6 b3u6 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u6 dac_diode trim3 b3u6 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_b3u7 b3u7 iref gnd gnd sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xswitch_b3u7 dac_diode trim3 b3u7 gnd sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DAC diode and LNA outputs
* 4 fingers of 10u/1u at 25 uA/finger (code 8), as in the main family
xdiode_dac dac_diode dac_diode vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 14 fingers of 9 um, 3.15 x diode for 315 uA at code 8
xout_lna1 ib_lna1 pdac vcc vcc sg13_hv_pmos w=126u l=1u ng=14 as=26.64p ad=23.94p ps=149.9u pd=131.3u
* 16 fingers of 11 um, 4.4 x diode for 440 uA at code 8
xout_lna2 ib_lna2 pdac vcc vcc sg13_hv_pmos w=176u l=1u ng=16 as=36.74p ad=33.44p ps=204.7u pd=182.1u
* gate line filter as for the main family
xrdac dac_diode pdac gnd rsil w=0.5u l=1427u
xcdac pdac vcc cap_cmim w=36u l=36u
.ends bias
