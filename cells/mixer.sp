* Single-balanced mixer

* coil model of the input match and the tail bleed, so the cell carries its
* own subcircuits
.include ../models/passives.sp

.subckt mixer rf lo_p lo_n if_p if_n ib_mix ib_lo vlo vcc gnd

* input match
* Two sections step 50 ohm up to the 228 ohm of the degeneration and
* transconductor: series 56 fF, 220 pH shunt, 357 pH series and 6 fF shunt.
* The smaller step of each section holds |S11| at 0.07 or less from 57 to
* 64 GHz at every corner, with the LO running or at rest. The LNA's output is
* reflective, so the mixer's own reflection would move the receiver's gain
* between corners. The one-section match reached 0.18 at slow_cold.
* A 211 pH shunt coil gave 0.045, but it raised the LNA's stage-2 cascode to
* 1.51 V of VCE at fast_cold under -20 dBm at 1.89 V, against 1.49 V here.
xcs rf mid cap_cmim w=6.06u l=6.06u
xlsh mid gnd gnd coil l=220p
xlser mid match gnd coil l=357p
xcsh match gnd cap_cmim w=1.86u l=1.86u

* degeneration
* The transconductor is common base, so this resistor sets its input
* resistance and carries the whole signal current, 4.7 mA peak at +4 dBm.
* It lets the mixer take +2 to +4 dBm at 1 dB compression with no attenuator
* ahead of it, for about 1.5 dB of noise. Two short rppd are used, because the
* kit holds rppd's heads fixed over process and here they carry 30 % of the
* resistance, so it moves only 7 % with the resistor corner. Half rhigh
* moved it 14 % and spread the gain from ss to ff.
xrdeg match degen gnd rppd w=2u l=0.61u
xrdeg2 degen emit gnd rppd w=2u l=0.61u

* transconductor
* Nx 4 at 0.82 mA/Nx, sizing table tt_27C row nx4_j0.75, peaks near 2 mA/Nx
* at compression
xq1 tail base emit gnd npn13G2 Nx=4
* 1 pF base bypass, 2.6 ohm at 60 GHz
xcb base gnd cap_cmim w=26u l=26u

* emitter DC path
* 400 pH choke, 150 ohm at 60 GHz beside the 17 ohm emitter input
xlchoke emit choke gnd coil l=400p
* 26 ohm rsil, 86 mV at 3.3 mA. The mirror puts a nearly fixed voltage over
* this rsil, so the current follows 1/rsil like the bleed and the loads'
* conductance, and the loads' DC drop stays within 0.24 to 0.40 V over the
* corners with the LO running.
xredc choke gnd gnd rsil w=4u l=13.6u
* 1.35 pF keeps the resistor's noise off the emitter
xcedc choke gnd cap_cmim w=30u l=30u

* transconductor bias
* Nx 1 at 0.30 mA, row nx1_j0.25 is the nearest
xqref ib_mix refbase refemit gnd npn13G2 Nx=1
* 420 ohm rppd, 126 mV at 0.3 mA, sets 3.3 mA in xq1 at tt, 3.9 mA at
* fast_cold and 2.8 mA at slow_hot
xrref refemit gnd gnd rppd w=1u l=1.36u
* 330 ohm base feed. A low feed lets the average current rise with drive,
* which moves the compression point up by about 0.1 dB.
xrb ib_mix base gnd rppd w=1u l=1u
* 2.7 kohm, eight times xrb, cancels most of its base-current drop
xrbref ib_mix refbase gnd rppd w=1u l=10u

* switching pair
* Nx 3 at about 0.55 mA/Nx in the on device, row nx4_j0.75 is the nearest.
* Nx 4 loaded the LO tank, took the LO from 0.50 to 0.47 V at slow_cold and
* raised the noise.
xq2 if_p lo_p tail gnd npn13G2 Nx=3
xq3 if_n lo_n tail gnd npn13G2 Nx=3

* tail bleed
* 830 ohm rsil feeds 1.6 mA of the transconductor's 3.2 mA from vcc (1.1 mA
* at slow_hot, 2.2 mA at fast_cold), so the switches carry only 1.6 to 1.9 mA.
* That cuts their noise at the LO crossings and lets the loads rise to
* 340 ohm at the old drop. The 220 pH coil with 200 fF to gnd lets the tail
* draw RF current from the bleed where the switch current dips, and recovers
* the gain that the lower switch current loses to the tail capacitance. The
* resistor alone at the tail lost 0.6 dB at tt and compressed 0.6 dB at
* -1 dBm at fast_cold.
xrbleed vcc bleed gnd rsil w=1u l=120u
xcbleed bleed gnd cap_cmim w=11.5u l=11.5u
xlbleed bleed tail gnd coil l=220p

* loads and IF filter
* 340 ohm rsil, 0.32 V drop at tt. Its +3100 ppm/K lifts the mixer's gain
* 1.5 dB from slow_cold to slow_hot. Its 14 % rise at res_wcs outweighs the
* npn13G2 corner, so at 27 C the mixer reads 0.6 dB more at ss than at ff,
* which the buffer's degeneration gives back.
xrlp vcc if_p gnd rsil w=1u l=48u
xrln vcc if_n gnd rsil w=1u l=48u
* about 150 fF each, pole near 2.5 GHz at tt and 1.9 GHz at slow_hot
xcfp if_p gnd cap_cmim w=10u l=10u
xcfn if_n gnd cap_cmim w=10u l=10u

* vlo multiplier
* Nx 1 at 54 to 73 uA, below the lowest table row, DC only
xqlo ib_lo lobase gnd gnd npn13G2 Nx=1
* 16.6 kohm over 23.8 kohm, both rsil, hold vlo at 1.70 VBE of xqlo at
* every temperature. The tail then sits 0.46 to 0.53 V above gnd, so the
* switches keep 0.15 V of VCE at +4 dBm at slow_cold against the larger IF
* swing, and xq1 keeps 0.38 V at slow_hot, where its base-collector junction
* still conducts nothing. A ratio rising to 1.88 VBE when hot, as the rhigh
* share gave, left the switches 0.08 V less at slow_hot. ib_lo, the largest
* VCE of the block, stays at 1.41 V or less at 1.89 V.
xr1 ib_lo lobase gnd rsil w=0.5u l=1232u
xr2 lobase gnd gnd rsil w=0.5u l=1766u
* 1 kohm and 0.95 pF hold the centre tap at AC ground for the LO common mode
* and filter the multiplier's noise above 170 MHz. With 110 ohm its noise at
* the switch bases reached the IF through the bleed's capacitor.
xrlo ib_lo vlo gnd rsil w=0.5u l=70u
xclo vlo gnd cap_cmim w=25u l=25u

* estimated wire loads, TopMetal1 at about 0.1 fF/um
* match nodes 20 um each
cwmid mid gnd 2f
cwmatch match gnd 2f
* base 10 um
cwbase base gnd 1f
* junction node 20 um
cwtail tail gnd 2f
* bleed node 10 um
cwbleed bleed gnd 1f
* emitter 20 um
cwemit emit gnd 2f
.ends mixer
