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
* 90 ohm, two rppd of the least length. The kit holds rppd's heads fixed over
* process and at this length they carry a third of the resistance, so the
* buffer reads only 0.6 dB less at ss than at ff and cancels the mixer's
* 0.6 dB the other way. Four fifths rhigh here moved the buffer 1.7 dB with
* the resistor corner alone.
* The two resistors set the receiver's gain: scaling both by 0.85 or 1.17
* moves it by +1.0 or -0.9 dB at tt and leaves the operating point alone.
xrdeg emit_p degen gnd rppd w=4.444u l=0.5u
xrdeg2 degen emit_n gnd rppd w=4.444u l=0.5u
* 0.66 pF across it lifts the response above 1 GHz against the mixer's pole
* and the load sources' drain capacitance. The IF response at 1.5 GHz falls
* 0.8 dB at slow_hot.
xcdeg emit_p emit_n cap_cmim w=21u l=21u

* split tail
* 6.8 mA a side, 0.43 V of VDS at slow_cold against 0.22 V of VDS(sat). The
* halves carry 5 % less than their width ratio of 14.4, because the diode
* sits at 0.92 V of VDS and the halves near 0.6 V. One device a half makes
* twice the output noise of four quarter-width ones, because the kit's gate
* resistance does not fall with the finger count, but every sg13_hv instance
* costs a receiver transient about as much as an npn13G2.
xmtail_p emit_p ib_buf gnd gnd sg13_hv_nmos w=720u l=0.5u ng=72 as=139.8p ad=136.8p ps=767.96u pd=747.36u
xmtail_n emit_n ib_buf gnd gnd sg13_hv_nmos w=720u l=0.5u ng=72 as=139.8p ad=136.8p ps=767.96u pd=747.36u
* mirror diode, 0.5 mA at about 0.92 V
xmdiode ib_buf ib_buf gnd gnd sg13_hv_nmos w=50u l=0.5u ng=5 as=11p ad=11.4p ps=62.2u pd=62.28u

* load current sources
* 5.6 mA of each side's 6.8 mA comes from a pMOS source, so the 100 ohm IF
* load takes most of the signal current and the buffer gives +1.9 to
* +2.2 dBm at 1 dB compression. 0.13 mA through the 12.9 um sink sets the
* 20 um diode, and each 960 um source mirrors it 48 times.
xmpsink pdiode ib_buf gnd gnd sg13_hv_nmos w=12.9u l=0.5u ng=1 as=4.386p ad=4.902p ps=26.48u pd=26.56u
xmpdiode pdiode pdiode vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmload_p out_p pdiode vcc vcc sg13_hv_pmos w=960u l=0.5u ng=96 as=185.4p ad=182.4p ps=1017.08u pd=996.48u
xmload_n out_n pdiode vcc vcc sg13_hv_pmos w=960u l=0.5u ng=96 as=185.4p ad=182.4p ps=1017.08u pd=996.48u

* loads
* 400 ohm rsil carries the other 1.2 mA and sets the outputs 0.39 to 0.53 V
* below vcc over the corners. With its +3100 ppm/K the buffer reads 0.24 dB
* more at slow_hot than at slow_cold. At 202 ohm it took a fifth of the
* signal current and cost 0.4 dB of output at compression.
xrlp vcc out_p gnd rsil w=4u l=228.6u
xrln vcc out_n gnd rsil w=4u l=228.6u
.ends if_buffer
