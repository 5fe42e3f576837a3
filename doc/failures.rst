Design failures
===============

Each entry is a circuit, bench or build step that did not work when first
run, with its cause and the fix that is now in the design.

Op-amp and bias
---------------

Two-stage Miller with a short-channel pair had no gain
   A PMOS pair with L = 0.15 um into NMOS loads gave a first-stage gain of
   about 8, and 38 dB open loop. The first stage is now a folded cascode,
   and the op-amp has 64 to 68 dB over corners.

CMFB pole near 100 MHz
   A common-mode diode driving sinks ten times its size put a pole near
   100 MHz at the CMFB node, and the common-mode margin was 19 degrees. The
   sinks are split into a fixed part and a short-channel CMFB part, with a
   cascoded diode of twice the size. The margin is now 70 degrees or more.

Outputs latched at VDD on the supply ramp
   At slow_cold on a 20 us ramp, every section op-amp's outputs rose to VDD
   before the PMOS pair conducted, and stayed there (802 mV common-mode
   error). Two NMOS devices gated by the op-amp inputs now pull the CMFB node
   down while an input sits above about 0.8 V, which only happens with the
   pair off. The second stage then turns on and the outputs come down.

Second stage starved in the replica reset
   A constant-gm load current in the output stage could not both source the
   replica's reset current and keep the output NMOS biased, and the phase
   margin fell to 33 degrees at fast_cold. The loads now take their current
   from vbp, which follows (VCM - V_T)/R like the reset current.

Sinks scaled by width drew too much
   The kit's nfet_01v8 draws up to 30% more current per micron at W = 8 um
   than at W = 1 um at slow_cold, so width-scaled sinks pulled the virtual
   grounds below 0.35 V. Every sink is now built from W = 1 um, L = 1 um
   copies of the convention device plus one remainder device of W = 1 um
   whose length sets its share.

Reference resistor drawn as one segment
   A 28.75-unit reference resistor drawn as one long segment lacked the
   per-unit head resistance (50 k against 57.6 k), so the sink current was
   16% high. It is now a string of units with one trim segment.

vbp mirror lost current at low drain voltage
   The vbp mirror with its drain at 0.24 V at slow_cold lost 6 to 10%. It
   now uses a long, low-density NMOS mirror (W = 16 um, L = 2 um).

Loop bench slowed by node sets
   Node sets made every matrix load scale with their number, and loop runs
   took 100 s or more. The bench now has no node sets and one shared bias,
   and switches the code by one source.

Replica loop bench had no DC path
   In RUN the replica has no differential DC path, so its operating point
   needed source stepping. The loop bench adds a 1 H inductor between the
   replica outputs, which is open above a few kilohertz.

Margin read on circuits that were not built
   The first loop bench wrote its own section and replica netlists without
   the lead resistors and with its own loads, and read 60.6 degrees at
   slow_cold. Generated from the cells, with the filter's output load and
   the following section, the worst configuration was op-amp 1 of
   biquad_high at code 63, with 65.0 degrees at fast_cold before the
   compensation was reset.

Replica loop flat near 0 dB
   With a light load the zero of the nulling resistor lies below the
   crossover, so the replica's loop gain in run stayed between 0 and 5 dB
   from 200 MHz to 1 GHz and crossed among the fold poles. Its margin moved
   by several degrees for 3% of the resistor. The nulling resistor and the
   Miller capacitor are now set for the replica and the loaded sections
   together (3.34 k, 0.24 pF).

GBW lost to the drawn unit cell
   The extracted unit cell puts 1.2 fF a unit from its bottom plate on the
   virtual ground, about 150 fF a bank. The feedback factor fell and the
   crossover of op-amp 1 of biquad_high dropped by about 9%, to 249 MHz at
   tt and 171 MHz at slow_hot with the earlier compensation. The Miller
   capacitor, the nulling resistor and a smaller CMFB sense capacitor bring
   it back to 268 and 181 MHz.

