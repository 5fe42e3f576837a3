Real-number model
=================

The real-number model of if_filter is SystemVerilog in ``model/``. It runs
the controller ``rtl/tuning_ctrl.sv`` unchanged against a replica and window
written as the step equation, and two sections written as loops of two
integrators. Every parameter comes from block simulations at the corner in
question, so the model holds no table of measured responses. It is simulated
in Icarus (``iverilog -g2012``).

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Contents
   * - ``model/replica_model.sv``
     - replica integrator and window comparators
   * - ``model/section_model.sv``
     - one biquad in both modes
   * - ``model/filter_response.sv``
     - band-pass gain of a section and the centre of two in cascade
   * - ``model/if_filter_model.sv``
     - replica, ``tuning_ctrl`` and both biquads
   * - ``model/if_filter_model_tb.sv``
     - testbench of the model bench, tunes from reset and reports
   * - ``model/model_draw.sv``, ``model/model_untuned.sv``, ``model/records.tcl``
     - the records below

Replica and window
------------------

While RUN is high and RESET low, the step rises at

   dV/dt = V_REF / (RC_SCALE R_REP C_UNIT (FIXED_UNITS + EXTRA_UNITS + CODE))

so two reference periods at target give about 0.96 V. RESET high clears the
step. At each rising edge of STROBE the step plus OFFSET is compared with
EDGE_HIGH V_REF and EDGE_LOW V_REF. ABOVE and BELOW are set there and held
until the next rising edge of STROBE.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port of replica_model
     - Direction
     - Description
   * - ``reset``
     - in
     - clears the step
   * - ``run``
     - in
     - integrates while high
   * - ``strobe``
     - in
     - decision at its rising edge
   * - ``code[5:0]``
     - in
     - capacitor code
   * - ``above``, ``below``
     - out
     - step above EDGE_HIGH V_REF, below EDGE_LOW V_REF

RC_SCALE multiplies R_REP C_UNIT. The array must bring back RC_SCALE from
0.695 (fast_cold) to 1.384 (slow_hot). The other defaults are the typical
figures of the model bench, so an instance without overrides tunes like tt.

Sections
--------

Each biquad is a lossy integrator (R_IN, R_Q and C) and a lossless one (R and
C) in a loop, with C = C_UNIT (FIXED_UNITS + EXTRA_UNITS + CODE). The op-amps'
finite GBW lowers w0 in proportion to w0/GBW, and Q rises with the same shift:

   w0i = 1 / (RC_SCALE R C),  shift = w0i RC_SCALE / (2 pi GBW)

   w0 = w0i (1 - shift),  Q = (R_Q / R)(1 + Q_ENHANCE shift),  gain = Q R / R_IN

GBW is scaled by 1/RC_SCALE, because the op-amps are biased at constant gm
with MIM Miller capacitors. WIDE picks the parameters of the wide-mode
resistor segments. The centre of the cascade is the geometric mean of its
-3 dB edges, found from the two band-pass responses.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port of if_filter_model
     - Direction
     - Description
   * - ``clk``
     - in
     - 16.368 MHz reference clock
   * - ``rst_n``
     - in
     - controller reset, active low
   * - ``wide``
     - in
     - 0 narrow, 1 wide
   * - ``code[5:0]``
     - out
     - code from ``tuning_ctrl``
   * - ``settled``
     - out
     - SETTLED from ``tuning_ctrl``
   * - ``centre``
     - out
     - centre of the cascade in Hz at the present code and mode, 1 ns after
       either changes

Model bench
-----------

The ``model`` bench (``benches/model.tcl``) runs at each corner of
``signoff/if_filter.toml``. It simulates the blocks, fits the parameters,
runs the model and then the transistors' own tuned loop.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Block run
     - What it measures
     - Netlist
   * - ``benches/model_replica.sp``
     - replica step from the end of reset to STROBE at codes 8 and 56, the
       step with no reference (OFFSET), the ladder taps against the
       reference (EDGE_LOW, EDGE_HIGH, V_REF)
     - replica and window schematic, extracted unit cell
   * - ``benches/model_sections.sp``
     - AC of each biquad alone at codes 8 and 56 in both modes: the band-pass
       centre, Q and peak gain, and R C of the lossless integrator from the
       voltages at its input, virtual ground and output
     - biquad_low schematic, biquad_high and unit cell extracted
   * - same deck
     - plate capacitance of one unit cell (C_UNIT)
     - extracted unit cell

R_REP and the replica's EXTRA_UNITS come from 1/step, which is linear in the
code. R and EXTRA_UNITS of a section come from its integrator's R C at the
two codes, and GBW from the section's centre against 1/(2 pi R C). Q_ENHANCE
and R_Q come from Q at the two codes, and R_IN from the peak gain.

