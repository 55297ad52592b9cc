* LNA noise figure at 60 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}

.include ../../models/passives.sp
* The core's figures of record come from its extraction. To get them, run make layout and
* signoff extract, then include ../../build/extracted/lna_core.spice in place of the schematic.
.include ../../cells/lna_core.sp
.include ../../cells/lna.sp
.include ../../cells/bias.sp

* supply, bench reference and trim pins
vcc vcc 0 {vdd}
iref 0 iref 200u
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* bias block, other outputs into their loads' pin voltages
xbias iref trim3 trim2 trim1 trim0 ib1 ib2 ibc ib_mix ib_lo ib_buf vcc 0 bias
vmix ib_mix 0 0.9
vlo ib_lo 0 1.45
vbuf ib_buf 0 0.9

* 50 Ohm source held at 290 K
* ngspice puts the source resistor at the circuit temperature and its temp parameter is wrong in
* .noise, so dtemp sets 290 K (16.85 C) from the 27 C of this deck.
vin source 0 dc 0 ac 1
rsource source rf_in 50 dtemp=-10.15

* SoC's RF pad
cpad rf_in 0 30f

* DUT and the mixer input as its load
* The load is noiseless, so the figure is the LNA's own.
xlna rf_in rf_out ib1 ib2 ibc vcc 0 lna
rload rf_out 0 50 noisy=0

.control
echo "lna_noise: code, noise figure at 60 GHz (dB)"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drive3 = vdd*floor($code/8)
  let drive2 = vdd*(floor($code/4) - 2*floor($code/8))
  let drive1 = vdd*(floor($code/2) - 2*floor($code/4))
  let drive0 = vdd*($code - 2*floor($code/2))
  alter vtrim3 dc = $&drive3
  alter vtrim2 dc = $&drive2
  alter vtrim1 dc = $&drive1
  alter vtrim0 dc = $&drive0
  noise v(rf_out) vin lin 1 60g 60g
  let nf_code = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  echo "code $code  $&nf_code"
  if $code = 8
    set nf_trimmed = "$&nf_code"
  end
  destroy all
end
echo "lna_noise: result at code 8, mid-scale"
echo "nf_db $nf_trimmed"
rusage time
.endc

.end
