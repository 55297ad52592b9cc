* LNA with its matching networks

* Line lengths are in um. Between the core's edge and each coil they are estimates. The
* returns and the emitter lines take the lengths that the core's layout script prints.
* lscale multiplies every line inductance, for the margin check against layout.
.subckt lna_split rf_in rf_out is1 is2 ib_lna1 ib_lna2 ib_cas vcc gnd params: lscale=1
xcore pad_in match_in b1 e1 c1 vd1 is2 e2 c2 vd2 pad_out damp trap rk1 rk2 rd1 rd2 rr rt
+ ib_lna1 ib_lna2 ib_cas vcc gnd lna_core

* input match
* The shunt coil resonates the SoC's pad and returns rf_in to gnd at DC, so an ESD discharge
* reaches gnd through the coil and never crosses xcin into the stage-1 bases.
xw_esd rf_in esd_a line len=15 w=4 lscale={lscale}
xl_esd esd_a gnd gnd coil l=168.8p
xw_in rf_in pad_in line len=30 w=4 lscale={lscale}
xw_base_a match_in base_a line len=15 w=4 lscale={lscale}
xl_base base_a base_b gnd coil l=26.1p
xw_base_b base_b b1 line len=15 w=4 lscale={lscale}
* 7.0 um drawn from the e1 port to the farthest emitter, 10 um estimated to the coil
xw_emit1 e1 emit1 line len=17.0 w=4 lscale={lscale}
xl_emit1 emit1 gnd gnd coil l=41.7p

* interstage
* The cut is at the interstage DC block. is1 is the stage-1 load tap and is2 the block's input.
xw_col1 c1 load1_a line len=15 w=4 lscale={lscale}
xl_load1 load1_a load1_b gnd coil l=86.1p
xw_sup1 load1_b vd1 line len=15 w=4 lscale={lscale}
xw_link load1_a is1 line len=10 w=4 lscale={lscale}

* stage-2 degeneration
* 9.8 um drawn from the e2 port to the farthest emitter, 10 um estimated to the coil
xw_emit2 e2 emit2 line len=19.8 w=4 lscale={lscale}
xl_emit2 emit2 gnd gnd coil l=19.5p

* output match
xw_col2 c2 load2_a line len=15 w=4 lscale={lscale}
xl_load2 load2_a load2_b gnd coil l=140.7p
xw_sup2 load2_b vd2 line len=15 w=4 lscale={lscale}
xw_out pad_out rf_out line len=30 w=4 lscale={lscale}
xw_shunt_a rf_out shunt_a line len=15 w=4 lscale={lscale}
xl_shunt shunt_a shunt_b gnd coil l=100.1p
xw_shunt_b shunt_b damp line len=15 w=4 lscale={lscale}
xl_trap damp trap gnd coil l=267.7p

* returns to gnd, drawn lengths from each capacitor or resistor to its port
xw_rk1 rk1 gnd line len=0.3 w=10 lscale={lscale}
xw_rk2 rk2 gnd line len=0.3 w=10 lscale={lscale}
xw_rd1 rd1 gnd line len=0.3 w=10 lscale={lscale}
xw_rd2 rd2 gnd line len=0.3 w=10 lscale={lscale}
xw_rr rr gnd line len=17.1 w=10 lscale={lscale}
xw_rt rt gnd line len=0.4 w=10 lscale={lscale}
.ends lna_split

.subckt lna rf_in rf_out ib_lna1 ib_lna2 ib_cas vcc gnd params: lscale=1
xsplit rf_in rf_out cut cut ib_lna1 ib_lna2 ib_cas vcc gnd lna_split lscale={lscale}
.ends lna
