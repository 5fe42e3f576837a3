replica step at two codes and with no reference, and the window's ladder taps
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/replica.spice
.include cells/window.spice

.param code_a = 8
.param code_b = 56
.param tclk = {1/16.368e6}
.param tframe = {4*tclk}
.csparam tclk = {tclk}
.csparam tframe = {tframe}
.csparam tstop = {6*tframe}
.csparam code_a = {code_a}
.csparam code_b = {code_b}

* code bits of both codes
.param a0 = {vdd*(floor(code_a/1) - 2*floor(code_a/2))}
.param a1 = {vdd*(floor(code_a/2) - 2*floor(code_a/4))}
.param a2 = {vdd*(floor(code_a/4) - 2*floor(code_a/8))}
.param a3 = {vdd*(floor(code_a/8) - 2*floor(code_a/16))}
.param a4 = {vdd*(floor(code_a/16) - 2*floor(code_a/32))}
.param a5 = {vdd*(floor(code_a/32) - 2*floor(code_a/64))}
.param b0 = {vdd*(floor(code_b/1) - 2*floor(code_b/2))}
.param b1 = {vdd*(floor(code_b/2) - 2*floor(code_b/4))}
.param b2 = {vdd*(floor(code_b/4) - 2*floor(code_b/8))}
.param b3 = {vdd*(floor(code_b/8) - 2*floor(code_b/16))}
.param b4 = {vdd*(floor(code_b/16) - 2*floor(code_b/32))}
.param b5 = {vdd*(floor(code_b/32) - 2*floor(code_b/64))}

vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* reference, 1.2 v differential through 50 ohm, both sides at vdd/2 from frame 4
vrefp refsourcep 0 pwl(0 {vdd/2+0.6} {4*tframe-0.5n} {vdd/2+0.6} {4*tframe} {vdd/2})
vrefn refsourcen 0 pwl(0 {vdd/2-0.6} {4*tframe-0.5n} {vdd/2-0.6} {4*tframe} {vdd/2})
rrefp refsourcep refp 50
rrefn refsourcen refn 50

* frame: reset in p0, run in p1 and p2, strobe in the second half of p3
vreset resetsource 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk-0.5n} {tframe})
vrun runsource 0 pulse(0 {vdd} {tclk} 0.5n 0.5n {2*tclk-0.5n} {tframe})
vstrobe strobesource 0 pulse(0 {vdd} {3.5*tclk} 0.5n 0.5n {0.5*tclk-0.5n} {tframe})
xdreset resetsource reset vdd 0 driver
xdrun runsource run vdd 0 driver
xdstrobe strobesource strobe vdd 0 driver

* code a in frames 0 and 1, code b in frames 2 and 3, code a again from frame 4
vcode0 codesource0 0 pwl(0 {a0} {2*tframe} {a0} {2*tframe+0.5n} {b0} {4*tframe} {b0} {4*tframe+0.5n} {a0})
vcode1 codesource1 0 pwl(0 {a1} {2*tframe} {a1} {2*tframe+0.5n} {b1} {4*tframe} {b1} {4*tframe+0.5n} {a1})
vcode2 codesource2 0 pwl(0 {a2} {2*tframe} {a2} {2*tframe+0.5n} {b2} {4*tframe} {b2} {4*tframe+0.5n} {a2})
vcode3 codesource3 0 pwl(0 {a3} {2*tframe} {a3} {2*tframe+0.5n} {b3} {4*tframe} {b3} {4*tframe+0.5n} {a3})
vcode4 codesource4 0 pwl(0 {a4} {2*tframe} {a4} {2*tframe+0.5n} {b4} {4*tframe} {b4} {4*tframe+0.5n} {a4})
vcode5 codesource5 0 pwl(0 {a5} {2*tframe} {a5} {2*tframe+0.5n} {b5} {4*tframe} {b5} {4*tframe+0.5n} {a5})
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

.options klu

.control
save outp outn refp refn xwindow.tapupperp xwindow.tapuppern xwindow.taplowerp xwindow.taplowern
tran 0.5n $&tstop 0 2n

* step in frames 1, 3 and 5, from the end of reset to the strobe
let missing = 0
let frames = vector(3)
let frames[0] = 1
let frames[1] = 3
let frames[2] = 5
let steps = vector(3)
let n = 0
while n < 3
  let start = frames[n]*tframe + tclk - 0.5e-9
  let decide = frames[n]*tframe + 3.5*tclk
  let p0 = -1e30
  let n0 = -1e30
  let p1 = -1e30
  let n1 = -1e30
  meas tran p0 find v(outp) at=$&start
  meas tran n0 find v(outn) at=$&start
  meas tran p1 find v(outp) at=$&decide
  meas tran n1 find v(outn) at=$&decide
  if p0 < -1e29 | n0 < -1e29 | p1 < -1e29 | n1 < -1e29
    let missing = missing + 1
  end
  let steps[n] = (p1 - n1) - (p0 - n0)
  let n = n + 1
end

* ladder taps and the reference they divide, at the strobe of frame 3
let decide = 3*tframe + 3.5*tclk
let up = -1e30
let un = -1e30
let lp = -1e30
let ln = -1e30
let rp = -1e30
let rn = -1e30
meas tran up find v(xwindow.tapupperp) at=$&decide
meas tran un find v(xwindow.tapuppern) at=$&decide
meas tran lp find v(xwindow.taplowerp) at=$&decide
meas tran ln find v(xwindow.taplowern) at=$&decide
meas tran rp find v(refp) at=$&decide
meas tran rn find v(refn) at=$&decide
if up < -1e29 | un < -1e29 | lp < -1e29 | ln < -1e29 | rp < -1e29 | rn < -1e29
  let missing = missing + 1
end

if missing > 0
  echo "error: $&missing measurements did not run, no figures printed"
else
  let step_a = steps[0]
  let step_b = steps[1]
  let step_zero = steps[2]
  let reference = rp - rn
  let edge_high = (up - un)/reference
  let edge_low = (lp - ln)/reference
  let first_code = code_a
  let second_code = code_b
  let period = tclk
  print first_code second_code step_a step_b step_zero reference edge_low edge_high period
end
.endc
.end
