* Pegarx receiver top level

.subckt pegarx rf_in lo_in iref trim3 trim2 trim1 trim0 if_p if_n vcc gnd

* signal path
xlna rf_in rf_mix ib_lna1 ib_lna2 ib_cas vcc gnd lna
xmix rf_mix lo_p lo_n mix_p mix_n ib_mix ib_lo vlo vcc gnd mixer
xbuf mix_p mix_n if_p if_n ib_buf vcc gnd if_buffer

* bias and trim
xbias iref trim3 trim2 trim1 trim0 ib_lna1 ib_lna2 ib_cas ib_mix ib_lo ib_buf vcc gnd bias

* LO balun and its tuning
xlon lo_in lo_p lo_n vlo gnd lo_network

* estimated wire load, 20 um of TopMetal1 at about 0.1 fF/um
crfw rf_mix gnd 2f
.ends pegarx

* LO network from lo_in to the switch bases
.subckt lo_network lo_in lo_p lo_n vlo gnd

* balun, primary from lo_in, centre tap held at vlo
xbal lo_in gnd lo_p vlo lo_n gnd balun lp=120p lsec=200p k=0.7 ks=0.5 q=10
* secondary tuned near 60 GHz with about 38 fF
xlotune lo_p lo_n cap_cmim w=5u l=5u
* 300 ohm rsil damping holds the switch bases near 0.55 V differential,
* so the switches stay out of saturation at slow_cold, and matches lo_in
xlodamp lo_p lo_n gnd rsil w=1u l=43u

* estimated wire loads, 20 um of TopMetal1 at about 0.1 fF/um
clopw lo_p gnd 2f
clonw lo_n gnd 2f
.ends lo_network
