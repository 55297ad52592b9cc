* LNA noise figure at 60 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.8

.include ../../models/passives.sp
.include ../../cells/lna_core.sp
.include ../../cells/lna.sp

* supply and bias currents at code 8
vcc vcc 0 {vdd}
ilna1 vcc ib1 315u
ilna2 vcc ib2 440u
icas vcc ibc 100u

* 50 Ohm source held at 290 K
* ngspice puts the source resistor at the circuit temperature and its temp parameter is wrong in
* .noise, so dtemp sets 290 K (16.85 C) from the 27 C of this deck.
vin source 0 dc 0 ac 1
rsource source rf_in 50 dtemp=-10.15

* DUT and the mixer input as its load
* The load is noiseless, so the figure is the LNA's own.
xlna rf_in rf_out ib1 ib2 ibc vcc 0 lna
rload rf_out 0 50 noisy=0

.control
echo "Noise analysis at 60 GHz"
noise v(rf_out) vin lin 1 60g 60g
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc

.end
