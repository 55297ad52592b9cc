Pegarx LNA into the mixer, LO at rest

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

* RF at 60.5 GHz from 50 ohm
vrf rf_drive 0 sin(0 {vrf} 60.5g)
rrf rf_drive rf_in 50

* SoC's RF pad
cpad rf_in 0 30f

* lo_in held at 0 V through its 50 ohm
rlo lo_in 0 50

xdut rf_in lo_in iref trim3 trim2 trim1 trim0 if_p if_n vcc 0 receiver_probed

* The receiver with a probe in the LNA's output, so the power that the mixer
* takes can be read.
.subckt receiver_probed rf_in lo_in iref trim3 trim2 trim1 trim0 if_p if_n vcc gnd
xlna rf_in lna_out ib_lna1 ib_lna2 ib_cas vcc gnd lna
vprobe lna_out rf_mix dc 0
xmix rf_mix lo_p lo_n mix_p mix_n ib_mix ib_lo vlo vcc gnd mixer
xbuf mix_p mix_n if_p if_n ib_buf vcc gnd if_buffer
xbias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc gnd bias
xlon lo_in lo_p lo_n vlo gnd lo_network
crfw rf_mix gnd 2f
.ends receiver_probed

* IF load
rload if_p if_n 100
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p

.options method=trap reltol=1e-4
.tran {tstep} {tstop} 0 {tstep}

* saves, run and data files
.include probes.spice
.end
