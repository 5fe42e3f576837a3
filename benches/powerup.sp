if_filter powered up from zero with its controller, reset released at the earliest allowed time
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/biquad_low.spice
.include cells/replica.spice
.include cells/window.spice
.include cells/if_filter.spice

.param tclk = {1/16.368e6}
.param tramp = 20u
.param trel = {409.75*tclk}
.param ncycles = 160
.csparam tstop = {trel + ncycles*tclk}
.csparam logic_threshold = {vdd/2}

* supply, reference and input common mode ramp together
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vwide wide 0 0
vrefp refp_source 0 pwl(0 0 {tramp} {vdd/2 + 0.6})
vrefn refn_source 0 pwl(0 0 {tramp} {vdd/2 - 0.6})
rrefp refp_source refp 50
rrefn refn_source refn 50
vinput input_mid 0 pwl(0 0 {tramp} {vdd/2})
rinp input_mid inp 1k
rinn input_mid inn 1k

xdut vdd 0 inp inn outp outn refp refn vcm wide c0 c1 c2 c3 c4 c5
+ reset run strobe above below if_filter

xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadr outp outn 0 sky130_fd_pr__res_high_po w=1.41 l=216

* clock and reset
* RST_N is released 25 us after the ramp starts, the earliest time the port
* table allows. The clock starts 1 us before the release, because while
* RST_N is low it reaches nothing but the controller.
vclk clk_source 0 pulse(0 {vdd} {trel - 16.25*tclk} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {trel} 0 {trel + 0.5n} {vdd})
rrst rst_source rst_n 50

* controller
aadc [clk rst_n above below] [d_clk d_rst_n d_above d_below] logic_in
actrl [d_clk d_rst_n d_above d_below]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_reset d_run d_strobe d_settled] null tuning_ctrl
adac [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_reset d_run d_strobe d_settled]
+ [c5 c4 c3 c2 c1 c0 reset run strobe settled] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.model tuning_ctrl d_cosim(simulation="$ROOT/build/cosim/tuning_ctrl_cosim.so" delay=0.4n)

* wire loads outside the IP
cw_c0 c0 0 10f
cw_c1 c1 0 10f
cw_c2 c2 0 10f
cw_c3 c3 0 10f
cw_c4 c4 0 10f
cw_c5 c5 0 10f
cw_reset reset 0 10f
cw_run run 0 10f
cw_strobe strobe 0 10f
cw_refp refp 0 20f
cw_refn refn 0 20f
cw_outp outp 0 20f
cw_outn outn 0 20f

* KLU for the long transient
.options klu

.control
save settled c0 c1 c2 c3 c4 c5 refp refn vcm xdut.stepp xdut.stepn xdut.midp xdut.midn outp outn
+ xdut.xlow.o2p xdut.xlow.o2n xdut.xhigh.o2p xdut.xhigh.o2n
* The largest step is 4 ns. Against 2 ns it cuts the run time by a third and
* moves the held step at tt by 0.1%.
tran 1n $&tstop 0 4n

* step held at the decision that raised SETTLED, against the window centre
meas tran settled_at when v(settled)=logic_threshold rise=1
let step_trace = v(xdut.stepp) - v(xdut.stepn)
let reference_trace = v(refp) - v(refn)
meas tran step find step_trace at=settled_at
meas tran reference find reference_trace at=settled_at
let hold_step_pct = 100 * (step / (0.8 * reference) - 1)
print hold_step_pct

* every op-amp's output common mode at that decision
let mid = v(vcm)
let error_replica = abs((v(xdut.stepp) + v(xdut.stepn)) / 2 - mid)
let error_low1 = abs((v(xdut.midp) + v(xdut.midn)) / 2 - mid)
let error_low2 = abs((v(xdut.xlow.o2p) + v(xdut.xlow.o2n)) / 2 - mid)
let error_high1 = abs((v(outp) + v(outn)) / 2 - mid)
let error_high2 = abs((v(xdut.xhigh.o2p) + v(xdut.xhigh.o2n)) / 2 - mid)
meas tran cm_replica find error_replica at=settled_at
meas tran cm_low1 find error_low1 at=settled_at
meas tran cm_low2 find error_low2 at=settled_at
meas tran cm_high1 find error_high1 at=settled_at
meas tran cm_high2 find error_high2 at=settled_at
let worst = cm_replica
if cm_low1 > worst
  let worst = cm_low1
end
if cm_low2 > worst
  let worst = cm_low2
end
if cm_high1 > worst
  let worst = cm_high1
end
if cm_high2 > worst
  let worst = cm_high2
end
let cm_err_mv = 1000 * worst
print cm_err_mv

* code held
let final_code = (v(c0) gt logic_threshold) + 2*(v(c1) gt logic_threshold)
+ + 4*(v(c2) gt logic_threshold) + 8*(v(c3) gt logic_threshold)
+ + 16*(v(c4) gt logic_threshold) + 32*(v(c5) gt logic_threshold)
let final_code = final_code[length(final_code) - 1]
print final_code
.endc
.end
