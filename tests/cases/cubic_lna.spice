* a matched noiseless input and out = 10 v(in) - 20 v(in)^3, whose input intercept is hand-calculated
.subckt lna in out vdd vss
rin in vss 50 noisy=0
bamp out vss v = 10 * v(in, vss) - 20 * v(in, vss) * v(in, vss) * v(in, vss)
rsupply vdd vss 1k
.ends
