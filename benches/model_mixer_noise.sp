Pegarx mixer and IF buffer noise estimate

* Double-sideband noise figure of the mixer and buffer, referred to a 50 ohm
* source at 290 K, from .noise with the switch bases held. ngspice has no
* periodic noise analysis, so the mixer is linearised at fixed LO phases:
* 1. The conversion gain G (IF amplitude over open-circuit RF amplitude) and
*    the LO amplitude at the switch bases come from the model's mixer run.
* 2. At the LO peak, .noise at 60.5 GHz (output at mix_p) gives F_RF, the
*    noise of the source, input match, degeneration, transconductor and bias
*    over that of the source alone.
* 3. At 17 LO phases from the crossing to the peak, .noise at 500 MHz gives
*    the IF output noise of the loads, switches, LO network and buffer, which
*    is the total less the RF front end and the bias block. Their own noise
*    at 500 MHz is chopped to the LO harmonics in the real mixer, or reaches
*    the buffer as common mode, and is left out. The phase average of this
*    noise is N_IF.
* 4. F = F_RF * pi^2/8 + N_IF / (2 G^2 4kT0 50). The factor pi^2/8 counts the
*    front end's noise folded from the odd LO harmonics as white, which is
*    conservative. The factor 2 puts the source noise of both sidebands in the
*    reference, as for a double-sideband figure.
* Every analysis prints all its contributions, and the bench driver sums them.
* A held switch pair unbalances the DC-coupled buffer. A noiseless bench
* current between mix_n and mix_p returns both loads to half the switched
* current at every phase, so the buffer sits at its real operating point.

* corner, cells, trim code and lo_half
.include setup.spice
.csparam lo_half={lo_half}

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

* RF from 50 ohm held at 290 K
* ngspice puts a resistor at the circuit temperature and its temp parameter
* is wrong in .noise, so dtemp sets 290 K (16.85 C).
vin source 0 dc 0 ac 1
rsource source rf 50 dtemp={16.85-tcircuit}
crfw rf 0 2f

* LO network with lo_in held at 0 V through its 50 ohm, bases held behind it
rlo lo_in 0 50
xlon lo_in bal_p bal_n vlo 0 lo_network
vhold_p lo_p bal_p dc 0
vhold_n lo_n bal_n dc 0

* mixer, its next stage and the bias block, whose LNA pins go into loads
* near their operating voltages
xmix rf lo_p lo_n mix_p mix_n ib_mix ib_lo vlo vcc 0 mixer
xbuf mix_p mix_n if_p if_n ib_buf vcc 0 if_buffer
xbias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc 0 bias
rload_lna1 ib_lna1 0 3.3k
rload_lna2 ib_lna2 0 4.1k
rload_cas ib_cas 0 15k

* rebalance the loads when the switches are held
ibalance mix_n mix_p dc 0

* IF load, whose own noise is not the DUT's
rload if_p if_n 100 noisy=0
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p

.control
* hold the LO at its peak for the RF noise at 60.5 GHz, output at mix_p
alter vhold_p dc = $&lo_half
let lo_low = -lo_half
alter vhold_n dc = $&lo_low
op
let share = (@q.xmix.xq2.qnpn13g2[ic] - @q.xmix.xq3.qnpn13g2[ic]) / 2
set share_value = "$&share"
alter ibalance dc = $share_value
noise v(mix_p) vin lin 1 60.5g 60.5g 1
echo noise_phase = -1
print all
setplot const

* step the held LO from the crossing to the peak, dense where the pair steers
compose phases values 0 0.02 0.04 0.05 0.06 0.07 0.08 0.09 0.11 0.13 0.16 0.2 0.27 0.35 0.6 1.0 1.5708
let k = 0
while k < 17
  let hold = lo_half * sin(phases[k])
  let hold_low = -hold
  let phase_now = phases[k]
  alter vhold_p dc = $&hold
  alter vhold_n dc = $&hold_low
  alter ibalance dc = 0
  op
  let share = (@q.xmix.xq2.qnpn13g2[ic] - @q.xmix.xq3.qnpn13g2[ic]) / 2
  set share_value = "$&share"
  alter ibalance dc = $share_value
  noise v(if_p,if_n) vin lin 1 500meg 500meg 1
  echo noise_phase = $&phase_now
  print all
  setplot const
  let k = k + 1
end
.endc
.end
