LNA trnoise bench: output noise driven by a transient noise source in place of the source resistor's noise
xdut in out vdd vss lna
vsupply vdd 0 {vdd}
vground vss 0 0
.param noise_step = 20p
.param sample = 5p
vunit unit 0 dc 0 ac 1 trnoise(1 {noise_step} 0 0)
* samples of 4 k T Rs / (2 NT) give a one-sided density of 4 k T Rs at the run's temperature
bsource source 0 v = v(unit) * sqrt(4 * 1.380649e-23 * (temper + 273.15) * {rsource} / (2 * {noise_step}))
rsource source block {rsource}
* DC block, smaller than 1 F because a farad made the transient's steps collapse
cblock block in 10n
cload out 0 {cload}
.csparam noise_step_ps = {noise_step * 1e12}
.csparam sample_ps = {sample * 1e12}
.options reltol=1e-3
.control
set num_threads=1
print noise_step_ps sample_ps
* the source resistor's own contribution on the periodogram's bins
noise v(out) vunit lin 7 4.6e9 5.8e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata trnoise_reference.data onoise_rsource
* the transient has no resistor noise; noisy=0 says so
alter rsource noisy=0
* 5 ns to settle, then 144 segments of 5 ns; steps of 5 ps keep the linear
* interpolation between time points within 0.05 dB at 5.8 GHz
tran 5p 725n 0 5p
linearize v(out)
wrdata trnoise.data v(out)
.endc
.end
