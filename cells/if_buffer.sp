* IF buffer

.subckt if_buffer in_p in_n out_p out_n ib_buf vcc gnd

* differential pair
* Nx 8 a side at 0.68 mA/Nx, row nx8_j0.75 of tt_27C. Nx is set by the
* emitter resistance, not by fT, which is ample at IF. Each side is two
* instances, because the kit draws each instance's area alone whatever its
* Nx, and two of them halve the variance of the pair's VBE offset.
xq5a out_n in_p emit_p gnd npn13G2 Nx=4
xq5b out_n in_p emit_p gnd npn13G2 Nx=4
xq6a out_p in_n emit_n gnd npn13G2 Nx=4
xq6b out_p in_n emit_n gnd npn13G2 Nx=4

* emitter degeneration
* 73 ohm, three fifths rhigh. With the rsil loads its -2300 ppm/K lifts the
* receiver gain with temperature against the LNA's fall of about 3.5 dB from
* -20 to 85 C. More rhigh overcompensated it and widened the gain spread over
* process, which the trim must cover, from 1.5 to 1.9 dB.
xrdeg emit_p degen gnd rppd w=20u l=1.98u
xrdeg2 degen emit_n gnd rhigh w=20u l=0.525u

* split tail
* Two 5.4 mA halves keep the degeneration out of the DC path, so the tail
* keeps 0.38 V of VDS at slow_cold, 0.15 V above its knee.
* 580 um each, 0.6 um contacted diffusion per 10 um finger. The halves carry
* 6 % less than their width ratio of 11.6, because the diode sits at 0.92 V
* of VDS and the halves near 0.55 V.
xmtail_p emit_p ib_buf gnd gnd sg13_hv_nmos w=580u l=0.5u ng=58 as=180p ad=174p ps=56u pd=34.8u
xmtail_n emit_n ib_buf gnd gnd sg13_hv_nmos w=580u l=0.5u ng=58 as=180p ad=174p ps=56u pd=34.8u
* mirror diode, 0.5 mA at about 0.92 V
xmdiode ib_buf ib_buf gnd gnd sg13_hv_nmos w=50u l=0.5u ng=5 as=18p ad=18p ps=13.6u pd=13.6u

* loads
* 98 ohm rsil, 0.53 V drop at 5.4 mA, in parallel with 50 ohm of the IF load
xrlp vcc out_p gnd rsil w=4u l=55u
xrln vcc out_n gnd rsil w=4u l=55u
.ends if_buffer