Outputs held at the supply on a slow ramp
   On a 1 ms ramp at slow_cold the input pair's tail source runs out of
   headroom near 1.23 V. The fold sinks then pull the first stage down, the
   outputs go to VDD, the feedback lifts the virtual grounds and the pair
   stays off. The CMFB can move its share of the sinks by only 12 uA a side
   against the 40 uA that the pair no longer brings. The cell-based bench
   held the outputs at VDD until 1.58 V, and the earlier generated sections
   relaxed between this state and the start-up devices with a period near
   1 us. A PMOS on the tail node, gated by the tail source's own bias, now
   conducts only while the tail node sits near VDD, and its mirror pulls the
   CMFB node down at any supply.

Start-up benches watched three of the four section op-amps
   The generated start-up decks left out op-amp 2 of biquad_high on the
   belief that the extracted block names no inner net. Its outputs o2p and
   o2n are labelled in the layout and keep their names in the extraction,
   so the decks now watch all four section op-amps and the replica.

Comparator
----------

Auto-zero never released
   The phase inverter chain had an odd number of stages, so the preamplifier
   stayed in auto-zero. The chain now has an even count, and each switch edge
   was checked in simulation.

Second stage opened while the plates moved
   A bare long-channel delay inverter gave only 1 ns at fast_hot, so the
   second preamplifier stage came out of auto-zero while the input plates
   were still switching, which left 30 mV at the latch. The delay inverter
   is now loaded with one MIM unit (1.4 to 5 ns over corners).

Kickback reversed a decision
   StrongARM kickback moved the 24 k preamplifier outputs by 280 mV and
   reversed a 23 mV decision. Four MIM units now load each second-stage
   output.

Previous decision won at fast_hot
   A NAND SR latch loaded the two latch nodes with state-dependent
   capacitance, so at fast_hot the previous decision beat a 50 mV input.
   Equal inverters now load both nodes, with a NOR latch behind them.

Decision changed with the time step
   A fast StrongARM tail (W = 2 um, L = 0.15 um) resolved in 50 ps, and its
   decisions at fast_hot changed with the simulator's time step. The tail is
   now W = 0.42 um, L = 0.5 um, and decisions are the same for steps from
   0.05 to 1 ns.

Comparison started after the integration
   The first version of the comparison against the level at the end of
   reset kept the second preamplifier stage in auto-zero one long-channel
   delay after the first, while the replica started to integrate as RUN
   rose. The second stage absorbed the first 1.5 to 5 ns of the step, and
   the tuned centre at tt moved from -1.05% to -3.31% (code 27). Both stages
   now leave auto-zero together, and the replica's run switches follow RUN
   through four equal inverters, so they close after the auto-zero opens.
   Long-channel stages loaded with MIM units were tried first for that delay,
   and their rise and fall differed by 0.5 to 1.5 ns over corners, which
   lengthened the integration by up to 1.2%.

Taps kicked through the tap capacitors
   With the tap capacitors left on the ladder until RUN fell, the
   integration swung the preamplifier gates, and the gates kicked the taps
   through those capacitors. The ladder's 75 k at the tap let the tap move by
   tens of millivolts, and the window bench found both edges outside its
   search range. The tap capacitors now leave the ladder at the end of
   reset.

Tap capacitors not settled within reset
   Shorted during the previous comparison, the tap capacitors charged from
   the ladder only during reset, through 75 k at the tap. At the end of
   reset they held 0.962 V of the 0.979 V tap, and the tuned centre at tt
   read -4.39%. The ladder units are now half length and each capacitor is
   four MIM units, so the plates settle to 0.9788 V, and the tuned centre at
   tt is back at -1.05%.

Replica
-------

