* an amplifier without noise: a noiseless input termination and an ideal gain of 10
.subckt lna in out vdd vss
rin in vss 50 noisy=0
eamp out vss in vss 10
rsupply vdd vss 1k
.ends
