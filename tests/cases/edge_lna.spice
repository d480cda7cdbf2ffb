* an input of 50 ohm beside a capacitance whose S11 crosses -10 dB between 5.7 and 5.8 GHz
.subckt lna in out vdd vss
rin in vss 50
cin in vss {input_capacitance}
eout out vss in vss 4
rsupply vdd vss 10k
.ends lna