Reset sink pulled the outputs down
   One W = 9.7 um reset sink drew about 10% more than ten W = 1 um devices
   because of the narrow-width effect. At slow_cold it pulled the op-amp
   outputs to 0.66 V and the virtual grounds to 0.21 V, and the code steps
   became irregular (1.80%). The sink is now ten W = 1 um, L = 1 um devices,
   matching the bias convention, with a 2.0 k reset path.

Run sink too weak
   The four-device run sink stack at W = 1.02 um ran 7 to 9% weak. It is
   now W = 1.09 um.

Common-mode sinks shared through a resistor pair
   To keep sink mismatch out of the integrated step, one sink was tried
   drawing the replica's common-mode current through a matched resistor pair
   between the two virtual grounds. The pair closes a low-impedance path
   across the op-amp's inputs, which multiplied the op-amp offset by about
   nine in reset and six in RUN. One mismatch sample at 1.62 V, -40 C moved
   the step at code 32 by 53% instead of 6%. The separate sinks were kept,
   and the mismatch rows stay open (see the pending list).

Replica step moved by op-amp and reset mismatch
   In the first mismatch runs 10 of 24 samples tuned outside 5%, the worst
   at -12.2%. At tt, 1.62 V, -40 C one sample left the replica outputs 51 mV
   apart at the end of reset, so the step at code 32 already read inside the
   window. The op-amp offset was 23 mV sigma, and 22.9 mV of it came from the
   CMFB share of the fold sinks (xn2), five copies made with m that mismatch
   as one 0.3 um2 device with 1.4 times the pair's gm. The ten reset sinks
   were also m copies, and one reset resistor carried about 0.4 V. Each of
   these is now a set of separate devices, xn2 is five W = 4 um, L = 1 um
   devices a side, and the CMFB mirror and the Miller zero were moved to keep
   the margins. The offset is now 3.1 mV sigma and the worst sample tunes to
   -3.9%. A first try that also doubled the input pair lost the phase margin
   of the replica in reset at slow_cold (57 degrees), because the pair's
   capacitance sits behind the 2 k reset path.

Loop bench kept an old copy of the replica
   The loop bench's replica was written out by its generator with run sinks
   of W = 1.02 um, R_rep without its trim and another reset resistor, so it
   reported the replica's virtual ground at 0.504 V at fast_cold. The
   generator now writes the cell's own sinks, trim and reset path, and the
   level is 0.487 V.

Replica rang in reset on a slow ramp
   Held in reset on a 1 ms ramp at slow_cold, the replica op-amp's output
   loads sourced about 170 uA at 1.43 V while the reset sinks, biased from
   vbsink, took about 178 uA. The second-stage NMOS was then off, the Miller
   loop lost its second pole, and the outputs rang differentially at about
   33 MHz for several microseconds (21.8 mV on the common-mode swing
   figure). The reset sinks now take their bias from a mirror of vbp
   (eight vbp devices into three sink units), so they follow the op-amp's
   own load current, and the output NMOS keeps at least a fifth of it at
   every corner from 1.24 V up. In reset the virtual grounds sit 46 to
   51 mV higher at the cold 1.62 V corners (0.458 V at slow_cold) and within
   25 mV of their old level elsewhere. The mirror draws about 78 uA at tt.
   The output snubbers alone also damp the ring on this bench, but they
   leave the output NMOS cut off over that range of supply.

Replica crossed over among the fold poles
   With only the window's inputs on its outputs, the replica in run crossed
   over near 650 MHz, and at ss with 1.98 V and -40 C its margin was 55
   degrees. A plain 0.5 pF load capacitor brought the run phase to 63
   degrees but took the reset phase at ss, 1.62 V, -40 C with low
   resistors from 63 to 54 degrees. Each output now carries 1 pF behind
   about 1.7 k, which gives 71 degrees in run at the first crossing and 66
   in reset at the second.

Window bench
------------

Search failed on a repeated decision
   In one mismatch sample a decision within 0.04 mV of an edge did not
   repeat between search stages, and the search gave up. A bracket with no
   change now keeps its upper step.

