* The dividers of noise_breakdown_network.spice driven from a noiseless 100 ohm differential source
.include noise_breakdown_network.spice
.temp 27
Vdd vdd 0 1.2
Ibias ibias 0 100u
Vin src 0 dc 0 ac 1
Ep np 0 src 0 0.5
En nn 0 src 0 -0.5
Rp np inp 50 noisy=0
Rn nn inn 50 noisy=0
xdut inp inn outp outn ibias vdd 0 lna
.control
noise v(outp,outn) vin lin 1 1e9 1e9 1
setplot noise1
let t0 = 290
let kb = 1.380649e-23
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*kb*t0*100))
print nf_db
set filetype=ascii
write noise_parts.raw all
.endc
.end
