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

Review of the first cut and of the layout plan
----------------------------------------------

The first cut was read as netlists and waveforms, rerun on a fresh mismatch
draw and on a slower supply ramp, and the layout section of the plan was
given to one reviewer who had no part in it. The faults below were fixed
with the drawn biquad_high. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The loop bench built its own section configurations without the
       2.85 um lead resistors of every integrator, and opamp_phase_margin
       read 60.58 degrees at slow_cold on circuits that are not the built
       ones, with nothing left for the drawn block's wiring.
     - serious
     - The loop bench is generated from the cells. The drawn op-amps'
       margins are taken on the extracted biquad_high, with each op-amp's
       loop opened where its own devices meet the shared nets: the input
       pair and start-up gates (differential) and the CMFB gate (common
       mode), one injection per run. On a schematic copy opened the same way
       the method gives 65.9 degrees for op-amp 1 (narrow, code 63, tt)
       against the loop bench's 66.9. Built from the cells, the worst
       configuration read 65.0 degrees (op-amp 1 of biquad_high, code 63,
       fast_cold). The Miller capacitor grew from 0.23 to 0.24 pF, the
       nulling resistor from 3.07 to 3.34 k and the CMFB sense capacitors
       shrank from 8 to 4 um, and the replica's outputs carry a 1 pF snubber
       behind about 1.7 k.
     - ``opamp_phase_margin``, ``opamp_phase_margin_schematic`` (loop,
       every corner); ``drawn_opamp_phase_margin``,
       ``drawn_cmfb_phase_margin`` (stability, biquad_high configuration)
   * - RV2
     - The loop and startup generators wrote their own copies of the
       replica and the sections, which had gone stale once already.
     - serious
     - Both benches are generated from the cells, inserting only their
       probes. A test compares the generated decks' devices with the cells'.
     - ``tests/loop.test``, ``tests/startup.test`` (make unit)
   * - RV3
     - The tuned bench included the schematic biquad_high through an
       absolute path that signoff never drops, so a layout key would have
       left the filter rows on the schematic.
     - serious
     - Every bench that holds biquad_high names it among its cells and does
       not include it. A test composes the sweep deck and counts one
       definition of biquad_high, and counts two when the schematic is
       included as well.
     - ``tests/tuned.test``; the status of the tuned, whole and powerup rows
   * - RV4
     - A drawn 3.28 um MIM unit extracts with 1.22 fF between its plates,
       5.2% of the unit, so a drawn biquad_high beside a schematic replica
       would tune about 5% low.
     - serious
     - The unit cell is drawn once, listed with its layout in both
       configurations, and instanced by capbank, so the replica and
       biquad_low simulate its extraction. It is drawn at 3.17 um, whose
       extraction (23.60 fF between the plates at tt, ngspice AC on the
       ``signoff extract`` netlist) matches the 23.66 fF of the 3.28 um
       schematic unit, which keeps the array's reach at slow_hot.
     - ``array_cover_slow``, ``array_cover_fast`` (array); the centre rows
       at slow_hot and fast_cold (tuned)
   * - RV5
     - capbank held the arrays' estimated wire loads. LVS fails on them, and
       deleting them would also take them from the schematic replica and
       biquad_low.
     - moderate
     - capbank carries no estimate. capbank_wired, a schematic-only wrapper
       with the same ports, adds them for the replica and biquad_low.
     - LVS of biquad_high; ``reset_residue`` (array)
   * - RV6
     - CI took 68 minutes on 8 cores before the layout, the model and the
       flow, with the five powerup runs and the ctrl_direction fault at its
       tail.
     - moderate
     - KLU on the long transients (13% on whole, same figures); the
       extracted biquad_high simulated with its transistor fingers merged
       (twice as fast, same figures); the window bench with one fine search
       stage instead of two; the two configurations run side by side. Then,
       with the model and the flow to pay for: a 4 ns largest step on the
       tuned loop, whole and powerup decks and 100 ns on the 1 ms ramp (20
       to 48% less time per run at tt, figures moved by 0.1% of the held
       step or less; the array and window decks keep 1 ns, because 4 ns
       moved their slow_cold figures); the loop bench split into one deck per
       independent circuit (151 s against 468 s at tt, every figure
       unchanged); the controller fault aimed at the logic bench instead of
       five tuned runs. No row, corner or sample was dropped.
     - CI run of commit 616d0ea on a clean clone: 3974 s (66 minutes)
       on 8 cores, with the model bench and the flow added, against 2345 s
       for commit 2740081 and 2816 s for 80ab8c1 on the same code on other
       days. Single runs at tt took up to twice as long on this machine on
       the day of the run. The 45 minutes are not held. signoff starts runs
       in the order of the locked rows, so the ten whole runs and the
       powerup and slow-ramp runs start about half-way through and end it.
   * - RV7
     - The tuned centre follows the RC corner (slow corners near the
       window's lower edge, fast ones near its upper edge), because the
       loop stops at the first code inside the window and GBW follows the
       raw RC.
     - moderate
     - No change to the design, which meets the centre rows. The
       datasheet's centre error budget gives the measured terms at each
       corner: the settled step lies -2.01% (tt) to +1.87% (fast_hot) from
       the window centre, and the filter differs from the replica by
       -1.81% (slow_hot, wide) to +0.98% (fast_cold, narrow), which is more
       than the 1.5% that the plan gives the finite-GBW residue and the
       timing terms together.
     - ``make budget`` (tuned and array benches at the five corners, runs
       of commit f8817b1)
   * - RV8
     - HD3 figures of -104 to -138 dBc sit at the transient's numerical
       floor.
     - minor
     - HD3 at 400, 800 and 1200 mVpp at tt with the bench's largest time
       step of 4 ns and with 0.5 ns. The two agree within 1.2 dB at 400 and
       1200 mVpp (-117 and -98 dBc) and differ by 5.3 dB at 800 mVpp
       (-110.4 and -105.2 dBc), where the 4 ns figure stays unresolved.
     - ``make hd3`` (whole bench and its 0.5 ns variant, runs of commit
       f8817b1)
   * - RV9
     - Power over corners is not stated (5.7 mW at slow_cold to 13.1 mW at
       fast_cold).
     - minor
     - Power at every corner in the datasheet: 5.78 mW at slow_cold to
       15.26 mW at fast_hot, 9.70 mW at tt. The specification's 13 mW is
       given at the typical corner, and fast_cold (13.27 mW) and fast_hot
       are above it.
     - ``make power`` (whole bench at the five corners, runs of commit
       f8817b1)
   * - RV10
     - A fresh draw of 30 samples at tt, 1.62 V, 85 C gave a tuned centre
       with sigma 1.21%, mostly from the replica op-amp's offset at a weight
       of 2.9 on the step.
     - serious
     - The comparators now compare the step against the replica's output
       at the end of reset. Both preamplifier stages auto-zero in reset with
       a signal capacitor on the replica output and a tap capacitor on the
       ladder, whose plates are then shorted together; the replica's run
       switches close after the auto-zero opens. At a fixed code the step's
       spread fell from 11.9 to 6.3 mV sigma (24 samples at 1.62 V, 85 C).
     - ``centre_narrow_spread``, ``centre_wide_spread`` (tuned, sigma of 24
       samples); ``window_mismatch``
   * - RV11
     - On a 1 ms supply ramp at slow_cold the section op-amps' outputs swing
       together between 0.7 and 1.25 V from about 1.23 to 1.60 V.
     - serious
     - The input pair's tail source runs out of headroom near 1.23 V. The
       fold sinks then pull the first stage down, the outputs go to VDD and
       the feedback holds the pair off. On the cell-built bench this held
       the outputs at VDD until 1.58 V, and the earlier generated sections
       relaxed between that state and the start-up devices with a period
       near 1 us. A PMOS on the tail node, gated by the tail source's own
       bias, conducts only while the tail node sits near VDD, and its
       mirror pulls the CMFB node down. The replica held in reset also rang
       differentially near 1.43 V at slow_cold, because its reset sinks
       took all of its output stage's current. They are now biased from
       vbp.
     - ``startup_slow_oscillation``, ``startup_slow_common_mode``
       (startup_slow, every corner)

Crossed corners
---------------

The five locked corners pair slow transistors with the low supply and fast
ones with the high supply, with typical passives. The specification's
ranges also allow the crossings below, each run once outside CI with
``make crossings`` (loop, startup, window, array and tuned, with the
extracted biquad_high; run of commit 292d69d on this machine, 10 crossings,
no mismatch). The filter's rows judge them. Process, supply, temperature
and the resistor and capacitor corners are given in that order.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 48

   * - Crossing
     - Tuned centre, narrow / wide (%)
     - Worst loop margin, dm / cm (deg)
     - Code
     - Found and done
   * - ss, 1.62 V, -40 C, R low, C low
     - +2.40 / +2.34
     - 63.8 / 55.0
     - 57
     - Margin under the project's 65 (op-amp 1 of biquad_high, narrow,
       code 63), listed in pending. Code 63 brings back 3.2% more than the
       target needs.
   * - ss, 1.62 V, -40 C, R low, C high
     - -2.20 / -2.35
     - 69.4 / 62.4
     - 29
     - Nothing.
   * - ss, 1.62 V, 85 C, R low, C high
     - -2.49 / -2.73
     - 68.4 / 64.6
     - 24
     - Nothing; the widest centre error of the crossings.
   * - ss, 1.98 V, -40 C, R high, C high
     - -1.70 / -1.93
     - 64.2 / 65.9
     - 7
     - The replica in run had 55.3 degrees, under the locked 60. Mended
       with the replica's output snubbers (failures, replica crossed over
       among the fold poles). The section op-amp's 64.2 is listed with the
       first crossing.
   * - ss, 1.98 V, 85 C, R high, C high
     - -1.41 / -1.67
     - 65.2 / 66.8
     - 3
     - The replica in run had 58.2 degrees before the snubbers. Code 0
       brings back 4.4% more than the target needs.
   * - ff, 1.62 V, 85 C, R low, C low
     - +1.90 / +1.78
     - 69.6 / 57.1
     - 49
     - Nothing.
   * - ff, 1.62 V, 85 C, R high, C high
     - -2.23 / -2.58
     - 77.2 / 64.4
     - 2
     - Code 0 brings back only 2.5% more than the target needs, and the
       loop takes 119 cycles, the longest of the crossings.
   * - ff, 1.98 V, -40 C, R high, C low
     - -0.93 / -1.02
     - 68.0 / 57.6
     - 30
     - Nothing.
   * - tt, 1.8 V, 27 C, R high, C low
     - -0.76 / -0.87
     - 66.2 / 57.6
     - 28
     - Nothing.
   * - tt, 1.8 V, 27 C, R low, C high
     - -1.99 / -2.14
     - 69.1 / 64.8
     - 26
     - Nothing.

Every locked row held at every crossing after the replica's snubbers:
centre, bandwidth, stopband, settling (7 to 119 cycles), window (4.00%),
array step (1.30 to 1.68%), virtual grounds (0.369 to 0.498 V), start-up
(19.2 to 19.6 us, 13 to 33 mV) and both margins. The array_cover rows are
specified at tt alone; at the crossings the figures only show that codes 0
and 63 still bracket the target. The stretch rows of 2% are missed at four
crossings in narrow mode and five in wide.
