Mixer and IF buffer noise estimate

* Estimate of the double-sideband noise figure, referred to a 50 ohm source
* at 290 K, from .noise with the switches held. ngspice has no periodic noise
* analysis, so the mixer is linearised at fixed LO phases:
* 1. A 6 ns conversion transient with the LO through the balun gives the
*    conversion gain G (IF amplitude over open-circuit RF amplitude) and the
*    LO amplitude at the switch bases.
* 2. With the LO source off, series sources between the balun and the switch
*    bases hold the bases at a fixed differential voltage. At full LO, .noise
*    at 60.5 GHz (output at mix_p) gives F_RF, the noise of the source, input
*    match, degeneration and transconductor over that of the source alone.
* 3. At 17 LO phases from the crossing to the peak, .noise at 500 MHz gives the
*    IF output noise of the loads, switches, LO network and buffer, which is
*    the total less the RF front end. The front end's own noise at 500 MHz is
*    chopped to the LO harmonics in the real mixer and is left out. The phase
*    average of this noise is N_IF.
* 4. F = F_RF * pi^2/8 + N_IF / (2 G^2 4kT0 50). The factor pi^2/8 counts the
*    front end's noise folded from the odd LO harmonics as white, which is
*    conservative. The factor 2 puts the source noise of both sidebands in the
*    reference, as for a double-sideband figure.
* A held switch pair unbalances the DC-coupled buffer. A noiseless bench
* current between mix_n and mix_p returns both loads to half the switched
* current at every phase, so the buffer sits at its real operating point.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param tdeck=27
.temp {tdeck}
.param vdd=1.8

.include ../../models/passives.sp
.include ../../cells/mixer.sp
.include ../../cells/if_buffer.sp

* feed supply and bias currents
vsup vcc 0 {vdd}
imix vcc ib_mix dc 300u
ilo vcc ib_lo dc 100u
ibuf vcc ib_buf dc 500u

* drive RF from 50 ohm held at 290 K
* ngspice puts a resistor at the circuit temperature and its temp parameter is
* wrong in .noise, so dtemp sets 290 K (16.85 C).
vin source 0 dc 0 ac 1 sin(0 6.32m 60.5g)
rsource source rf 50 dtemp={16.85-tdeck}
crfw rf 0 2f

* drive the LO through the balun, tuning and damping of the top level
vlo_drive lo_drive 0 dc 0 sin(0 0.632 60g)
rlo lo_drive lo_in 50
xbal lo_in 0 bal_p vlo bal_n 0 balun lp=120p lsec=200p k=0.7 ks=0.5 q=10
xlotune bal_p bal_n cap_cmim w=5u l=5u
xlodamp bal_p bal_n 0 rsil w=1u l=43u
clopw lo_p 0 2f
clonw lo_n 0 2f

* hold the switch bases, zero in the transient
vhold_p lo_p bal_p dc 0
vhold_n lo_n bal_n dc 0

* place the mixer and its next stage
xmix rf lo_p lo_n mix_p mix_n ib_mix ib_lo vlo vcc 0 mixer
xbuf mix_p mix_n if_p if_n ib_buf vcc 0 if_buffer

* rebalance the loads when the switches are held
ibalance mix_n mix_p dc 0

* load with the IF load, whose own noise is not the DUT's
rload if_p if_n 100 noisy=0
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p

.options method=trap reltol=1e-4

.control
let kt0 = 1.380649e-23 * 290

* take G and the LO amplitude from the conversion transient
save if_p if_n lo_p lo_n
echo "conversion transient, 6 ns at 0.4 ps"
tran 0.4p 6n 0 0.4p
let if_diff = v(if_p) - v(if_n)
let if_cos = if_diff * cos(2 * pi * 500e6 * time)
let if_sin = if_diff * sin(2 * pi * 500e6 * time)
meas tran if_cos_int integ if_cos from=4n to=6n
meas tran if_sin_int integ if_sin from=4n to=6n
let lo_diff = v(lo_p) - v(lo_n)
meas tran lo_peak max lo_diff from=4n to=6n
let conv = sqrt(if_cos_int^2 + if_sin_int^2) / 1n / 6.32m
set conv_value = "$&conv"
set lo_value = "$&lo_peak"
setplot const
let conv = $conv_value
let lo_peak = $lo_value
let lo_half = lo_peak / 2
let gain_db = 20 * log10(conv) + 3.01
let n_source = 2 * conv^2 * 4 * kt0 * 50
alter @vlo_drive[sin] = [ 0 0 60e9 ]
* drop the transient's save list, which would void the noise analyses
delete all

