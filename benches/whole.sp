if_filter whole IP with its controller, centre tone from reset
.include cells/capbank.spice
.include cells/capbank_wired.spice
.include cells/biquad_low.spice
.include cells/replica.spice
.include cells/window.spice
.include cells/if_filter.spice

.param tclk = {1/16.368e6}
.param trel = {33.75*tclk}
.param ncycles = 256
.param ftone = 4.092e6
.param vtone = 0.2
.csparam tclk = {tclk}
.csparam trel = {trel}
.csparam tstop = {trel + ncycles*tclk}
.csparam logic_threshold = {vdd/2}

* supply, mode and reference
vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}
vrefp refp_source 0 {vdd/2 + 0.6}
vrefn refn_source 0 {vdd/2 - 0.6}
rrefp refp_source refp 50
rrefn refn_source refn 50

* tone through 1 k per side
* vtone is the differential amplitude, 400 mVpp at the output for 0 dB
vinp inp_source 0 dc {vdd/2} sin({vdd/2} {vtone/2} {ftone})
vinn inn_source 0 dc {vdd/2} sin({vdd/2} {-vtone/2} {ftone})
rinp inp_source inp 1k
rinn inn_source inn 1k

xdut vdd 0 inp inn outp outn refp refn vcm wide c0 c1 c2 c3 c4 c5
+ reset run strobe above below if_filter

* output load, 1 pF per side and 50 k differential
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadr outp outn 0 sky130_fd_pr__res_high_po w=1.41 l=216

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

* wire loads outside the IP
* controller to the IP's pins 100 um, reference 200 um, input and output 200 um
cw_c0 c0 0 10f
cw_c1 c1 0 10f
cw_c2 c2 0 10f
cw_c3 c3 0 10f
cw_c4 c4 0 10f
cw_c5 c5 0 10f
cw_reset reset 0 10f
cw_run run 0 10f
cw_strobe strobe 0 10f
cw_above above 0 10f
cw_below below 0 10f
cw_refp refp 0 20f
cw_refn refn 0 20f
cw_inp inp 0 20f
cw_inn inn 0 20f
cw_outp outp 0 20f
cw_outn outn 0 20f

* KLU for the long transient
.options klu

.control
save outp outn inp_source inn_source c0 c1 c2 c3 c4 c5 i(vdd) vdd
* The largest step is 4 ns rather than the 0.5 ns output grid. Against 2 ns it
* cuts the run time by a fifth and moves the tt gain by 0.002 dB. HD3 sits at
* the solver's floor either way, far below the row.
tran 0.5n $&tstop 0 4n

* supply power from reset release to the end, tuning frames included
meas tran supply_current avg i(vdd) from=$&trel to=$&tstop
meas tran supply_voltage avg v(vdd) from=$&trel to=$&tstop
let power_mw = -1000 * supply_current * supply_voltage
print power_mw

* output and code traces
* The bits are resampled before the code is formed, so a code is never
* interpolated between two values.
linearize outp outn inp_source inn_source c0 c1 c2 c3 c4 c5
let out = outp - outn
let in = inp_source - inn_source
wrdata tone.dat out in
let code = (c0 gt logic_threshold) + 2*(c1 gt logic_threshold)
+ + 4*(c2 gt logic_threshold) + 8*(c3 gt logic_threshold)
+ + 16*(c4 gt logic_threshold) + 32*(c5 gt logic_threshold)
let final_code = code[length(code) - 1]
print final_code
set wr_singlescale
set wr_vecnames
wrdata whole_code.txt code
echo "$&trel $&tclk" > whole_timing.txt
.endc
.end
