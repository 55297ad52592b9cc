Mixer and IF buffer conversion gain

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8
.csparam vdd={vdd}

.include ../../models/passives.sp
.include ../../cells/mixer.sp
.include ../../cells/if_buffer.sp

* feed supply and bias currents
vsup vcc 0 {vdd}
imix vcc ib_mix dc 300u
ilo vcc ib_lo dc 100u
ibuf vcc ib_buf dc 500u

* drive RF at 60.5 GHz (-40 dBm available) and LO at 60 GHz (0 dBm available)
* Port sources keep their 50 ohm in the transient as well, so the same two
* sources also give S11 at rf and the match at lo_in.
vrf rf 0 dc 0 ac 1 portnum 1 z0 50 sin(0 6.32m 60.5g)
vlo lo_in 0 dc 0 ac 0 portnum 2 z0 50 sin(0 0.632 60g)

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

* Gear damps the 60 GHz resonators and reads the gain about 0.2 dB low.
.options method=trap reltol=1e-4

.control
* measure both port matches at the operating point, LO at rest
echo "S-parameters at the operating point"
sp lin 15 57g 64g
let s11_db = db(S_1_1)
let s11_db_60g5 = s11_db[7]
let s11_db_worst = vecmax(s11_db)
let lo_s22_db_60g = db(S_2_2)[6]
set s11_value = "$&s11_db_60g5"
set s11_worst_value = "$&s11_db_worst"
set lo_value = "$&lo_s22_db_60g"

* settle for 4 ns, then hold one IF period
save if_p if_n mix_p mix_n lo_p lo_n vlo ib_mix ib_lo ib_buf i(vsup)
+ xmix.tail xmix.emit xmix.refemit xbuf.emit_p xbuf.emit_n
echo "conversion transient, 6 ns at 0.4 ps"
tran 0.4p 6n 0 0.4p
rusage time

* take the IF term at 500 MHz over exactly 2 ns
let if_diff = v(if_p) - v(if_n)
let if_cos = if_diff * cos(2 * pi * 500e6 * time)
let if_sin = if_diff * sin(2 * pi * 500e6 * time)
meas tran if_cos_int integ if_cos from=4n to=6n
meas tran if_sin_int integ if_sin from=4n to=6n
let if_amp = sqrt(if_cos_int^2 + if_sin_int^2) / 1n
let gain_db = 20 * log10(if_amp / 6.32m) + 3.01

* take the same term at the mixer outputs
let mix_diff = v(mix_p) - v(mix_n)
let mix_cos = mix_diff * cos(2 * pi * 500e6 * time)
let mix_sin = mix_diff * sin(2 * pi * 500e6 * time)
meas tran mix_cos_int integ mix_cos from=4n to=6n
meas tran mix_sin_int integ mix_sin from=4n to=6n
let mix_amp = sqrt(mix_cos_int^2 + mix_sin_int^2) / 1n
let mixer_gain_db = 20 * log10(mix_amp / 6.32m) + 3.01

* record LO swing, supply current and IF offset
let lo_diff = v(lo_p) - v(lo_n)
meas tran lo_peak max lo_diff from=5n to=6n
meas tran supply_current avg i(vsup) from=4n to=6n
let supply_ma = -1000 * supply_current
meas tran if_offset avg if_diff from=4n to=6n

* scan the collector-emitter voltage of every npn13G2 over the whole run
let vce_q1 = v(xmix.tail) - v(xmix.emit)
let vce_q2 = v(mix_p) - v(xmix.tail)
let vce_q3 = v(mix_n) - v(xmix.tail)
let vce_qref = v(ib_mix) - v(xmix.refemit)
let vce_qlo = v(ib_lo)
let vce_q5 = v(if_n) - v(xbuf.emit_p)
let vce_q6 = v(if_p) - v(xbuf.emit_n)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q3_max max vce_q3
meas tran vce_qref_max max vce_qref
meas tran vce_qlo_max max vce_qlo
meas tran vce_q5_max max vce_q5
meas tran vce_q6_max max vce_q6
let vce_max = max(vce_q1_max, vce_q2_max)
let vce_max = max(vce_max, vce_q3_max)
let vce_max = max(vce_max, vce_qref_max)
let vce_max = max(vce_max, vce_qlo_max)
let vce_max = max(vce_max, vce_q5_max)
let vce_max = max(vce_max, vce_q6_max)

* record headroom once settled
meas tran vce_q1_min min vce_q1 from=4n to=6n
meas tran vce_q2_min min vce_q2 from=4n to=6n
meas tran vce_q5_min min vce_q5 from=4n to=6n
meas tran tail_vds_min min v(xbuf.emit_p) from=4n to=6n
meas tran mix_out_dc avg v(mix_p) from=4n to=6n
let load_drop = vdd - mix_out_dc

* record pin voltages
meas tran pin_ib_mix avg v(ib_mix) from=4n to=6n
meas tran pin_ib_lo avg v(ib_lo) from=4n to=6n
meas tran pin_ib_buf avg v(ib_buf) from=4n to=6n
meas tran pin_vlo avg v(vlo) from=4n to=6n
meas tran if_out_dc avg v(if_p) from=4n to=6n

echo "results"
let s11_db_60g5 = $s11_value
let s11_db_worst = $s11_worst_value
let lo_s22_db_60g = $lo_value
print s11_db_60g5 s11_db_worst lo_s22_db_60g
print gain_db mixer_gain_db if_amp lo_peak supply_ma if_offset
print vce_max vce_q1_min vce_q2_min vce_q5_min tail_vds_min load_drop
print pin_ib_mix pin_ib_lo pin_ib_buf pin_vlo mix_out_dc if_out_dc
.endc

.end
