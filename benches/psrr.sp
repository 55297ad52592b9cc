Pegarx supply rejection transient

* corner, cells, trim code and timing
.include setup.spice

* supply with three tones in series
vsup supply_dc 0 {vdd}
vtone1 supply_1 supply_dc sin(0 {vtone} 10meg)
vtone2 supply_2 supply_1 sin(0 {vtone} 50meg)
vtone3 vcc supply_2 sin(0 {vtone} 200meg)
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

* RF off into 50 ohm
rrf rf_in 0 50

* SoC's RF pad
cpad rf_in 0 30f

* LO at 60 GHz from 50 ohm
vlo lo_drive 0 sin(0 {vlo} 60g)
rlo lo_drive lo_in 50

xdut rf_in lo_in iref trim3 trim2 trim1 trim0 if_p if_n vcc 0 pegarx

* IF load
rload if_p if_n 100
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p

.options method=trap reltol=1e-3
.tran {tstep} {tstop} 0 {tstep}

* saves, run and data files
.include probes.spice
.end
