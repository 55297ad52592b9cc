Pegarx LNA noise figure

* corner, cells and trim code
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

xbias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc 0 bias

* the other bias outputs into loads near their pin voltages
rload_mix ib_mix 0 3k
rload_lo ib_lo 0 14k
rload_buf ib_buf 0 1.8k

* 50 ohm source, and a noiseless 50 ohm load for the next stage
vsource source 0 dc 0 ac 1
rsource source rf_in 50

* SoC's RF pad
cpad rf_in 0 30f
xlna rf_in rf_out ib_lna1 ib_lna2 ib_cas vcc 0 lna
rload rf_out 0 50 noisy=0

* noise analyses and prints
.include probes.spice
.end
