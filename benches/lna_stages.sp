Pegarx LNA stages cut at the interstage plane

* corner, cells and timing
.include setup.spice

* supply and bench reference
vsup vcc 0 {vdd}
ibench 0 iref 200u

* trim pins through the bench's source resistance, set per code below
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k

xbias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc 0 bias

* the other bias outputs into loads near their pin voltages
rload_mix ib_mix 0 3k
rload_lo ib_lo 0 14k
rload_buf ib_buf 0 1.8k

* ports 1 and 2 around stage 1, ports 3 and 4 around stage 2
* The 1 F block keeps port 2 from shorting the stage-1 bias at the plane. is2
* is the DC block's input and carries no bias.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50

* SoC's RF pad
cpad rf_in 0 30f
vport2 plane_1 0 dc 0 ac 0 portnum 2 z0 50
cblock_1 plane_1 is1 1
vport3 is2 0 dc 0 ac 0 portnum 3 z0 50
vport4 rf_out 0 dc 0 ac 0 portnum 4 z0 50
xlna rf_in rf_out is1 is2 ib_lna1 ib_lna2 ib_cas vcc 0 lna_split lscale={lscale}

* per-code analyses and data files
.include probes.spice
.end
