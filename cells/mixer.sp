* Single-balanced mixer

* coil model of the input match, so the cell carries its own subcircuits
.include ../models/passives.sp

.subckt mixer rf lo_p lo_n if_p if_n ib_mix ib_lo vlo vcc gnd

* input match
* The 56 ohm shunt sets the 50 ohm match, and the coil tunes out the
* capacitive tap. The tap (xcdc over xcbase and the base) puts the base
* 16 dB below rf, so the chain gain lands near -4.3 dB at tt.
xlsh rf gnd gnd coil l=200p q=15
* 56 ohm rsil. Its +3100 ppm/K lifts the voltage at rf, and so the gain,
* by about 1.2 dB from -20 to 85 C. rsil also rises at the slow corner,
* where rhigh in xre1 costs gain, so the two process shifts partly cancel.
* S11 stays below -13 dB from 41 to 76 ohm (fast_cold to slow_hot).
xrt rf gnd gnd rsil w=2u l=15u
* DC block and upper tap, about 40 fF
xcdc rf base cap_cmim w=5u l=5u
* lower tap to gnd, about 170 fF
xcbase base gnd cap_cmim w=10.5u l=10.5u

* transconductor
* Nx 4 at 0.75 mA/Nx, sizing table tt_27C row nx4_j0.75, fT 266 GHz
xq1 tail base emit gnd npn13G2 Nx=4
* 22.8 ohm rhigh degeneration, 68 mV at 3 mA. Its -2300 ppm/K against xrt
* and the rsil loads makes the mixer gain rise about 3.9 dB from -20 to 85 C.
xre1 emit gnd gnd rhigh w=36.8u l=0.5u

* transconductor bias
* Nx 1 at 0.30 mA, row nx1_j0.25 is the nearest
xqref ib_mix refbase refemit gnd npn13G2 Nx=1
* 370 ohm, sets 3.0 mA in xq1 at 10 times the current and 2.5 times the
* density of xqref. The reference is 111 ohm rhigh over 259 ohm rppd because
* an all-rhigh reference lets the PTAT VBE difference pull xq1 down 16 %
* when hot. This blend holds xq1 within 3 % from -20 to 85 C and keeps
* 2.85 mA at slow_cold.
xreref refemit refmid gnd rhigh w=7.6u l=0.5u
xreref2 refmid gnd gnd rppd w=1u l=0.735u
* 2.1 kohm base feed, isolated from RF by xcbase
xrb ib_mix base gnd rppd w=1u l=8u
* 21 kohm, ten times xrb, cancels the base-current drop of xrb
xrbref ib_mix refbase gnd rppd w=1u l=80u

* switching pair
* Nx 2, 3 mA in the on device, row nx2_j1.50 near peak fT
xq2 if_p lo_p tail gnd npn13G2 Nx=2
xq3 if_n lo_n tail gnd npn13G2 Nx=2

* loads and IF filter
* 268 ohm rsil, 0.40 V drop at 1.5 mA, +3100 ppm/K lifts gain when hot.
* A larger load needs less signal current for the same IF swing, so the
* chain still gives -3.6 dBm at 1 dB compression at slow_cold, where the
* transconductor current is lowest.
xrlp vcc if_p gnd rsil w=1u l=37.7u
xrln vcc if_n gnd rsil w=1u l=37.7u
* about 220 fF each, pole near 2.7 GHz, LO feedthrough down 27 dB
xcfp if_p gnd cap_cmim w=12u l=12u
xcfn if_n gnd cap_cmim w=12u l=12u

* vlo multiplier
* Nx 1 at about 48 uA, below the lowest table row, DC only
xqlo ib_lo lobase gnd gnd npn13G2 Nx=1
* 13.5 kohm rsil over 3.8 kohm rhigh and 12.3 kohm rsil, vlo at 1.84 VBE of
* xqlo, about 1.58 switch VBE. The rhigh share raises the ratio from 1.78
* at -20 C to 1.89 at 85 C, so xq1 keeps 0.45 V of VCE when hot while
* ib_lo stays at 1.46 V or below at slow_cold.
xr1 ib_lo lobase gnd rsil w=0.5u l=999u
xr2 lobase lomid gnd rhigh w=0.5u l=1.08u
xr2b lomid gnd gnd rsil w=0.5u l=909u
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
