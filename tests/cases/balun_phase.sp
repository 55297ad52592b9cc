Balun secondary phase

.include @ROOT@/models/passives.sp

* primary from 50 ohm, secondary halves into 1 kohm each, centre tap grounded
vsource source 0 dc 0 ac 1
rsource source primary 50
xbalun primary 0 s1 ct s2 0 balun lp=120p lsec=200p k=0.7 ks=0.5 q=10
rct ct 0 1
rs1 s1 0 1k
rs2 s2 0 1k

.control
ac lin 3 50e9 60e9
let ratio = v(s2)/v(s1)
wrdata balun_phase.txt ratio
.endc
.end
