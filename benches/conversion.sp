Pegarx conversion transient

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

* RF from 50 ohm
vrf rf_drive 0 sin(0 {vrf} {frf})
rrf rf_drive rf_in 50

* SoC's RF pad
cpad rf_in 0 30f

* LO from 50 ohm
vlo lo_drive 0 sin(0 {vlo} {flo})
rlo lo_drive lo_in 50

xdut rf_in lo_in iref trim3 trim2 trim1 trim0 if_p if_n vcc 0 pegarx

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
