* a linear amplifier: a noiseless input termination, a gain of 10 and a 200 ohm output resistance against the load
.subckt lna in out vdd vss
rin in vss 50 noisy=0
eamp drive vss in vss 10
rout drive out 200 noisy=0
rsupply vdd vss 1k
.ends
