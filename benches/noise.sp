if_filter signal path noise at a fixed code
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/biquad_low.spice

.param code = 26
.param wide = 0
.param fcentre = 4.092e6
.param band = {2.046e6*(1 + wide)}
.csparam fcentre = {fcentre}
.csparam fcentre_next = {1.001*fcentre}
.csparam flow = {(sqrt(band*band + 4*fcentre*fcentre) - band)/2}
.csparam fhigh = {(sqrt(band*band + 4*fcentre*fcentre) + band)/2}

* supply, bias and common mode
vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* code and mode
vbit0 bit0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit3 bit3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbit4 bit4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vbit5 bit5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vwide wide 0 {wide*vdd}

* differential source through 1 k per side
* .noise takes one input source, so the two halves are driven from it by
* noiseless controlled sources.
vsignal signal 0 dc 0 ac 1
vmid signal_mid 0 {vdd/2}
esignalp signal_p signal_mid signal 0 0.5
esignaln signal_n signal_mid signal 0 -0.5
rsignalp signal_p inp 1k
rsignaln signal_n inn 1k

* both sections and the output load
xlow inp inn midp midn wide bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 biquad_low
xhigh midp midn outp outn wide bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 biquad_high
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadr outp outn 0 sky130_fd_pr__res_high_po w=1.41 l=216
cw_midp midp 0 30f
cw_midn midn 0 30f
cw_outp outp 0 20f
cw_outn outn 0 20f

* poly resistor probe
* A lone res_high_po fed by a 1 uA current must show 4kTR, so a kit whose
* poly resistors are silent in .noise stops the run.
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 sky130_fd_pr__res_high_po w=1.41 l=216
bkelvin kelvin 0 v=temper + 273.15

.control
* Every noise analysis adds two plots, the spectrum and then its totals, so
* the spectra below are noise1, noise3 and noise5.
op
let probe_ohm = v(probe)/1u
let kelvin = v(kelvin)

* resistor probe
noise v(probe) iprobe lin 2 100k 200k
setplot noise1
let resistor_noise_ratio = onoise_spectrum[0]/sqrt(4*1.380649e-23*op1.kelvin*op1.probe_ohm)

* density at the centre
noise v(outp,outn) vsignal lin 2 $&fcentre $&fcentre_next
setplot noise3
let in_density_nv = 1e9*inoise_spectrum[0]
let out_density_nv = 1e9*onoise_spectrum[0]

* output noise over the nominal band, trapezoids on the linear grid
noise v(outp,outn) vsignal lin 401 $&flow $&fhigh
setplot noise5
let points = length(frequency)
let psd = onoise_spectrum*onoise_spectrum
let step = frequency[1] - frequency[0]
let total = step*(points*mean(psd) - (psd[0] + psd[points - 1])/2)
let out_noise_uv = 1e6*sqrt(total)
let range_db = 20*log10(0.2/sqrt(2)/sqrt(total))

setplot op1
let resistor_noise_ratio = noise1.resistor_noise_ratio
let in_density_nv = noise3.in_density_nv
let out_density_nv = noise3.out_density_nv
let out_noise_uv = noise5.out_noise_uv
let range_db = noise5.range_db
if resistor_noise_ratio < 0.9 | resistor_noise_ratio > 1.1
  echo "error: res_high_po noise is $&resistor_noise_ratio of 4kTR, no figures printed"
else
  print resistor_noise_ratio in_density_nv out_density_nv out_noise_uv range_db
end
.endc
.end