Controller and its cosimulation
-------------------------------

Library written as a hidden file
   ngspice's vlnggen names the library after a ``.v`` source only, so with
   SystemVerilog sources it wrote ``.so``. The Makefile renames it.

Comparison read as a redirection
   ``let code = (v(c0) > half)`` in a control block failed with "ambiguous
   output redirect", because ``>`` redirects there. The benches use ``gt``.

Stop time given as an expression
   ``tran`` in a control block does not take ``{expr}``. The stop time is
   passed as a ``.csparam`` vector.

Reset released on a clock edge
   A release at 33.5 periods fell on the falling clock edge that clocks the
   strobe flop. The benches release RST_N at 33.75 periods, in the middle of
   the low phase.

Reset test without an edge
   An Icarus bench declared ``logic rst_n = 0``, which makes no edge, so the
   asynchronous reset never fired and the outputs stayed unknown until the
   first clock. The reset must be driven in an initial block.

Tuned bench passed without the controller
   When the controller library had not been built, d_cosim failed to load
   it and ngspice went on. The code stayed put, and the tuned bench printed
   a settle count that met its row. The bench now fails on that message.

Controller fault removed the layout
   The fault that reverses the controller's direction rebuilds the library
   with ``make cosim``, whose recipe also deleted build/layout. The fault's
   copy then had no unit cell layout and every tuned run gave no value, so
   CI failed. The recipe now removes the library's own folder only.

Biquads
-------

Section op-amp lost its output common mode under mismatch
   With the same small CMFB share, one mismatch sample at tt, 1.62 V,
   -40 C held op-amp 2 of biquad_high at 0.20 and 0.01 V, with its CMFB node
   at 0.75 V and its fold nodes at 0.2 V, where the CMFB share leaves
   saturation. The sample did the same at 27 C and 1.8 V and after a supply
   ramp. The CMFB share now has thirteen times the area, and the same sample
   runs normally.

Resistor strings dropped from the netlist
   The binary resistor strings were first written as extra subcircuits in
   the resistor unit's file. signoff copies from a cell's file only what the
   named cell uses, so the biquads failed with "unknown subckt rx16". Each
   string is now a leaf cell of its own.

Input common mode taken from VCM
   A first AC bench referred the input sources to the VCM pin. The input
   resistors then drew about 22 uA from the 20 k VCM divider, VCM fell to
   0.64 V and the virtual grounds to 0.28 V. VCM is a reference for
   high-impedance loads only, as the port table now says, and the benches
   set the input common mode with their own source.

Layout of biquad_high
---------------------

High-po resistors read back as generic poly
   After Magic's full DRC had run in the same session, ``gds write`` left
   out the RPM layer, and the lead resistors came back as res_generic_po,
   which LVS refused. The script writes its GDS before any DRC.

Via lost on an off-grid centre
   A via centred at 4.7475 um came out 0.255 um wide and was dropped from
   the GDS, which LVS reported as an open. Via centres are snapped to the
   5 nm grid before the half sizes are added, in the cell's own frame before
   any mirroring.

Generated devices placed off by their frame
   A generated cell lands with its bounding box, not its centre, at the
   given point, and ``select area; move`` leaves generated cells behind.
   Offsets are taken from each device's fixed bounding box, and cells are
   drawn in place instead of moved.

Switch contacts coupled the array plates to the virtual ground
   Full-length source and drain contacts on the array switches put 0.6 fF a
   finger between plate and virtual ground, 21.6 fF per bank at code 0. The
   contacts now cover the middle fifth of each finger (0.10 fF a finger),
   and the capacitance from each output to its own virtual ground beyond the
   units is 4.7 to 7.6 fF.

Output transistor strips loaded the op-amp outputs
   The 38-finger output PMOS carried 47.6 fF from its source and drain
   strips onto each output. Shorter contacts brought the op-amp's own
   output wiring to 29.9 fF, and the whole block's to 60 to 76 fF.

