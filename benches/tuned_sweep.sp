if_filter biquads at the code the tuning loop settled on
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/biquad_low.spice

.param tuned_code = 32
.csparam tuned_code = {tuned_code}
.csparam supply = {vdd}

* supply, bias and common mode
* These come first, as in the loop deck, so a mismatch sample draws the same
* bias and common-mode devices in both decks.
vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* both biquads at a code set from the loop's result
* Their code and mode lines are bench sources, so the sweeps can be taken at
* any code after the loop has run.
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vwide wide 0 0
vsignal signal_mid 0 {vdd/2}
vsignalp signal_p signal_mid dc 0 ac 0.5
vsignaln signal_n signal_mid dc 0 ac -0.5
rsignalp signal_p inp 1k
rsignaln signal_n inn 1k
xlow inp inn midp midn wide bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 biquad_low
xhigh midp midn filtp filtn wide bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 biquad_high
xloadp filtp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn filtn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadr filtp filtn 0 sky130_fd_pr__res_high_po w=1.41 l=216
cw_midp midp 0 30f
cw_midn midn 0 30f
cw_filtp filtp 0 20f
cw_filtn filtn 0 20f

.control
save filtp filtn
set supply = "$&supply"
* sweeps at the settled code, then at mid-scale
unset wr_singlescale
unset wr_vecnames
foreach pass 0 1
  if $pass = 1
    let sweep_code = 32
    set setting = mid
  else
    let sweep_code = tuned_code
    set setting = tuned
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
    if $wide = 1
      set mode = wide
    else
      set mode = narrow
    end
    let value = $wide * $supply
    alter vwide dc = value
    ac dec 100 1meg 20meg
    let gain = db(v(filtp) - v(filtn))
    wrdata ac_{$mode}_{$setting}.dat gain
  end
end
.endc
.end
