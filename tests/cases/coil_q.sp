Coil and balun winding Q

.include @ROOT@/models/passives.sp

* 100 pH coil driven by 1 A
icoil 0 coil dc 0 ac 1
xcoil coil 0 0 coil l=100p q=15

* balun primary with its secondary open
iprimary 0 primary dc 0 ac 1
xbalun primary 0 s1 ct s2 0 balun lp=120p lsec=160p k=0.7 ks=0.5 q=10
rct ct 0 1g

.control
ac lin 3 1e9 60e9
let zc = v(coil)
let zp = v(primary)
wrdata coil_q.txt zc zp
.endc
.end
