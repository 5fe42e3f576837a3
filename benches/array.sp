replica step over the 64 codes of the array
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/replica.spice
.include cells/window.spice

.param tclk=61.095n tframe={4*tclk}
vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* reference, 1.2 v differential through 50 ohm
vrefp refsourcep 0 {vdd/2+0.6}
vrefn refsourcen 0 {vdd/2-0.6}
rrefp refsourcep refp 50
rrefn refsourcen refn 50

* frame: reset in p0, run in p1 and p2, strobe in the second half of p3
vreset resetsource 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk-0.5n} {tframe})
vrun runsource 0 pulse(0 {vdd} {tclk} 0.5n 0.5n {2*tclk-0.5n} {tframe})
vstrobe strobesource 0 pulse(0 {vdd} {3.5*tclk} 0.5n 0.5n {0.5*tclk-0.5n} {tframe})
xdreset resetsource reset vdd 0 driver
xdrun runsource run vdd 0 driver
xdstrobe strobesource strobe vdd 0 driver

* code 63 in frames 0 and 1, then one code lower each frame down to 0 in frame 64
vcode0 codesource0 0 pulse({vdd} 0 {2*tframe} 0.5n 0.5n {tframe-0.5n} {2*tframe})
vcode1 codesource1 0 pulse({vdd} 0 {3*tframe} 0.5n 0.5n {2*tframe-0.5n} {4*tframe})
vcode2 codesource2 0 pulse({vdd} 0 {5*tframe} 0.5n 0.5n {4*tframe-0.5n} {8*tframe})
vcode3 codesource3 0 pulse({vdd} 0 {9*tframe} 0.5n 0.5n {8*tframe-0.5n} {16*tframe})
vcode4 codesource4 0 pulse({vdd} 0 {17*tframe} 0.5n 0.5n {16*tframe-0.5n} {32*tframe})
vcode5 codesource5 0 pulse({vdd} 0 {33*tframe} 0.5n 0.5n {32*tframe-0.5n} {64*tframe})
xdcode0 codesource0 code0 vdd 0 driver
xdcode1 codesource1 code1 vdd 0 driver
xdcode2 codesource2 code2 vdd 0 driver
xdcode3 codesource3 code3 vdd 0 driver
xdcode4 codesource4 code4 vdd 0 driver
xdcode5 codesource5 code5 vdd 0 driver

xreplica refp refn outp outn reset run code0 code1 code2 code3 code4 code5 vcm vbp vbn vbsink vdd 0 replica
xwindow outp outn refp refn reset strobe above below vbp vbn vdd 0 window
cabove above 0 20f
cbelow below 0 20f

* estimated wiring from the controller and the reference pins
cwreset reset 0 60f
cwrun run 0 60f
cwstrobe strobe 0 60f
cwcode0 code0 0 60f
cwcode1 code1 0 60f
cwcode2 code2 0 60f
cwcode3 code3 0 60f
cwcode4 code4 0 60f
cwcode5 code5 0 60f
cwrefp refp 0 40f
cwrefn refn 0 40f

* KLU for the long transient
.options klu

.control
save outp outn xwindow.tapupperp xwindow.tapuppern xwindow.taplowerp xwindow.taplowern
tran 1n 15.9u
let frame = 4*61.095e-9
let period = 61.095e-9
let missing = 0

* step at the strobe of each frame; frame n carries code 64-n
let steps = vector(64)
let n = 1
while n <= 64
  let when = n*frame + 3.5*period
  let sp = -1e30
  let sn = -1e30
  meas tran sp find v(outp) at=$&when
  meas tran sn find v(outn) at=$&when
  if sp < -1e29 | sn < -1e29
    let missing = missing + 1
  end
  let steps[64 - n] = sp - sn
  let n = n + 1
end

* target, the window centre on the ladder
let when = 64*frame + 3.5*period
let up = -1e30
let un = -1e30
let lp = -1e30
let ln = -1e30
meas tran up find v(xwindow.tapupperp) at=$&when
meas tran un find v(xwindow.tapuppern) at=$&when
meas tran lp find v(xwindow.taplowerp) at=$&when
meas tran ln find v(xwindow.taplowern) at=$&when
if up < -1e29 | un < -1e29 | lp < -1e29 | ln < -1e29
  let missing = missing + 1
end
let target = ((up - un) + (lp - ln))/2

* residue at the end of reset in frame 1, code 63 after a full step at code 63
let when = frame + period - 0.5e-9
let rp = -1e30
let rn = -1e30
meas tran rp find v(outp) at=$&when
meas tran rn find v(outn) at=$&when
if rp < -1e29 | rn < -1e29
  let missing = missing + 1
end

let worst = -1e30
let k = 0
while k < 63
  let ratio = 100*(steps[k]/steps[k + 1] - 1)
  if ratio > worst
    let worst = ratio
  end
  let k = k + 1
end

if missing > 0
  echo "error: $&missing measurements did not run, no figures printed"
else
  let step_max_pct = worst
  let cover_slow_pct = 100*(steps[0]/target - 1)
  let cover_fast_pct = 100*(1 - steps[63]/target)
  let residue_mv = 1000*(rp - rn)
  print step_max_pct cover_slow_pct cover_fast_pct residue_mv
end
.endc
.end
