LNA noise bench: input-referred noise from 2 to 5.8 GHz with a noisy source resistor
xdut in out vdd vss lna
vsupply vdd 0 {vdd}
vground vss 0 0
vsource source 0 dc 0 ac 1
rsource source block {rsource}
* ideal DC block
cblock block in 1
cload out 0 {cload}
.csparam rsource_ohm = {rsource}
.options reltol=1e-4
.control
set num_threads=1
print rsource_ohm
* a 100 MHz grid that holds 5.2 GHz; one summary point keeps every source's own spectrum
noise v(out) vsource lin 39 2e9 5.8e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
