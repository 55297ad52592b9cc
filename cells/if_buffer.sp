* IF buffer

.subckt if_buffer in_p in_n out_p out_n ib_buf vcc gnd

* differential pair
* Nx 8 at 0.63 mA/Nx, between rows nx8_j0.50 and nx8_j0.75 of tt_27C.
* Nx is set by the emitter resistance, not by fT, which is ample at IF.
xq5 out_n in_p emit_p gnd npn13G2 Nx=8
xq6 out_p in_n emit_n gnd npn13G2 Nx=8

* emitter degeneration
* 30.6 ohm rppd, nearly flat with temperature. rhigh here would lift the
* gain by another 1.2 dB when hot, but the fixed IF load dominates the load,
* so it would also move the gain at 27 C by about 0.6 dB at ss and at ff.
xrdeg emit_p emit_n gnd rppd w=10u l=0.91u

* split tail
* Two 5 mA halves keep the degeneration out of the DC path, so the tail
* keeps 0.43 V of VDS at slow_cold.
* 540 um each, 0.6 um contacted diffusion per 10 um finger, knee near 0.3 V.
* The ratio is 10.8 rather than 10 because the diode sits at 0.92 V of VDS
* and the halves near 0.55 V, which costs about 7 % of current.
xmtail_p emit_p ib_buf gnd gnd sg13_hv_nmos w=540u l=0.5u ng=54 as=168p ad=162p ps=53.6u pd=32.4u
xmtail_n emit_n ib_buf gnd gnd sg13_hv_nmos w=540u l=0.5u ng=54 as=168p ad=162p ps=53.6u pd=32.4u
* mirror diode, 0.5 mA at about 0.92 V
xmdiode ib_buf ib_buf gnd gnd sg13_hv_nmos w=50u l=0.5u ng=5 as=18p ad=18p ps=13.6u pd=13.6u

* loads
* 98 ohm rsil, 0.49 V drop at 5 mA, in parallel with 50 ohm of the IF load
xrlp vcc out_p gnd rsil w=4u l=55u
xrln vcc out_n gnd rsil w=4u l=55u
.ends if_buffer
