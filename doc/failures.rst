Design failures
===============

Each entry is a circuit, bench or build step that did not work when first
run, with its cause and the fix that is now in the design.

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

Biquads
-------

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
