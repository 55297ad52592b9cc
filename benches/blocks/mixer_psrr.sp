Mixer and IF buffer supply rejection and offset

.option seed=1
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.temp 27
.param vdd=1.8
* set tone=0 to show that the IF has settled at the tone frequencies
.param tone=10m
.csparam tone={tone}

.include ../../models/passives.sp
.include ../../cells/mixer.sp
.include ../../cells/if_buffer.sp

* supply with three tones in series
vsup supply_dc 0 {vdd}
vtone1 supply_1 supply_dc sin(0 {tone} 10meg)
vtone2 supply_2 supply_1 sin(0 {tone} 50meg)
vtone3 vcc supply_2 sin(0 {tone} 200meg)

* feed bias currents
imix vcc ib_mix dc 300u
ilo vcc ib_lo dc 100u
ibuf vcc ib_buf dc 500u

* terminate RF in 50 ohm and drive the LO at 60 GHz (0 dBm available)
rrf rf 0 50
vlo lo_drive 0 sin(0 0.632 60g)
rlo lo_drive lo_in 50

* drive the LO through the balun, tuning and damping of the top level
xbal lo_in 0 lo_p vlo lo_n 0 balun lp=120p lsec=200p k=0.7 ks=0.5 q=10
xlotune lo_p lo_n cap_cmim w=5u l=5u
xlodamp lo_p lo_n 0 rsil w=1u l=43u

* add top-level wire loads, 20 um of TopMetal1 at about 0.1 fF/um
crfw rf 0 2f
clopw lo_p 0 2f
clonw lo_n 0 2f

* place the mixer and its next stage
xmix rf lo_p lo_n mix_p mix_n ib_mix ib_lo vlo vcc 0 mixer
xbuf mix_p mix_n if_p if_n ib_buf vcc 0 if_buffer

* load with the IF load
rload if_p if_n 100
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p

.options method=trap reltol=1e-4

.control
save if_p if_n mix_p mix_n

* settle the self-heating for 30 ns, then hold 100 ns, which is whole
* periods of all three tones, of the LO and of 2 ns
echo "supply transient, 130 ns at 0.4 ps"
tran 0.4p 130n 0 0.4p
rusage time

* take the differential IF term at each tone
let if_diff = v(if_p) - v(if_n)
let cos_10 = if_diff * cos(2 * pi * 10e6 * time)
let sin_10 = if_diff * sin(2 * pi * 10e6 * time)
let cos_50 = if_diff * cos(2 * pi * 50e6 * time)
let sin_50 = if_diff * sin(2 * pi * 50e6 * time)
let cos_200 = if_diff * cos(2 * pi * 200e6 * time)
let sin_200 = if_diff * sin(2 * pi * 200e6 * time)
meas tran cos_10_int integ cos_10 from=30n to=130n
meas tran sin_10_int integ sin_10 from=30n to=130n
meas tran cos_50_int integ cos_50 from=30n to=130n
meas tran sin_50_int integ sin_50 from=30n to=130n
meas tran cos_200_int integ cos_200 from=30n to=130n
meas tran sin_200_int integ sin_200 from=30n to=130n
let tone_10_v = 2 * sqrt(cos_10_int^2 + sin_10_int^2) / 100n
let tone_50_v = 2 * sqrt(cos_50_int^2 + sin_50_int^2) / 100n
let tone_200_v = 2 * sqrt(cos_200_int^2 + sin_200_int^2) / 100n

* record the offset and its drift over the window
meas tran offset avg if_diff from=30n to=130n
meas tran offset_start avg if_diff from=30n to=32n
meas tran offset_end avg if_diff from=128n to=130n
let offset_mv = 1000 * offset
let drift_mv = 1000 * (offset_end - offset_start)
let mix_diff = v(mix_p) - v(mix_n)
meas tran mixer_offset avg mix_diff from=30n to=130n
let mixer_offset_mv = 1000 * mixer_offset

echo "results"
print tone_10_v tone_50_v tone_200_v
if tone > 0
  let psrr_10_db = 20 * log10(tone / tone_10_v)
  let psrr_50_db = 20 * log10(tone / tone_50_v)
  let psrr_200_db = 20 * log10(tone / tone_200_v)
  let psrr_db = min(psrr_10_db, psrr_50_db)
  let psrr_db = min(psrr_db, psrr_200_db)
  print psrr_10_db psrr_50_db psrr_200_db psrr_db
end
print offset_mv drift_mv mixer_offset_mv
.endc

.end
