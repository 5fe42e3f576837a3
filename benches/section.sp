biquad_high alone, ac in one mode at the codes around its own frequency
.include cells/bias.spice
.include cells/vcm.spice

.param wide = 0
.csparam wide = {wide}
.csparam supply = {vdd}

* supply, bias and common mode
vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* code lines are bench sources so the search can set any code
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vwide mode 0 {wide*vdd}

* driven from the low output impedance of the preceding section
vsignal signal_mid 0 {vdd/2}
vsignalp signal_p signal_mid dc 0 ac 0.5
vsignaln signal_n signal_mid dc 0 ac -0.5
rsignalp signal_p inp 50
rsignaln signal_n inn 50
xdut inp inn outp outn mode bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 biquad_high

* filter output load, 1 pF per side and 50 k differential
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadr outp outn 0 sky130_fd_pr__res_high_po w=1.41 l=216

.control
save outp outn
set supply = "$&supply"
if wide > 0.5
  set target = 5.91e6
else
  set target = 4.92e6
end

* binary search for the codes whose peaks lie just above and just below the
* section frequency; more capacitance lowers the peak. Vectors made after an
* analysis belong to its plot, so the search state is kept in variables.
set low = 0
set high = 63
set step = 0
while $step < 8
  if $step = 0
    let code = $low
  end
  if $step = 1
    let code = $high
  end
  if $step > 1
    let code = floor(($low + $high)/2)
  end
  let rest = code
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
  set code = "$&code"
  ac dec 200 1meg 20meg
  let gain = db(v(outp) - v(outn))
  let top = vecmax(gain)
  let index = 0
  while gain[index] < top
    let index = index + 1
  end
  let above = real(frequency[index]) gt $target
  wrdata section_code_{$code}.dat gain
  if $step > 1
    if above
      set low = $code
    else
      set high = $code
    end
  end
  let next = $step + 1
  if $step > 1
    if $high - $low <= 1
      let next = 8
    end
  end
  set step = "$&next"
end
echo "$low $high" > section_codes.txt
.endc
.end