MIM spacing in the op-amp and the grid
   Metal3 within 1.34 um of a MIM plate (capm.11) and a grown sense
   capacitor against the po trunk (met4.5a) broke DRC. The grid keeps its
   rails 1.2 um below the plates, and the op-amp's bands are placed from the
   capacitor heights.

Stale GDS after a parse error
   With a Tcl parse error the script never reached its own clean-up, Magic
   still returned 0, and an old GDS would have been checked. ``make layout``
   now removes both files first and fails unless both are written again.

Op-amp stability bench
----------------------

Two injections at once read the wrong loop
   The first stability bench on the extracted biquad_high injected the
   differential voltage and the common-mode current in one run, as the
   schematic loop bench does. The layout is not exactly symmetric, so the
   common-mode response, about a thousand times the differential one,
   leaked into it, and the margins read 6 to 44 degrees. Each injection now
   has its own run. The same bench on a schematic copy with the pair gates
   brought out gives 65.9 degrees for xa1 at narrow, code 63, at tt, within
   a degree of the loop bench's 66.9 with its break at the op-amp output.

CI time
-------

Spec check failed on an unchanged design
   The CI run of commit 18646eb, which changed one document since the green
   run of 80ab8c1, ended with if_filter's spec check failed after 2934 s.
   The part of the log that was kept does not name the row. The same benches
   ran between 25 and 40% slower than in the run before, and single runs at
   tt took up to twice as long on this machine the next day, so a run that
   passed its 10 or 15 minute limit is the likely cause. Every run may now
   take 30 minutes, the long transients take a 4 ns largest step (100 ns on
   the 1 ms ramp) and the loop bench runs in a third of its time.

Loop bench redid a hard operating point seventeen times
   The loop bench held all five op-amp circuits in one deck, and ngspice
   solved the operating point again before each of its 16 AC sweeps. Direct
   Newton iteration fails on that deck and dynamic gmin stepping took about
   1,290 iterations, 22 to 27 s each time. Each circuit now has its own deck
   with only its own sweeps, and the five decks take 151 s at tt against
   468 s, with every figure unchanged.

Array and window benches at a 4 ns step
   A 4 ns largest step, which left the tuned loop, whole and powerup figures
   in place, moved the array and window figures at slow_cold: the largest
   step from 1.680 to 1.725% and the window from 4.044 to 4.586%, while tt
   moved by 0.012 points or less. Both benches read node voltages at fixed
   instants of a frame, where a coarse step interpolates across the
   comparators' kick and the replica's settling. They keep the 1 ns output
   grid as their largest step.

Real-number model
-----------------

Stopped loop padded with zeros
   The model bench ends the transistors' tuned loop when SETTLED rises. The
   loop deck's ``linearize`` then resampled the interrupted run up to the
   full stop time and filled the rest with zeros, so the code trace fell to 0
   after the stop and read 256 settling cycles. A stopped run now keeps its
   own time points.

Record testbench never ended
   The generated testbench of the settling record kept the free-running
   clocks of its draws after every draw had reported, and had no ``$finish``, so
   vvp never returned. The generated top now ends the run 270 cycles in.

Trim fault on the wrong side of R_rep went unseen
   The first planted replica fault lengthened the N-side trim. REFN sits
   about 0.15 V below the virtual ground and that side carries about a
   seventh of the current, so the step at code 0 fell 2% and
   ``array_cover_slow`` read 37.9% (40.7% without the fault), well inside
   its 30% bound. The fault now lengthens the P-side trim, which lowers the
   step by about a fifth, and the row reads 12.6%.

Datasheet
---------

Tables labelled with their own edit
   The datasheet targets named their runs from the state of the checkout
   each time a table was written, so every table after the first was
   labelled "with uncommitted changes", the first table itself being the
   change. The label is now taken once when make starts.
