* IF buffer

.subckt if_buffer in_p in_n out_p out_n ib_buf vcc gnd

* differential pair
* Nx 8 a side at 0.85 mA/Nx, row nx8_j0.75 of tt_27C is the nearest. Nx is
* set by the emitter resistance, not by fT, which is ample at IF. Each side is
* two instances, because the kit draws each instance's area alone whatever
* its Nx, and two of them halve the variance of the pair's VBE offset.
xq5a out_n in_p emit_p gnd npn13G2 Nx=4
xq5b out_n in_p emit_p gnd npn13G2 Nx=4
xq6a out_p in_n emit_n gnd npn13G2 Nx=4
xq6b out_p in_n emit_n gnd npn13G2 Nx=4

* emitter degeneration
* 77 ohm, four fifths rhigh. Its -2300 ppm/K lifts the buffer's gain 1.6 dB
* from slow_cold to slow_hot, against the LNA's fall with temperature. The two
* resistors set the receiver's gain: scaling both by 0.85 or 1.17 moves it by
* +1.0 or -1.0 dB at tt and leaves the mixer and the operating point alone.
xrdeg emit_p degen gnd rppd w=20u l=1.02u
xrdeg2 degen emit_n gnd rhigh w=20u l=0.764u
* 0.66 pF across it lifts the response above 1 GHz against the mixer's pole
* and the load sources' drain capacitance. The IF response at 1.5 GHz falls
* 1.35 dB at slow_hot, and 2.6 dB without it.
xcdeg emit_p emit_n cap_cmim w=21u l=21u

* split tail
* 6.8 mA a side, 0.46 V of VDS at slow_cold against 0.22 V of VDS(sat). Each
* half is four instances of 180 um, because each instance's gate resistance
* makes noise that the split tail passes to the output differentially, and
* four instances a half carry a quarter of it. The halves carry 5 % less than
* their width ratio of 14.4, because the diode sits at 0.92 V of VDS and the
* halves near 0.6 V.
xmtail_p1 emit_p ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmtail_p2 emit_p ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmtail_p3 emit_p ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmtail_p4 emit_p ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmtail_n1 emit_n ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmtail_n2 emit_n ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmtail_n3 emit_n ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmtail_n4 emit_n ib_buf gnd gnd sg13_hv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
* mirror diode, 0.5 mA at about 0.92 V
xmdiode ib_buf ib_buf gnd gnd sg13_hv_nmos w=50u l=0.5u ng=5 as=18p ad=18p ps=13.6u pd=13.6u

* load current sources
* 4.5 mA of each side's 6.8 mA comes from a pMOS source, so the 100 ohm IF
* load takes most of the signal current. The mixer and buffer then lose 1 dB
* at +0.5 dBm of output at tt, against -3.3 dBm with rsil loads alone.
* 0.1 mA through the 10 um sink sets the 20 um diode, and each 960 um source
* mirrors it 48 times. Their 0.28 V of VDS(sat) leaves 0.1 V of margin at
* fast_cold, where the output sits highest.
xmpsink pdiode ib_buf gnd gnd sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpdiode pdiode pdiode vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmload_p out_p pdiode vcc vcc sg13_hv_pmos w=960u l=0.5u ng=96 as=185.4p ad=182.4p ps=1017.08u pd=996.48u
xmload_n out_n pdiode vcc vcc sg13_hv_pmos w=960u l=0.5u ng=96 as=185.4p ad=182.4p ps=1017.08u pd=996.48u

* loads
* 202 ohm rsil carries the other 2.3 mA and sets the outputs 0.38 to 0.58 V
* below vcc over the corners. Its share of the load keeps the buffer's gain
* following rsil nearly as the 98 ohm loads did.
xrlp vcc out_p gnd rsil w=4u l=115u
xrln vcc out_n gnd rsil w=4u l=115u
.ends if_buffer