* hold the LO at its peak and take F_RF at 60.5 GHz
echo "RF noise, switches held"
alter vhold_p dc = $&lo_half
let lo_low = -lo_half
alter vhold_n dc = $&lo_low
op
let share = (@q.xmix.xq2.qnpn13g2[ic] - @q.xmix.xq3.qnpn13g2[ic]) / 2
set share_value = "$&share"
alter ibalance dc = $share_value
noise v(mix_p) vin lin 1 60.5g 60.5g 1
let front = onoise_q.xmix.xq1.qnpn13g2^2 + onoise_r.xmix.xq1.rsub^2
let front = front + onoise_q.xmix.xqref.qnpn13g2^2 + onoise_r.xmix.xqref.rsub^2
let front = front + onoise_n.xmix.xrdeg.nr1^2 + onoise_n.xmix.xrdeg2.nr1^2
let front = front + onoise_n.xmix.xredc.nr1^2 + onoise_n.xmix.xrref.nr1^2
let front = front + onoise_n.xmix.xrb.nr1^2 + onoise_n.xmix.xrbref.nr1^2
let front = front + onoise_r.xmix.xcs.r1^2 + onoise_r.xmix.xcb.r1^2 + onoise_r.xmix.xcedc.r1^2
let front = front + onoise_r.xmix.xlsh.rdc^2 + onoise_r.xmix.xlsh.rs^2
let front = front + onoise_r.xmix.xlchoke.rdc^2 + onoise_r.xmix.xlchoke.rs^2
let f_rf = 1 + front / onoise_rsource^2
set f_rf_value = "$&f_rf"
setplot const
let f_rf = $f_rf_value
let f_rf_db = 10 * log10(f_rf)

* step the held LO from the crossing to the peak, dense where the pair steers
echo "IF noise at 17 LO phases"
compose phases values 0 0.02 0.04 0.05 0.06 0.07 0.08 0.09 0.11 0.13 0.16 0.2 0.27 0.35 0.6 1.0 1.5708
let n_if_phase = phases * 0
let k = 0
while k < 17
  let hold = lo_half * sin(phases[k])
  let hold_low = -hold
  alter vhold_p dc = $&hold
  alter vhold_n dc = $&hold_low
  alter ibalance dc = 0
  op
  let share = (@q.xmix.xq2.qnpn13g2[ic] - @q.xmix.xq3.qnpn13g2[ic]) / 2
  set share_value = "$&share"
  alter ibalance dc = $share_value
  noise v(if_p,if_n) vin lin 1 500meg 500meg 1
  let front = onoise_q.xmix.xq1.qnpn13g2^2 + onoise_r.xmix.xq1.rsub^2
  let front = front + onoise_q.xmix.xqref.qnpn13g2^2 + onoise_r.xmix.xqref.rsub^2
  let front = front + onoise_n.xmix.xrdeg.nr1^2 + onoise_n.xmix.xrdeg2.nr1^2
  let front = front + onoise_n.xmix.xredc.nr1^2 + onoise_n.xmix.xrref.nr1^2
  let front = front + onoise_n.xmix.xrb.nr1^2 + onoise_n.xmix.xrbref.nr1^2
  let front = front + onoise_r.xmix.xcs.r1^2 + onoise_r.xmix.xcb.r1^2 + onoise_r.xmix.xcedc.r1^2
  let front = front + onoise_r.xmix.xlsh.rdc^2 + onoise_r.xmix.xlsh.rs^2
  let front = front + onoise_r.xmix.xlchoke.rdc^2 + onoise_r.xmix.xlchoke.rs^2
  let front = front + onoise_rsource^2
  let n_if = (onoise_spectrum^2 - front) / n_source
  set n_if_value = "$&n_if"
  setplot const
  let n_if_phase[k] = $n_if_value
  let phase_now = phases[k]
  echo "  phase $&phase_now rad: N_IF $n_if_value of the source"
  let k = k + 1
end

* average over the quarter period by trapezoids
let n_if_avg = 0
let k = 0
while k < 16
  let n_if_avg = n_if_avg + (phases[k+1] - phases[k]) * (n_if_phase[k] + n_if_phase[k+1]) / 2
  let k = k + 1
end
let n_if_avg = n_if_avg / phases[16]
let n_if_held = n_if_phase[16]

let nf_dsb_db = 10 * log10(f_rf * pi^2 / 8 + n_if_avg)
let nf_ssb_db = nf_dsb_db + 3.01
let nf_held_db = 10 * log10(f_rf * pi^2 / 8 + n_if_held)

echo "results"
print gain_db lo_peak f_rf_db n_if_avg n_if_held
print nf_dsb_db nf_ssb_db nf_held_db
.endc

.end
