* LNA S-parameters and stability over the trim codes

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=1.8
.param lscale=1
.csparam vdd={vdd}
.option reltol=1e-4

.include ../../models/passives.sp
* The core's figures of record come from its extraction. To get them, run make layout and
* signoff extract, then include ../../build/extracted/lna_core.spice in place of the schematic.
.include ../../cells/lna_core.sp
.include ../../cells/lna.sp
.include ../../cells/bias.sp

* supply, bench references and trim pins
vcc vcc 0 {vdd}
iref_a 0 iref_a 200u
iref_b 0 iref_b 200u
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* one bias block for each LNA copy, other outputs into their loads' pin voltages
xbias_a iref_a trim3 trim2 trim1 trim0 ib1_a ib2_a ibc_a ib_mix_a ib_lo_a ib_buf_a vcc 0 bias
xbias_b iref_b trim3 trim2 trim1 trim0 ib1_b ib2_b ibc_b ib_mix_b ib_lo_b ib_buf_b vcc 0 bias
vmix_a ib_mix_a 0 0.9
vlo_a ib_lo_a 0 1.45
vbuf_a ib_buf_a 0 0.9
vmix_b ib_mix_b 0 0.9
vlo_b ib_lo_b 0 1.45
vbuf_b ib_buf_b 0 0.9

* LNA between ports 1 and 2, port 2 standing for the matched mixer input
xlna rf_in_a rf_out_a ib1_a ib2_a ibc_a vcc 0 lna lscale={lscale}
vp1 rf_in_a 0 dc 0 ac 1 portnum 1 z0 50
cpad_a rf_in_a 0 30f
vp2 rf_out_a 0 dc 0 ac 1 portnum 2 z0 50

* LNA cut between its stages, ports 3 to 6
* is1 carries the stage-1 collector bias, so its port is DC-blocked.
xsplit rf_in_b rf_out_b is1 is2 ib1_b ib2_b ibc_b vcc 0 lna_split lscale={lscale}
cblock1 is1 port4 10n
vp3 rf_in_b 0 dc 0 ac 1 portnum 3 z0 50
cpad_b rf_in_b 0 30f
vp4 port4 0 dc 0 ac 1 portnum 4 z0 50
vp5 is2 0 dc 0 ac 1 portnum 5 z0 50
vp6 rf_out_b 0 dc 0 ac 1 portnum 6 z0 50

.control
define mufac(p11, p21, p12, p22) (1 - mag(p11)^2)/(mag(p22 - (p11*p22 - p12*p21)*conj(p11)) + mag(p12*p21))
set mu_worst = 100
set stage_worst = 100
set mu_long_worst = 100
set stage_long_worst = 100

* sweep the trim codes, then repeat with every line inductance doubled
* 0.5 GHz steps, so index 119 is 60 GHz, 120 is 60.5 GHz, 113 to 127 is 57 to 64 GHz and 219 is 110 GHz.
foreach lines 1 2
  if $lines = 2
    alterparam lscale = 2
    reset
    echo "lna_sparams: every line inductance doubled"
  end
  echo "lna_sparams: code, I1 (mA), I2 (mA), S21 at 60 and 60.5 GHz (dB), mu min, stage-1 mu min, stage-2 mu min"
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let drive3 = vdd*floor($code/8)
    let drive2 = vdd*(floor($code/4) - 2*floor($code/8))
    let drive1 = vdd*(floor($code/2) - 2*floor($code/4))
    let drive0 = vdd*($code - 2*floor($code/2))
    alter vtrim3 dc = $&drive3
    alter vtrim2 dc = $&drive2
    alter vtrim1 dc = $&drive1
    alter vtrim0 dc = $&drive0

    * take the stage currents from the emitter lines
    op
    let i_stage1 = l.xlna.xsplit.xw_emit1.l1#branch*1e3
    let i_stage2 = l.xlna.xsplit.xw_emit2.l1#branch*1e3
    set stage_currents = "$&i_stage1 $&i_stage2"

    sp lin 220 0.5g 110g
    let s21_60 = db(S_2_1[119])
    let s21_605 = db(S_2_1[120])
    let mu_min = vecmin(mufac(S_1_1, S_2_1, S_1_2, S_2_2)[1,219])
    let mu_stage1 = vecmin(mufac(S_3_3, S_4_3, S_3_4, S_4_4)[1,219])
    let mu_stage2 = vecmin(mufac(S_5_5, S_6_5, S_5_6, S_6_6)[1,219])
    let stage_min = min(mu_stage1, mu_stage2)
    echo "code $code  $stage_currents  $&s21_60  $&s21_605  $&mu_min  $&mu_stage1  $&mu_stage2"
    if $lines = 1
      if mu_min < $mu_worst
        set mu_worst = "$&mu_min"
      end
      if stage_min < $stage_worst
        set stage_worst = "$&stage_min"
      end
      if $code = 8
        let s11_max = db(vecmax(mag(S_1_1[113,127])))
        let s22_60 = db(S_2_2[119])
        let s22_1g = mag(S_2_2[1])
        let s22_10g = mag(S_2_2[19])
        let s22_110g = mag(S_2_2[219])
        set s21_db = "$&s21_60"
        set s11_db = "$&s11_max"
        set s22_band = "$&s22_60"
        set s22_low = "$&s22_1g $&s22_10g $&s22_110g"
      end
      let s22_max = vecmax(mag(S_2_2[1,219]))
      if $code = 0
        set s22_worst = "$&s22_max"
      end
      if s22_max > $s22_worst
        set s22_worst = "$&s22_max"
      end
    else
      if mu_min < $mu_long_worst
        set mu_long_worst = "$&mu_min"
      end
      if stage_min < $stage_long_worst
        set stage_long_worst = "$&stage_min"
      end
    end
    destroy all
  end
end

echo "lna_sparams: results at code 8, mid-scale"
echo "s21_db $s21_db"
echo "s11_db_57_64 $s11_db"
echo "s22_db_60 $s22_band"
echo "s22_at_1_10_110 $s22_low"
echo "lna_sparams: worst over the 16 codes"
echo "s22_max_1_110 $s22_worst"
echo "mu_min $mu_worst"
echo "stage_mu_min $stage_worst"
echo "mu_min_doubled_lines $mu_long_worst"
echo "stage_mu_min_doubled_lines $stage_long_worst"
rusage time
.endc

.end
