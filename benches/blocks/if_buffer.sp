IF buffer gain, drift and compression

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8
.csparam vdd={vdd}

.include ../../cells/if_buffer.sp

* feed supply and bias current
vsup vcc 0 {vdd}
ibuf vcc ib_buf dc 500u

* drive 500 MHz at the mixer's output level and through its 340 ohm loads
vin_p drive_p 0 dc {vdd-0.33} sin({vdd-0.33} 10m 500meg)
vin_n drive_n 0 dc {vdd-0.33} sin({vdd-0.33} -10m 500meg)
rsrc_p drive_p in_p 340
rsrc_n drive_n in_n 340

* place the buffer
xbuf in_p in_n out_p out_n ib_buf vcc 0 if_buffer

* load with the IF load
rload out_p out_n 100
cload_p out_p 0 0.3p
cload_n out_n 0 0.3p

.options method=gear reltol=1e-4

.control
save in_p in_n out_p out_n ib_buf xbuf.emit_p xbuf.emit_n i(vsup)
let in_dc = vdd - 0.33

* measure small-signal gain and operating point at the deck temperature
echo "small-signal run, 20 mV differential"
tran 5p 6n 0 5p
let out_diff = v(out_p) - v(out_n)
let out_cos = out_diff * cos(2 * pi * 500e6 * time)
let out_sin = out_diff * sin(2 * pi * 500e6 * time)
meas tran out_cos_int integ out_cos from=4n to=6n
meas tran out_sin_int integ out_sin from=4n to=6n
let g = 20 * log10(sqrt(out_cos_int^2 + out_sin_int^2) / 1n / 20m)
meas tran supply_current avg i(vsup) from=4n to=6n
meas tran tail_vds avg v(xbuf.emit_p) from=4n to=6n
meas tran pin_ib_buf avg v(ib_buf) from=4n to=6n
meas tran out_dc avg v(out_p) from=4n to=6n
let supply = -1000 * supply_current
set gain_value = "$&g"
set supply_value = "$&supply"
set tail_value = "$&tail_vds"
set pin_value = "$&pin_ib_buf"
set out_value = "$&out_dc"
setplot const
let gain_db = $gain_value
let supply_ma = $supply_value
let tail_vds = $tail_value
let pin_ib_buf = $pin_value
let out_dc = $out_value

* raise the input in 50 mV steps until the gain is 1 dB down
echo "compression"
let amp = 0.1
let last_out = 0
let last_gain = gain_db
let p1db_out_dbm = 0
let found = 0
while amp < 1.21
  let half = amp / 2
  let neg = -half
  alter @vin_p[sin] = [ $&in_dc $&half 500e6 ]
  alter @vin_n[sin] = [ $&in_dc $&neg 500e6 ]
  tran 5p 6n 0 5p
  let out_diff = v(out_p) - v(out_n)
  let out_cos = out_diff * cos(2 * pi * 500e6 * time)
  let out_sin = out_diff * sin(2 * pi * 500e6 * time)
  meas tran out_cos_int integ out_cos from=4n to=6n
  meas tran out_sin_int integ out_sin from=4n to=6n
  let a = sqrt(out_cos_int^2 + out_sin_int^2) / 1n
  set result = "$&a"
  setplot const
  let out_amp = $result
  let step_gain = 20 * log10(out_amp / amp)
  echo "  input $&amp V, output $&out_amp V, gain $&step_gain dB"
  if step_gain < gain_db - 1
    let frac = (last_gain - gain_db + 1) / (last_gain - step_gain)
    let out_at = last_out + frac * (out_amp - last_out)
    let p1db_out_dbm = 10 * log10(out_at^2 / 200 / 1m)
    let found = 1
    break
  end
  let last_out = out_amp
  let last_gain = step_gain
  let amp = amp + 0.05
end
if found = 0
  echo "compression point not reached"
end

* repeat the small-signal gain at -20 and 85 C
echo "gain against temperature"
alter @vin_p[sin] = [ $&in_dc 10m 500e6 ]
alter @vin_n[sin] = [ $&in_dc -10m 500e6 ]
let temps = vector(2)
let temps[0] = -20
let temps[1] = 85
let gains = vector(2)
let k = 0
while k < 2
  let t = temps[k]
  option temp = $&t
  tran 5p 6n 0 5p
  let out_diff = v(out_p) - v(out_n)
  let out_cos = out_diff * cos(2 * pi * 500e6 * time)
  let out_sin = out_diff * sin(2 * pi * 500e6 * time)
  meas tran out_cos_int integ out_cos from=4n to=6n
  meas tran out_sin_int integ out_sin from=4n to=6n
  let g = 20 * log10(sqrt(out_cos_int^2 + out_sin_int^2) / 1n / 20m)
  set result = "$&g"
  echo "  $&t C: $result dB"
  setplot const
  let gains[k] = $result
  let k = k + 1
end
let gain_cold_db = gains[0]
let gain_hot_db = gains[1]
let gain_drift_db = gains[1] - gains[0]

echo "results"
print gain_db p1db_out_dbm found
print gain_cold_db gain_hot_db gain_drift_db
print supply_ma tail_vds pin_ib_buf out_dc
.endc

.end
