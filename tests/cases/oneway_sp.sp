One-way two-port for the S-parameter reader

* 100 ohm at port 1, 0.09 S into 25 ohm at port 2
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
rin in 0 100
gm out 0 in 0 0.09
rout out 0 25
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 3 1e9 3e9
wrdata oneway.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
