if_filter tuning loop from reset, replica and window
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/replica.spice
.include cells/window.spice

.param tclk = {1/16.368e6}
.param trel = {33.75*tclk}
.param ncycles = 256
.param stop_settled = 0
.csparam tclk = {tclk}
.csparam trel = {trel}
.csparam tstop = {trel + ncycles*tclk}
.csparam logic_threshold = {vdd/2}
.csparam stop_settled = {stop_settled}

* supply, bias and common mode
vdd vdd 0 {vdd}
xbias vdd 0 vcm vbp vbn vbsink bias
xvcm vdd 0 vcm vcm

* reference through 50 ohm
vrefp refp_source 0 {vdd/2 + 0.6}
vrefn refn_source 0 {vdd/2 - 0.6}
rrefp refp_source refp 50
rrefn refn_source refn 50

* replica and window
xreplica refp refn outp outn reset run c0 c1 c2 c3 c4 c5 vcm vbp vbn vbsink vdd 0 replica
xwindow outp outn refp refn reset strobe above below vbp vbn vdd 0 window

* clock and reset
* RST_N is released in the middle of a clock low phase, after the bias and
* the reference have settled, so no edge races the release.
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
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

* wire loads
* code and frame lines 300 um, replica to window 100 um, reference 300 um
cw_c0 c0 0 30f
cw_c1 c1 0 30f
cw_c2 c2 0 30f
cw_c3 c3 0 30f
cw_c4 c4 0 30f
cw_c5 c5 0 30f
cw_reset reset 0 30f
cw_run run 0 30f
cw_strobe strobe 0 30f
cw_above above 0 10f
cw_below below 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_refp refp 0 30f
cw_refn refn 0 30f

* KLU for the long transient
.options klu

.control
save c0 c1 c2 c3 c4 c5 settled
* With stop_settled set, the run ends when SETTLED rises. The controller then
* holds its code until the next reset, so the final code is already known.
if stop_settled > 0
  stop when v(settled) > $&logic_threshold
end
* The largest step is 4 ns rather than the 0.5 ns output grid. Against 2 ns it
* cuts the run time by a fifth and leaves the tt code unchanged.
tran 0.5n $&tstop 0 4n

* code trace
* The bits are resampled before the code is formed, so a code is never
* interpolated between two values. A run stopped at SETTLED keeps its own
* time points, because linearize would pad it with zeros up to tstop.
if stop_settled = 0
  linearize c0 c1 c2 c3 c4 c5 settled
end
let code = (c0 gt logic_threshold) + 2*(c1 gt logic_threshold)
+ + 4*(c2 gt logic_threshold) + 8*(c3 gt logic_threshold)
+ + 16*(c4 gt logic_threshold) + 32*(c5 gt logic_threshold)
let final_code = code[length(code) - 1]
let final_settled = settled[length(settled) - 1] gt logic_threshold
print final_code final_settled
set wr_singlescale
set wr_vecnames
wrdata tuned_code.txt code
echo "$&trel $&tclk" > tuned_timing.txt

.endc
.end
