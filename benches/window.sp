window edges on a staircase of the replica step
.include cells/window.spice

.param tclk=61.095n tframe={4*tclk}
.param stage=0 coarse=0.924 upper=0.97 lower=0.93 fine=0.4m
vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* reference, 1.2 v differential through 50 ohm
vrefp refsourcep 0 {vdd/2+0.6}
vrefn refsourcen 0 {vdd/2-0.6}
rrefp refsourcep refp 50
rrefn refsourcen refn 50

* frame: reset in p0, strobe in the second half of p3
vreset resetsource 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk-0.5n} {tframe})
vstrobe strobesource 0 pulse(0 {vdd} {3.5*tclk} 0.5n 0.5n {0.5*tclk-0.5n} {tframe})
xdreset resetsource reset vdd 0 driver
xdstrobe strobesource strobe vdd 0 driver

* step levels, with frame 0 for settling. In stage 0, frames 1 to 19 rise by 4 mV from the
* coarse level. In stage 1, frames 1 to 10 rise by the fine step from the upper bracket
* and frames 11 to 20 from the lower one.
blevel level 0 v = stage < 0.5 ? coarse + 4m*max(floor(time/tframe) - 1, 0)
+ : (floor(time/tframe) < 10.5 ? upper + fine*max(floor(time/tframe), 1) : lower + fine*(floor(time/tframe) - 10))
* the replica ramps the step for two periods from just after the end of
* reset, as its delayed run switches do, and holds it in p3
bramp ramp 0 v = min(max((time - tframe*floor(time/tframe) - tclk - 2n)/(2*tclk), 0), 1)
bstepp stepsourcep 0 v = {vdd/2} + v(level)*v(ramp)/2
bstepn stepsourcen 0 v = {vdd/2} - v(level)*v(ramp)/2
routp stepsourcep outp 200
routn stepsourcen outn 200
coutp outp 0 0.5p
coutn outn 0 0.5p

xwindow outp outn refp refn reset strobe above below vbp vbn vdd 0 window
cabove above 0 20f
cbelow below 0 20f

* estimated wiring from the controller
cwreset reset 0 60f
cwstrobe strobe 0 60f

.control
* stage 0: both edges to 4 mV
save vdd above below xwindow.tapupperp xwindow.tapuppern xwindow.taplowerp xwindow.taplowern
tran 1n 4.9u
let frame = 4*61.095e-9
let half = 0.5*v(vdd)[0]
let missing = 0
let firstabove = 0
let firstclear = 0
let k = 1
while k <= 19
  let when = (k + 1)*frame - 1e-9
  let a = -1e30
  let b = -1e30
  meas tran a find v(above) at=$&when
  meas tran b find v(below) at=$&when
  if a < -1e29 | b < -1e29
    let missing = missing + 1
  end
  if firstabove = 0 & a > half
    let firstabove = k
  end
  if firstclear = 0 & b < half
    let firstclear = k
  end
  let k = k + 1
end
let when = 19.5*frame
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
set target = $&target
if firstabove < 2 | firstclear < 2
  let missing = missing + 1
  let firstabove = 2
  let firstclear = 2
end
let upperbase = 0.924 + 4e-3*(firstabove - 2)
let lowerbase = 0.924 + 4e-3*(firstclear - 2)
set missing = $&missing

* stages 1 and 2: each edge to a tenth of the previous step. Decisions within a few uV of an
* edge are not repeatable, so a bracket with no change keeps its top step instead of failing.
let fine = 0.4e-3
let stage = 1
while stage <= 1
  set upperbase = $&upperbase
  set lowerbase = $&lowerbase
  set fine = $&fine
  set stage = $&stage
  alterparam stage = $stage
  alterparam upper = $upperbase
  alterparam lower = $lowerbase
  alterparam fine = $fine
  reset
  save vdd above below
  tran 1n 5.2u
  let frame = 4*61.095e-9
  let half = 0.5*v(vdd)[0]
  let missing = $missing
  let upperbase = $upperbase
  let lowerbase = $lowerbase
  let fine = $fine
  let stage = $stage
  let firstabove = 0
  let firstclear = 0
  let k = 1
  while k <= 20
    let when = (k + 1)*frame - 1e-9
    if k <= 10
      let a = -1e30
      meas tran a find v(above) at=$&when
      if a < -1e29
        let missing = missing + 1
      end
      if firstabove = 0 & a > half
        let firstabove = k
      end
    else
      let b = -1e30
      meas tran b find v(below) at=$&when
      if b < -1e29
        let missing = missing + 1
      end
      if firstclear = 0 & b < half
        let firstclear = k - 10
      end
    end
    let k = k + 1
  end
  if firstabove = 0
    let firstabove = 10
  end
  if firstclear = 0
    let firstclear = 10
  end
  let upperbase = upperbase + fine*(firstabove - 1)
  let lowerbase = lowerbase + fine*(firstclear - 1)
  set missing = $&missing
  let fine = fine/10
  let stage = stage + 1
end

* each edge sits half a final step above the last level on its old side
let missing = $missing
let target = $target
let laststep = 10*fine
let upperedge = upperbase + laststep/2
let loweredge = lowerbase + laststep/2
if missing > 0
  echo "error: $&missing measurements or searches failed, no figures printed"
else
  let width_pct = 100*(upperedge - loweredge)/target
  print width_pct
end
.endc
.end
