LNA ac bench: voltage gain, phase and -3 dB edge into the load, and the supply current
xdut in out vdd vss lna
vsupply vdd 0 {vdd}
vground vss 0 0
vsource source 0 dc 0 ac 1
rsource source block {rsource}
* ideal DC block
cblock block in 1
cload out 0 {cload}
.options reltol=1e-4
.control
set num_threads=1
op
let idd_ma = -i(vsupply) * 1e3
print idd_ma
* a 10 MHz grid that holds 5.2 and 5.8 GHz
ac lin 3991 0.1e9 40e9
let response = v(out) / v(in)
let gain = db(response)
let phase = 180 / pi * cph(response)
let s11 = db(2 * v(in) / v(source) - 1)
meas ac gain_db find gain at=5.2e9
meas ac phase_deg find phase at=5.2e9
meas ac s11_edge_db find s11 at=5.8e9
set wr_singlescale
set wr_vecnames
wrdata ac.data gain phase s11
.endc
.end
