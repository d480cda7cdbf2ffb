* a linear amplifier whose gain follows the supply, with a 50 ohm output resistance against the load; at
* 5.2 GHz it reads 14.99 dB at slow_hot (1.14 V), just under the gain row, and 15.44 dB at tt
.subckt lna in out vdd vss
rin in vss 50 noisy=0
bamp drive vss v = v(in) * 5.1835 * v(vdd, vss)
rout drive out 50 noisy=0
rsupply vdd vss 1k
.ends
