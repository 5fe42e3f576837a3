if_filter datasheet
===================

if_filter is a fourth-order 1 dB-ripple Chebyshev band-pass for the 4.092 MHz
low IF of a GPS L1 / BeiDou B1 receiver in SKY130. It tunes its own
integrating capacitors against the 16.368 MHz reference clock after every
reset, then stops its tuning frame and holds the code.

Response
--------

.. image:: response.png

The curves are made by ``make plots`` from the tuned bench at tt (run
RUN_NAME), at the settled code and at mid-scale before tuning.

Results
-------

RESULTS_TABLE

Sections
--------

Each biquad is a fully differential Tow-Thomas loop of two integrators. The
lossy integrator carries the input resistor, the damping resistor and the
band-pass output, the lossless one closes the loop through crossed wires.
WIDE selects one of two resistor sets for every resistor of a section, each
switched at the op-amp's virtual ground, so the stagger is a resistor ratio
that tuning leaves intact.

.. list-table::
   :header-rows: 1

   * - mode (WIDE)
     - -3 dB bandwidth
     - sections
     - Q
     - peak gain per section
   * - narrow, GPS L1 (0)
     - 2.046 MHz
     - 3.40 and 4.92 MHz
     - 4.5
     - 1.95
   * - wide, BeiDou B1 (1)
     - 4.092 MHz
     - 2.83 and 5.91 MHz
     - 2.4
     - 2.07

SECTION_VALUES

Tuning
------

The replica integrator is driven from REFP and REFN through R_rep for two
clock periods and its step is compared with two ladder taps at 0.784 and
0.816 of the reference. The reference and the clock's absolute accuracy
cancel, so the target is set by the clock period and resistor ratios. The
controller runs a four-period frame until the first decision with neither
ABOVE nor BELOW, then stops RESET, RUN and STROBE and raises SETTLED.

.. list-table::
   :header-rows: 1

   * - phase
     - periods
     - action
   * - P0
     - 1
     - RESET high, new code applied, comparators auto-zero
   * - P1, P2
     - 2
     - RUN high, replica integrates, comparators auto-zero
   * - P3
     - 1
     - hold; STROBE high in the second half, ABOVE and BELOW sampled at
       its end

ABOVE adds one code (more capacitance), BELOW removes one, the counter
saturates at 0 and 63 and resets to 32. Both set holds the code without
stopping. The code changes only at the start of P0.

Limits of use
-------------

- RST_N must stay low for at least 25 us from the start of a supply ramp of
  up to 20 us.
- REFP and REFN need a source impedance of 75 ohm or less up to 16 MHz,
  because R_rep draws reference current only while RUN is high.
- VCM is a reference output for high-impedance loads. The input common mode
  must come from the driving stage.
- The frame repeats at exactly 4.092 MHz while it runs, so the filter's
  output is clean only once SETTLED is high.
