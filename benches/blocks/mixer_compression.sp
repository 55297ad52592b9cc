Mixer and IF buffer compression

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8

.include ../../models/passives.sp
.include ../../cells/mixer.sp
.include ../../cells/if_buffer.sp

* feed supply and bias currents
vsup vcc 0 {vdd}
imix vcc ib_mix dc 300u
ilo vcc ib_lo dc 100u
ibuf vcc ib_buf dc 500u

* drive RF at 60.5 GHz and LO at 60 GHz (0 dBm available), both from 50 ohm
vrf rf_drive 0 sin(0 20m 60.5g)
rrf rf_drive rf 50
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
let p1db_in_dbm = 0
let p1db_out_dbm = 0
let found = 0

* raise the available RF power from -30 dBm, then in 1 dB steps from 0 dBm
* Each point is its own 6 ns transient, and the IF term is taken over the
* last IF period, so every point has settled the same way.
let powers = vector(10) - 1
let powers[0] = -30
let k = 0
while k < 10
  let pin = powers[k]
  let amp = 0.6325 * 10^(pin / 20)
  alter @vrf[sin] = [ 0 $&amp 60.5e9 ]
  tran 0.4p 6n 0 0.4p
  let if_diff = v(if_p) - v(if_n)
  let if_cos = if_diff * cos(2 * pi * 500e6 * time)
  let if_sin = if_diff * sin(2 * pi * 500e6 * time)
  meas tran if_cos_int integ if_cos from=4n to=6n
  meas tran if_sin_int integ if_sin from=4n to=6n
  let if_amp = sqrt(if_cos_int^2 + if_sin_int^2) / 1n
  let mix_diff = v(mix_p) - v(mix_n)
  let mix_cos = mix_diff * cos(2 * pi * 500e6 * time)
  let mix_sin = mix_diff * sin(2 * pi * 500e6 * time)
  meas tran mix_cos_int integ mix_cos from=4n to=6n
  meas tran mix_sin_int integ mix_sin from=4n to=6n
  let mix_amp = sqrt(mix_cos_int^2 + mix_sin_int^2) / 1n
  set gain_value = "$&if_amp"
  set mix_value = "$&mix_amp"
  setplot const
  let step_gain = 20 * log10($gain_value / amp) + 3.01
  let step_mixer = 20 * log10($mix_value / amp) + 3.01
  let pout = 10 * log10($gain_value^2 / 200 / 1m)
  echo "  RF $&pin dBm: gain $&step_gain dB, mixer $&step_mixer dB, IF $&pout dBm"
  if k = 0
    let gain_small_db = step_gain
    let last_gain = step_gain
    let last_pin = pin
  else
    if step_gain < gain_small_db - 1
      let frac = (last_gain - gain_small_db + 1) / (last_gain - step_gain)
      let p1db_in_dbm = last_pin + frac * (pin - last_pin)
      let p1db_out_dbm = p1db_in_dbm + gain_small_db - 1
      let found = 1
      break
    end
    let last_gain = step_gain
    let last_pin = pin
  end
  let k = k + 1
end
if found = 0
  echo "compression point not reached"
end

echo "results"
print gain_small_db p1db_in_dbm p1db_out_dbm found
.endc

.end
