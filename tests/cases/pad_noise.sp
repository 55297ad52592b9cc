Matched 3 dB resistive pad at 85 C

.temp 85

* T pad for a loss of 2 in 50 ohm: 8.5786, 141.42, 8.5786
vsource source 0 dc 0 ac 1
rsource source in 50
rseries1 in mid 8.57864
rshunt mid 0 141.421
rseries2 mid out 8.57864
rload out 0 50 noisy=0

.noise v(out) vsource lin 1 1g 1g 1

.control
run
setplot noise1
print onoise_spectrum onoise_rsource
.endc
.end