The transistors' figures come from the tuned bench's own decks, composed the
same way. ``benches/tuned_loop.sp`` runs with ``stop_settled`` set, which
ends the transient when SETTLED rises, and ``benches/tuned_sweep.sp`` gives
the response at the code reached. The centre error of the model against the
transistors is printed as ``centre_err_pct``, narrow mode first, and is
held to the specification's 3%.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Source
   * - ``centre_err_pct``
     - model centre against the transistors' centre, in %, narrow then wide
   * - ``model_centre_narrow_pct``, ``model_centre_wide_pct``
     - model centre against 4.092 MHz
   * - ``transistor_centre_narrow_pct``, ``transistor_centre_wide_pct``
     - tuned loop and sweep on transistors, extracted biquad_high
   * - ``model_code``, ``model_settle_cycles``
     - model
   * - ``transistor_code``, ``transistor_settle_cycles``
     - tuned loop on transistors
   * - ``replica_*``, ``window_*``
     - parameters from the schematic replica and window
   * - ``biquad_low_*``
     - parameters from the schematic biquad_low
   * - ``biquad_high_*``, ``capunit_ff``
     - parameters from the extracted biquad_high and unit cell

Results at tt
~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/if_filter.toml model
--samples 0`` at tt and at slow_hot, run on commit 18646eb with the model's
files added, before they were committed. The transistor centres at tt equal
those of the tuned bench at the same corner. The CI runs give
``centre_err_pct`` at all five corners in the results table of the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - tt
     - slow_hot
     - Source
   * - ``centre_err_pct``, narrow
     - 1.159
     - -0.164
     - model against transistors
   * - ``centre_err_pct``, wide
     - 1.165
     - -0.087
     - model against transistors
   * - centre against 4.092 MHz, narrow (%)
     - -0.843
     - -2.281
     - model
   * - centre against 4.092 MHz, narrow (%)
     - -1.979
     - -2.196
     - transistors
   * - centre against 4.092 MHz, wide (%)
     - -0.972
     - -2.692
     - model
   * - centre against 4.092 MHz, wide (%)
     - -2.112
     - -2.532
     - transistors
   * - code
     - 25
     - 3
     - model
   * - code
     - 26
     - 3
     - transistors
   * - cycles to the last code change
     - 27.75
     - 115.75
     - model
   * - cycles to the last code change
     - 23.27
     - 115.27
     - transistors
   * - R_REP (k)
     - 77.544
     - 89.882
     - schematic replica
   * - C_UNIT (fF)
     - 23.473
     - 27.435
     - extracted unit cell
   * - GBW of biquad_low, narrow (MHz)
     - 244.18
     - 171.01
     - schematic biquad_low

The bench took 119 to 145 s of CPU at tt (three runs on a shared machine)
and 245 s at slow_hot, where the loop settles after 115 cycles.

Records
-------

``make model-records`` runs the model bench at tt for the parameters and then
writes three records into ``doc/``, which are committed with their generator
``model/records.tcl``. Every figure in them comes from the model.

- ``doc/model_montecarlo.rst``: the tuned centre over 1,000 draws (seed 1) of
  RC between 0.695 and 1.384, the replica offset on the step (sigma 3.3 mV),
  each window edge (sigma 0.6 mV) and the replica's RC against the sections'
  (sigma 0.15%).
- ``doc/model_settling.rst``: code, settling and centre at every RC from
  0.60 to 1.50 of the typical RC in steps of 0.005.
- ``doc/model_untuned.rst``: the centre at every code at the typical RC.

The sigmas of the draws are the architecture's budgets (if_filter
architecture, Budgets): 1.5 mV of replica op-amp offset at a weight of 2.2
on the step, and 0.6 mV for each comparator edge. The RC sigma is an
estimate from the kit's matching coefficients for res_high_po and
cap_mim_m3_1 at the unit sizes of the replica and the sections. A miss is
listed with its draw.

Limits of the model
-------------------

The window is the ladder's taps. The comparators' own offsets enter only
the drawn records, so a step within a fraction of a millivolt of an edge
can settle one code apart from the transistors (about 1.2% of the centre).
At tt the model settles at code 25 and the transistors at 26 for this
reason, with the model's step at code 26 0.45 mV below the lower edge.

Outside the typical corner the records scale GBW with 1/RC_SCALE and keep
every other parameter at tt. Transistor corners that move GBW by themselves
are seen only by the model bench at that corner.

The model has no noise, distortion or supply dependence. HD3, power and
start-up are judged on transistors only.

Planted fault
-------------

``tests/faults/replica_trim.patch`` draws the P-side trim of R_rep 97 um long
instead of 0.97 um. The replica's step falls by about a fifth and
``array_cover_slow`` fails. In a run of the model bench at tt on a copy with
the patch applied (the same worktree as the results above), the model
followed it: model and transistors both settled at code 9 with the centre
21.9% high, and ``centre_err_pct`` read -0.07%.
