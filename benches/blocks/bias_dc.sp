* Bias block DC testbench

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.option method=gear reltol=1e-4

.include ../../cells/bias.sp

* supply and reference
vcc vcc 0 dc {vdd} ac 10m
iiref vcc iref 200u

* trim pins at code 8, each through 1 kOhm
vtrim3 trim3_drive 0 {vdd}
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

xbias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc 0 bias

* LNA and mixer mirror references, one npn13G2 diode each
vmeas_lna1 ib_lna1 lna1_ref 0
xq_lna1 lna1_ref lna1_ref 0 0 npn13G2 Nx=1
vmeas_lna2 ib_lna2 lna2_ref 0
xq_lna2 lna2_ref lna2_ref 0 0 npn13G2 Nx=1
vmeas_mix ib_mix mix_ref 0
xq_mix mix_ref mix_ref 0 0 npn13G2 Nx=1

* VBE multipliers held at their nominal 1.45 V
vload_cas ib_cas 0 1.45
vload_lo ib_lo 0 1.45

* IF buffer tail reference diode
vmeas_buf ib_buf buf_ref 0
xbuf_ref buf_ref buf_ref 0 0 sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

.control
set numdgt=4
let nominal = vector(6)
let nominal[0] = 262u
let nominal[1] = 210u
let nominal[2] = 100u
let nominal[3] = 300u
let nominal[4] = 100u
let nominal[5] = 500u
let current_ua = vector(6)
let raised_ua = vector(6)
let ripple_pct = vector(6)
let pin_v = vector(6)
let lna1_ua = vector(16)
let lna2_ua = vector(16)
let cas_vds = vector(4)
let cas_ua = vector(4)

* operating point at code 8
echo "bias_dc: operating point at code 8, vdd = $&vdd"
op
let current_ua[0] = i(vmeas_lna1)*1e6
let current_ua[1] = i(vmeas_lna2)*1e6
let current_ua[2] = i(vload_cas)*1e6
let current_ua[3] = i(vmeas_mix)*1e6
let current_ua[4] = i(vload_lo)*1e6
let current_ua[5] = i(vmeas_buf)*1e6
let pin_v[0] = v(ib_lna1)
let pin_v[1] = v(ib_lna2)
let pin_v[2] = v(ib_cas)
let pin_v[3] = v(ib_mix)
let pin_v[4] = v(ib_lo)
let pin_v[5] = v(ib_buf)
let ratio = current_ua*1e-6/nominal
let vds_v = vdd - pin_v
let own_ua = -i(vcc)*1e6 - 6*mean(current_ua) - 200
let iref_v = v(iref)
echo "bias_dc: rows are ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf"
print current_ua ratio pin_v vds_v
echo "bias_dc: own supply current $&own_ua uA, iref pin $&iref_v V"

* supply sensitivity, 10 mV step
let vdd_up = vdd + 0.01
alter vcc dc = $&vdd_up
op
let raised_ua[0] = i(vmeas_lna1)*1e6
let raised_ua[1] = i(vmeas_lna2)*1e6
let raised_ua[2] = i(vload_cas)*1e6
let raised_ua[3] = i(vmeas_mix)*1e6
let raised_ua[4] = i(vload_lo)*1e6
let raised_ua[5] = i(vmeas_buf)*1e6
let change_pct = 100*(raised_ua/current_ua - 1)
echo "bias_dc: output change for vcc + 10 mV, percent"
print change_pct
alter vcc dc = $&vdd

* supply ripple of 10 mV at 10, 50 and 200 MHz, code 8
ac lin 20 10meg 200meg
foreach output lna1 lna2 mix buf
  let ripple_$output = 100*mag(i(vmeas_$output))
end
let ripple_cas = 100*mag(i(vload_cas))
let ripple_lo = 100*mag(i(vload_lo))
foreach point 0 4 19
  let mhz = real(frequency[$point])/1e6
  let ripple_pct[0] = ripple_lna1[$point]/(current_ua[0]*1e-6)
  let ripple_pct[1] = ripple_lna2[$point]/(current_ua[1]*1e-6)
  let ripple_pct[2] = ripple_cas[$point]/(current_ua[2]*1e-6)
  let ripple_pct[3] = ripple_mix[$point]/(current_ua[3]*1e-6)
  let ripple_pct[4] = ripple_lo[$point]/(current_ua[4]*1e-6)
  let ripple_pct[5] = ripple_buf[$point]/(current_ua[5]*1e-6)
  echo "bias_dc: output ripple for 10 mV on vcc at $&mhz MHz, percent of DC"
  print ripple_pct
end

* trim code sweep
echo "bias_dc: trim code sweep"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drive3 = vdd*floor($code/8)
  let drive2 = vdd*(floor($code/4) - 2*floor($code/8))
  let drive1 = vdd*(floor($code/2) - 2*floor($code/4))
  let drive0 = vdd*($code - 2*floor($code/2))
  alter vtrim3 dc = $&drive3
  alter vtrim2 dc = $&drive2
  alter vtrim1 dc = $&drive1
  alter vtrim0 dc = $&drive0
  op
  let lna1_ua[$code] = i(vmeas_lna1)*1e6
  let lna2_ua[$code] = i(vmeas_lna2)*1e6
end
let lna1_ratio = lna1_ua/262
let lna2_ratio = lna2_ua/210
print lna1_ua lna1_ratio lna2_ua lna2_ratio
let step_ua = lna1_ua[1,15] - lna1_ua[0,14]
let step_min = vecmin(step_ua)
let step_max = vecmax(step_ua)
echo "bias_dc: ib_lna1 step from $&step_min to $&step_max uA, nominal 9.4 uA"

* compliance of ib_cas at code 8, with the saturation voltage of its pMOS
alter vtrim3 dc = $&vdd
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let cas_vds[0] = 0.2
let cas_vds[1] = 0.25
let cas_vds[2] = 0.3
let cas_vds[3] = 0.4
foreach point 0 1 2 3
  let pin = vdd - cas_vds[$point]
  alter vload_cas dc = $&pin
  op
  let cas_ua[$point] = i(vload_cas)*1e6
end
let cas_vdsat = @n.xbias.xout_cas.nsg13_hv_pmos[vdss]
echo "bias_dc: ib_cas against VDS, VDS(sat) $&cas_vdsat V"
print cas_vds cas_ua
.endc
.end
