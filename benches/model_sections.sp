biquad_low and biquad_high apart, ac at two codes in both modes, and one unit capacitor
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/biquad_low.spice

.param code_a = 8
.param code_b = 56
.csparam code_a = {code_a}
.csparam code_b = {code_b}
.csparam supply = {vdd}

* supply, bias and common mode
vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* code and mode lines are bench sources, set before each sweep
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vwide wide 0 0

* biquad_low from the 1 k source of the mixer, loaded by its wiring
vlowmid lowmid 0 {vdd/2}
vlowp lowsourcep lowmid dc 0 ac 0.5
vlown lowsourcen lowmid dc 0 ac -0.5
rlowp lowsourcep lowinp 1k
rlown lowsourcen lowinn 1k
xlow lowinp lowinn lowoutp lowoutn wide bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 biquad_low
cw_lowoutp lowoutp 0 30f
cw_lowoutn lowoutn 0 30f

* biquad_high from a low impedance, as biquad_low drives it, with the filter's load
vhighmid highmid 0 {vdd/2}
vhighp highsourcep highmid dc 0 ac 0.5
vhighn highsourcen highmid dc 0 ac -0.5
rhighp highsourcep highinp 50
rhighn highsourcen highinn 50
xhigh highinp highinn highoutp highoutn wide bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 biquad_high
xloadp highoutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn highoutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadr highoutp highoutn 0 sky130_fd_pr__res_high_po w=1.41 l=216
cw_highoutp highoutp 0 20f
cw_highoutn highoutn 0 20f

* one unit capacitor, plate to plate: driven on its bottom plate, current read
* through its top plate held at ground
vunit unitbottom 0 dc 0 ac 1
vunittop unittop 0 0
xunit unittop unitbottom capunit

.control
save lowoutp lowoutn xlow.o2p xlow.o2n xlow.vg2p xlow.vg2n
+ highoutp highoutn xhigh.o2p xhigh.o2n xhigh.vg2p xhigh.vg2n i(vunittop)
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
foreach setting 0 1
  if $setting = 0
    let sweep_code = code_a
  else
    let sweep_code = code_b
  end
  let rest = sweep_code
  let weight = 32
  let bit = 5
  while bit >= 0
    let value = floor(rest / weight) * $supply
    let rest = rest - floor(rest / weight) * weight
    if bit = 5
      alter vbit5 dc = value
    end
    if bit = 4
      alter vbit4 dc = value
    end
    if bit = 3
      alter vbit3 dc = value
    end
    if bit = 2
      alter vbit2 dc = value
    end
    if bit = 1
      alter vbit1 dc = value
    end
    if bit = 0
      alter vbit0 dc = value
    end
    let weight = weight / 2
    let bit = bit - 1
  end
  foreach wide 0 1
    let value = $wide * $supply
    alter vwide dc = value
    ac dec 200 1meg 16meg

    * band-pass output, and the lossless integrator's input, virtual ground
    * and output, each differential with the sign of its own path
    let low_out = v(lowoutp) - v(lowoutn)
    let low_in2 = v(lowoutn) - v(lowoutp)
    let low_vg2 = v(xlow.vg2n) - v(xlow.vg2p)
    let low_out2 = v(xlow.o2p) - v(xlow.o2n)
    let high_out = v(highoutp) - v(highoutn)
    let high_in2 = v(highoutn) - v(highoutp)
    let high_vg2 = v(xhigh.vg2n) - v(xhigh.vg2p)
    let high_out2 = v(xhigh.o2p) - v(xhigh.o2n)
    let unit = i(vunittop)
    wrdata model_section_{$setting}_{$wide}.dat low_out low_in2 low_vg2 low_out2
    + high_out high_in2 high_vg2 high_out2 unit
  end
end
.endc
.end
