LNA two-tone bench: tones of equal available power at 5.18 and 5.22 GHz
xdut in out vdd vss lna
vsupply vdd 0 {vdd}
vground vss 0 0
.param tone_dbm = -30
.param sample = 2.5p
* each tone's EMF amplitude gives tone_dbm into a matched load
.param tone = {sqrt(8 * rsource * 1e-3 * pwr(10, tone_dbm / 10))}
vlow source middle dc 0 sin(0 {tone} 5.18e9)
vhigh middle 0 dc 0 sin(0 {tone} 5.22e9)
rsource source block {rsource}
* DC block, smaller than 1 F because a farad made the transient's steps collapse
cblock block in 10n
cload out 0 {cload}
.csparam tone_dbm = {tone_dbm}
.csparam sample_ps = {sample * 1e12}
.options reltol=1e-3
.control
set num_threads=1
print tone_dbm sample_ps
* 10 ns to settle, then 50 ns, which holds 259 and 261 periods of the tones
tran 2.5p 60n 0 2.5p
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata twotone.data v(out)
.endc
.end
