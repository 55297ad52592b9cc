Pegarx LNA stability and gain with its drawn core at mid-scale bias

* supply, and the stage and cascode currents that the bias block gives at code 8 (tt)
vsup vcc 0 {vdd}
ilna1 vcc ib_lna1 262u
ilna2 vcc ib_lna2 210u
icas vcc ib_cas 100u

* LNA with its matching networks between 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50

* SoC's RF pad
cpad rf_in 0 30f
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xlna rf_in rf_out ib_lna1 ib_lna2 ib_cas vcc 0 lna
.include ../cells/lna.sp

.control
define mufac(p11, p21, p12, p22) (1 - mag(p11)^2)/(mag(p22 - (p11*p22 - p12*p21)*conj(p11)) + mag(p12*p21))
op

* 0.5 GHz steps from 1 to 110 GHz, so point 118 is 60 GHz
sp lin 219 1g 110g
let mu = mufac(S_1_1, S_2_1, S_1_2, S_2_2)
let mu_min = vecmin(mu)
let s21_db = db(S_2_1[118])
echo "mu_min = $&mu_min"
echo "s21_db = $&s21_db"
.endc
.end
