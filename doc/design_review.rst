Design review
=============

The plan of if_filter was reviewed before any circuit was drawn, by working
concrete cases through it at the worst corner. Each fault below was fixed in
the plan, and the fix is part of the first circuit. The last column names the
row of ``signoff run signoff/if_filter.toml`` (bench and figure) that shows
the fault stays fixed. Rows marked *pending* are run in CI but not yet met,
and stand in ``signoff/pending`` with their measured figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Replica reset shorts the two virtual grounds and the two outputs
       together. The op-amp has no differential feedback in P0 and stores
       36 to 440 times its offset. At slow_cold 81% of the previous step
       survives P0, and the code runs to 63.
     - serious
     - Each output is tied to its own virtual ground through a 2.4 k path
       switched at the virtual-ground end, with a matching sink switched in.
       The loop stays closed and the time constant stays under 8.5 ns.
     - ``centre_narrow_mismatch``, ``centre_wide_mismatch`` (tuned);
       ``reset_residue`` (array, ``residue_mv`` at every corner)
   * - DR2
     - A 23 fF unit moves +17.8% at cap high, so with the resistor the RC
       at slow_hot is +38.4%. With 64 fixed units code 0 cannot bring it
       back and the centre lands 5 to 8% low.
     - serious
     - 59 fixed units, target near code 24. Code 0 covers about +40% and
       code 63 about -32%.
     - ``centre_narrow``, ``centre_wide`` at slow_hot and fast_cold (tuned,
       with ``final_code``); ``array_cover_slow``, ``array_cover_fast``
       (array)
   * - DR3
     - Resistor pull-downs at the virtual grounds raise the in-phase
       finite-GBW error 1.8 times. The tuned centre drops 3.8 to 4.7% and
       the two modes differ by up to 1%.
     - moderate
     - Virtual grounds are held by NMOS current sinks. The wide-mode
       resistors of each section are shortened by that section's typical
       mode difference, so one replica target serves both modes.
     - ``centre_narrow``, ``centre_wide`` at every corner (tuned);
       ``gbw_mhz`` printed by loop
   * - DR4
     - A resistive summing network ahead of the preamplifier attenuates
       the step 3.6 times, so summing-resistor mismatch alone closes the
       window in 9 to 31% of 24-sample runs.
     - moderate
     - Each comparator auto-zeroes its preamplifier on its input capacitors
       during P0 to P2 and compares the held step with its tap in P3.
     - ``window``, ``window_mismatch`` (window)
   * - DR5
     - Four periods of 16.368 MHz repeat at exactly 4.092 MHz, so a frame
       that keeps running puts tones on the channel and its third harmonic,
       and a step near a window edge can move a settled code again.
     - moderate
     - The first decision with neither ABOVE nor BELOW stops RESET, RUN and
       STROBE and raises SETTLED. Both set holds without stopping.
     - ``settle`` (tuned); ``hd3``, ``function_typical``, ``function``
       (whole, frame stopped); the planted logic fault
   * - DR6
     - A clear bit tied to VSS hangs 63 units (1.7 pF at cap high) on each
       op-amp output at code 0.
     - moderate
     - A clear bit's plate floats behind its off switch. The second stage
       is sized for code 0 and code 63.
     - ``opamp_phase_margin`` at codes 0 and 63 (loop); ``power`` (whole)
   * - DR7
     - The conductance into op-amp 1's virtual ground of biquad_high nearly
       doubles in wide mode. A pull-down sized for narrow mode leaves it at
       0.55 V at 1.62 V, with under 0.15 V for the tail at slow_cold.
     - minor
     - Sink current follows WIDE, path by path, so each virtual ground stays
       between 0.35 and 0.5 V in both modes.
     - ``virtual_ground_low``, ``virtual_ground_high`` (loop, every level in
       both modes at every corner)
   * - DR8
     - A PMOS pair sensing the output common mode at VCM needs 1.62 V of
       gate-source drops at slow_cold and leaves nothing for its tail.
     - minor
     - The common-mode amplifier uses an NMOS pair.
     - ``cmfb_phase_margin`` at slow_cold (loop)
   * - DR9
     - R_rep draws current from the reference only while RUN is high, so a
       source impedance lowers the reference during integration but not
       during the comparison (1.3% of the step per kilohm).
     - minor
     - REFP and REFN are specified at 75 ohm or less up to 16 MHz, and every
       bench drives them through 50 ohm.
     - ``centre_narrow``, ``centre_wide`` (tuned, 50 ohm source)

Second review
-------------

A second reading of the plan raised two cases about power-up. Both were
run on the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PU1
     - At slow_cold, 1.62 V, the second stages' PMOS loads could lift every
       op-amp output to VDD before the PMOS input pairs conduct. The virtual
       grounds then sit too high for the pairs, the first-stage loads hold
       the second-stage gates at VSS, and no bench that starts from a full
       supply would show it.
     - serious
     - Seen at slow_cold on a 20 us ramp, with an 802 mV common-mode
       error. Two NMOS devices gated by the op-amp inputs now pull the CMFB
       node down while an input sits above about 0.8 V, which only happens
       with the pair off. The whole IP is ramped from zero at every corner,
       and every op-amp's output common mode is checked at the decision
       that stops tuning.
     - ``powerup_common_mode`` (powerup, every corner);
       ``startup_common_mode`` (startup, every corner)
   * - PU2
     - Nothing said how long RST_N must stay low. A release before the bias
       settles lets the unbiased comparators return neither ABOVE nor BELOW,
       which the controller takes as a hold, so a wrong code stays until the
       next reset (by the case's own estimate, 31% high at fast_cold).
     - moderate
     - The port table requires RST_N low for at least 25 us from the start
       of a supply ramp of up to 20 us. The powerup bench releases RST_N at
       that time and checks the held step against the window. A release at
       17 us at fast_cold, while the supply was still ramping, also tuned to
       a code inside the window (code 56, step 1.8% above the window
       centre).
     - ``powerup_hold`` (powerup, every corner)
