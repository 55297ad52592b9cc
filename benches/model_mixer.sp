Pegarx mixer and IF buffer from a 50 ohm source

* corner, cells, trim code and timing
.include setup.spice

* supply and bench reference
vsup vcc 0 {vdd}
ibench 0 iref 200u

* trim pins through the bench's source resistance
vtrim3 trim3_drive 0 {vdd*b3}
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 {vdd*b2}
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 {vdd*b1}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {vdd*b0}
rtrim0 trim0_drive trim0 1k

* RF and LO, each from 50 ohm
vrf rf_drive 0 sin(0 {vrf} {frf})
rrf rf_drive rf_in 50
vlo lo_drive 0 sin(0 {vlo} {flo})
rlo lo_drive lo_in 50

xdut rf_in lo_in iref trim3 trim2 trim1 trim0 if_p if_n vcc 0 receiver_back

* The receiver without its LNA, whose bias pins go into loads near their
* operating voltages (0.88, 0.87 and 1.45 V).
.subckt receiver_back rf lo_in iref trim3 trim2 trim1 trim0 if_p if_n vcc gnd
xmix rf lo_p lo_n mix_p mix_n ib_mix ib_lo vlo vcc gnd mixer
xbuf mix_p mix_n if_p if_n ib_buf vcc gnd if_buffer
xbias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc gnd bias
xlon lo_in lo_p lo_n vlo gnd lo_network
crfw rf gnd 2f
rload_lna1 ib_lna1 gnd 3.3k
rload_lna2 ib_lna2 gnd 4.1k
rload_cas ib_cas gnd 15k
.ends receiver_back

* IF load
rload if_p if_n 100
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p

* temperature that the run used
btemp temp_sense 0 v=temper

.options method=trap reltol=1e-4
.tran {tstep} {tstop} 0 {tstep}

* saves, run and data files
.include probes.spice
.end
