* LNA S-parameters and stability over the trim codes

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.8
.param lscale=1

.include ../../models/passives.sp
.include ../../cells/lna_core.sp
.include ../../cells/lna.sp

* supply
vcc vcc 0 {vdd}

* LNA between ports 1 and 2
ilna1_a vcc ib1_a 315u
ilna2_a vcc ib2_a 440u
icas_a vcc ibc_a 100u
xlna rf_in_a rf_out_a ib1_a ib2_a ibc_a vcc 0 lna lscale={lscale}
vp1 rf_in_a 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out_a 0 dc 0 ac 1 portnum 2 z0 50

* LNA cut between its stages, ports 3 to 6
* is1 carries the stage-1 collector bias, so its port is DC-blocked.
ilna1_b vcc ib1_b 315u
ilna2_b vcc ib2_b 440u
icas_b vcc ibc_b 100u
xsplit rf_in_b rf_out_b is1 is2 ib1_b ib2_b ibc_b vcc 0 lna_split
cblock1 is1 port4 10n
vp3 rf_in_b 0 dc 0 ac 1 portnum 3 z0 50
vp4 port4 0 dc 0 ac 1 portnum 4 z0 50
vp5 is2 0 dc 0 ac 1 portnum 5 z0 50
vp6 rf_out_b 0 dc 0 ac 1 portnum 6 z0 50

.control
define mufac(p11, p21, p12, p22) (1 - mag(p11)^2)/(mag(p22 - (p11*p22 - p12*p21)*conj(p11)) + mag(p12*p21))

* check the bias at code 8
op
echo "Stage currents at code 8 (mA), VCE (V) and bias pin voltages (V)"
let i_stage1 = (@q.xlna.xsplit.xcore.xq1a.qnpn13g2[ic] + @q.xlna.xsplit.xcore.xq1b.qnpn13g2[ic])*1e3
let i_stage2 = (@q.xlna.xsplit.xcore.xq3a.qnpn13g2[ic] + @q.xlna.xsplit.xcore.xq3b.qnpn13g2[ic])*1e3
let vce_q1 = v(xlna.xsplit.xcore.j1) - v(xlna.xsplit.e1)
let vce_q2 = v(xlna.xsplit.c1) - v(xlna.xsplit.xcore.j1)
let vce_q3 = v(xlna.xsplit.xcore.j2) - v(xlna.xsplit.e2)
let vce_q4 = v(xlna.xsplit.c2) - v(xlna.xsplit.xcore.j2)
print i_stage1 i_stage2 vce_q1 vce_q2 vce_q3 vce_q4
print v(ib1_a) v(ib2_a) v(ibc_a)

* sweep the trim codes
* 0.5 GHz steps, so index 119 is 60 GHz, 113 to 127 is 57 to 64 GHz and 219 is 110 GHz.
echo "Trim sweep: code, S21 at 60 GHz (dB), mu min from 1 to 110 GHz, stage-1 mu min, stage-2 mu min"
set mu_worst = 100
set stage_worst = 100
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let scale = 0.7 + 0.0375*$code
  let i1 = 315e-6*scale
  let i2 = 440e-6*scale
  alter ilna1_a dc = $&i1
  alter ilna2_a dc = $&i2
  alter ilna1_b dc = $&i1
  alter ilna2_b dc = $&i2
  sp lin 220 0.5g 110g
  let s21_60 = db(S_2_1[119])
  let mu_min = vecmin(mufac(S_1_1, S_2_1, S_1_2, S_2_2)[1,219])
  let mu_stage1 = vecmin(mufac(S_3_3, S_4_3, S_3_4, S_4_4)[1,219])
  let mu_stage2 = vecmin(mufac(S_5_5, S_6_5, S_5_6, S_6_6)[1,219])
  echo "code $code  $&s21_60  $&mu_min  $&mu_stage1  $&mu_stage2"
  if mu_min < $mu_worst
    set mu_worst = "$&mu_min"
  end
  if mu_stage1 < $stage_worst
    set stage_worst = "$&mu_stage1"
  end
  if mu_stage2 < $stage_worst
    set stage_worst = "$&mu_stage2"
  end
  if $code = 8
    let s11_max = db(vecmax(mag(S_1_1[113,127])))
    let s22_60 = db(S_2_2[119])
    let s22_1g = mag(S_2_2[1])
    let s22_10g = mag(S_2_2[19])
    let s22_110g = mag(S_2_2[219])
    let s22_max = vecmax(mag(S_2_2[1,219]))
    set s21_db = "$&s21_60"
    set s11_db = "$&s11_max"
    set s22_band = "$&s22_60"
    set s22_low = "$&s22_1g $&s22_10g $&s22_110g"
    set s22_worst = "$&s22_max"
  end
end

* repeat with every line inductance doubled
echo "Doubled line inductance: code, mu min"
alterparam lscale = 2
reset
set mu_long_worst = 100
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let scale = 0.7 + 0.0375*$code
  let i1 = 315e-6*scale
  let i2 = 440e-6*scale
  alter ilna1_a dc = $&i1
  alter ilna2_a dc = $&i2
  alter ilna1_b dc = $&i1
  alter ilna2_b dc = $&i2
  sp lin 220 0.5g 110g
  let mu_min = vecmin(mufac(S_1_1, S_2_1, S_1_2, S_2_2)[1,219])
  echo "code $code  $&mu_min"
  if mu_min < $mu_long_worst
    set mu_long_worst = "$&mu_min"
  end
end

echo "Results at code 8"
echo "s21_db $s21_db"
echo "s11_db_57_64 $s11_db"
echo "s22_db_60 $s22_band"
echo "s22_at_1_10_110 $s22_low"
echo "s22_max_1_110 $s22_worst"
echo "Worst over the 16 codes"
echo "mu_min $mu_worst"
echo "mu_min_doubled_lines $mu_long_worst"
echo "stage_mu_min $stage_worst"
.endc

.end
