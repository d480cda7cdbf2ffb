LNA sp bench: largest S11 from 2 to 5.8 GHz with the load on out
xdut in out vdd vss lna
vsupply vdd 0 {vdd}
vground vss 0 0
vport1 port 0 dc 0 ac 1 portnum 1 z0 {rsource}
* ideal DC block
cblock port in 1
cload out 0 {cload}
* ngspice's sp needs a second port, so it sits on a dummy resistor
vport2 dummy 0 dc 0 ac 0 portnum 2 z0 {rsource}
rdummy dummy 0 {rsource}
.options reltol=1e-4
.control
set num_threads=1
* a 100 MHz grid that holds 2 and 5.8 GHz
sp lin 39 2e9 5.8e9
let s11 = db(s_1_1)
meas sp s11_db max s11
meas sp s11_edge_db find s11 at=5.8e9
set wr_singlescale
set wr_vecnames
wrdata sp.data s11
.endc
.end
