* Single-balanced mixer

* coil model of the input match, so the cell carries its own subcircuits
.include ../models/passives.sp

.subckt mixer rf lo_p lo_n if_p if_n ib_mix ib_lo vlo vcc gnd

* input match
* The 56 ohm shunt sets the 50 ohm match, and the coil tunes out the
* capacitive tap. The tap (xcdc over xcbase and the base) puts the base
* 16 dB below rf, so the chain gain lands near -4.5 dB and the mixer
* gain is within 0.2 dB of its small-signal value at +1 dBm.
xlsh rf gnd gnd coil l=200p q=15
* 56 ohm, rppd 4 x 0.6 um, nearly flat with temperature
xrt rf gnd gnd rppd w=4u l=0.6u
* DC block and upper tap, about 40 fF
xcdc rf base cap_cmim w=5u l=5u
* lower tap to gnd, about 170 fF
xcbase base gnd cap_cmim w=10.5u l=10.5u

* transconductor
* Nx 4 at 0.75 mA/Nx, sizing table tt_27C row nx4_j0.75, fT 266 GHz
xq1 tail base emit gnd npn13G2 Nx=4
* 20 ohm rppd degeneration, 60 mV at 3 mA, leaves 0.47 V VCE at slow_cold
xre1 emit gnd gnd rppd w=10u l=0.5u

* transconductor bias
* Nx 1 at 0.30 mA, row nx1_j0.25 is the nearest
xqref ib_mix refbase refemit gnd npn13G2 Nx=1
* 347 ohm rppd, sets 3.0 mA in xq1 at 10 times the current and 2.5 times
* the density of xqref
xreref refemit gnd gnd rppd w=1u l=1.08u
* 2.1 kohm base feed, isolated from RF by xcbase
xrb ib_mix base gnd rppd w=1u l=8u
* 21 kohm, ten times xrb, cancels the base-current drop of xrb
xrbref ib_mix refbase gnd rppd w=1u l=80u

* switching pair
* Nx 2, 3 mA in the on device, row nx2_j1.50 near peak fT
xq2 if_p lo_p tail gnd npn13G2 Nx=2
xq3 if_n lo_n tail gnd npn13G2 Nx=2

* loads and IF filter
* 246 ohm rsil, 0.37 V drop at 1.5 mA, +3100 ppm/K lifts gain when hot
xrlp vcc if_p gnd rsil w=1u l=34.6u
xrln vcc if_n gnd rsil w=1u l=34.6u
* about 220 fF each, pole near 3 GHz, LO feedthrough down 26 dB
xcfp if_p gnd cap_cmim w=12u l=12u
xcfn if_n gnd cap_cmim w=12u l=12u

* vlo multiplier
* Nx 1 at about 25 uA, below the lowest table row, DC only
xqlo ib_lo lobase gnd gnd npn13G2 Nx=1
* 8.8 kohm over 10.8 kohm rsil, vlo at 1.8 VBE of xqlo, about 1.57 switch VBE
xr1 ib_lo lobase gnd rsil w=0.5u l=650u
xr2 lobase gnd gnd rsil w=0.5u l=800u
* 110 ohm and 0.95 pF hold the centre tap at AC ground for the LO common
* mode and filter the pin above 1.5 GHz
xrlo ib_lo vlo gnd rsil w=0.5u l=7u
xclo vlo gnd cap_cmim w=25u l=25u

* estimated wire loads, TopMetal1 at about 0.1 fF/um
* base 15 um
cwbase base gnd 1.5f
* junction node 20 um
cwtail tail gnd 2f
* emitter 10 um
cwemit emit gnd 1f
.ends mixer
