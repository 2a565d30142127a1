==========================
Khavo Design Review Table
==========================

1 Scope
=======

The plan was reviewed twice before circuit work, by readers who saw only the
specification and the plan. Each finding below states the failing case, its
severity, the fix taken (or why none was needed) and the bench, test or run
that covers it.

2 First review
==============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Register on the falling edge and a single latch gave the logic half a
       period, which cannot close at the slow corner (about 1.6 ns against
       1.0 ns), so late bits would pass open latches.
     - Serious
     - The register loads the ten decoded bits on the rising edge from the
       clock tree's tap CKL, and each segment has a master latch (open while
       CLK is low) and a slave latch (open while CLK is high), so the logic
       has a full period.
     - ``crossing`` prints each segment's delay after the CLK edge and
       ``earliest_ps`` (row ``no_early_step``); ``ramp`` row ``latency``;
       ``decoder_flow`` rows ``logic_setup_slack`` and
       ``logic_hold_slack`` (0.092 ns each at the slow corner).
   * - R2
     - d_cosim's default 1 ns output delay, unset bridge edges and a reset
       held from time zero gave races and 'Timestep too small'.
     - Serious
     - ``benches/khavo_logic.spice`` sets the d_cosim delay (0.4 ns), 50 ps
       output bridge edges, 1 ps input bridge delays and thresholds at VDD/2.
       Every transient caps its step at 5 ps, and the reset is a pulse
       after time zero. A reset held from time zero did reach the module in
       this ngspice build, but the pulse is kept.
     - ``ramp`` (rows ``function_tt``, ``function`` and ``reset_code``).
   * - R3
     - A DFT of 32 point samples per period read a 39.9 dBc design as
       37.6 dBc and a 36.6 dBc design as 40.7 dBc, depending on edge phase.
     - Serious
     - ``scripts/sfdr.tcl`` integrates the piecewise-linear waveform exactly
       over each 1/32 of a period before the DFT.
     - ``tests/sfdr_test.tcl``: ideal held tones (47.1 and 43.2 dBc), an
       edge-phase sweep of glitches carrying a -40 dBc spur, doubled
       amplitude and glitch area, an inverted output, spurs in both orders,
       and bad input.
   * - R4
     - A model with weights, output resistance and segment delays reads
       about 43.2 dBc at 61/128 fs whatever its parameters, so it cannot
       agree within 3 dB with a 38.5 to 40 dBc transistor result, and a
       turn-on against turn-off difference of 30 ps alone gives 40.1 dBc.
     - Serious
     - The turn-on against turn-off difference is held below 20 ps at every
       corner, and the model takes per-segment turn-on and turn-off delays,
       glitch charge and the output pole from its own block simulations.
     - ``crossing`` row ``turn_on_off``; ``model`` row
       ``model_sfdr_nyquist`` and goal ``model_agreement_db``; ``khavo``
       fault ``weight_slip`` (30.06 dBc, model).
   * - R5
     - Gate-only dummy switches load the binary drivers differently, about
       8 to 13 ps of extra delay.
     - Serious
     - Every driver steers eight working switch pairs. The binary segments
       get 4, 6 and 7 fill-in cells whose outputs go to VDD.
     - ``crossing`` rows ``crossing_spread`` and ``turn_on_off``, and the
       per-segment delays it prints.
   * - R6
     - No configuration could run DRC and LVS on the drawn array.
     - Serious
     - ``signoff/khavo_array.toml`` of kind analog holds the drawn array
       with its locked limits, the row ``crossing_spread`` on the array
       alone and the layout fault.
     - ``khavo_array`` checks ``drc``, ``lvs``, ``pex``, ``spec`` and
       ``faults``.
   * - R7
     - Capacitance-only extraction shows no skew between the leaves of one
       net.
     - Serious
     - None in sign-off. The array was extracted with resistance outside
       CI. The comparison found a VSS drop of up to 28 mV and a spread of
       18.1 ps from padding in series ahead of the thermometer trees. The
       VSS mesh was rebuilt and the ports moved to the trunk tops, after
       which the spread reads 2.64 ps with resistance against 2.71 ps
       without.
     - Design notes Resistance extraction of the array and Array VSS drop.
   * - Minor
     - The ramp's code error had no LSB definition.
     - Minor
     - The ramp uses the endpoint line of each direction.
     - ``ramp``.
   * - Minor
     - Off-switch margin and headroom at ss, 105 C, 1.7 V.
     - Minor
     - Checked once outside CI with the headroom and driver benches at an
       extra corner (``doc/notes/headroom.md``).
     - Outside CI, recorded in ``doc/``.
   * - Minor
     - The crossing budget used the whole 10 ps.
     - Minor
     - Budget of 2 + 2 + 2 ps.
     - ``crossing``.
   * - Minor
     - Settling had no window end.
     - Minor
     - See the second review, item 2.
     - ``settle``.
   * - Minor
     - Default reltol of 1e-3 allows about 1.6 mV of error.
     - Minor
     - Every bench runs with reltol 1e-4, and each transient's maximum
       step was chosen against runs at reltol 1e-5. The tone at 61/128 fs
       with the chosen settings moved by 0.02 dB at reltol 1e-5.
     - Design note Transient step and tolerance.
   * - Minor
     - Power was taken on the quietest tone.
     - Minor
     - Power is taken on the 61/128 fs tone.
     - ``sfdr_nyq`` row ``power``.
   * - Minor
     - The termination needs a VSS port and parallel strips.
     - Minor
     - ``khavo_term`` has a VSS port for the resistor bodies and eight
       res_high_po strips per side.
     - ``ramp`` row ``full_scale``.
   * - Minor
     - A circuit fault aimed at rout or crossing cannot move the model's
       figure.
     - Minor
     - The circuit fault aimed at ``unit_current`` is a decimal slip in the
       unit source's length. The model fault is a weight slip, one T7 cell
       with its outputs crossed in the schematic and the layout.
     - ``khavo`` faults ``unit_source_length`` and ``weight_slip``.

3 Second review
===============

The second review added four cases, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - D had no setup and hold window at the CLK pin while the register is
       clocked late from the tree, so a code could be captured half old
       and half new.
     - Serious
     - D must be stable from 0.3 ns before to 0.5 ns after the CLK rising
       edge (README, interface section). The ramp launches its rising codes
       at the setup limit and its falling codes at the hold limit. The
       decoder's SDC carries the same window with the tree's insertion
       delay at each flow corner, and the datasheet states it.
     - ``ramp`` rows ``function_tt`` and ``function``; ``decoder_flow``
       rows ``logic_setup_slack`` and ``logic_hold_slack``;
       ``decoder_tb`` drives D only inside the window.
   * - S2
     - Settling against a value taken in the same period hides a slow bias
       tail.
     - Serious
     - The new code is held for 100 ns and the final value is the mean of
       the last 0.2 ns before the last edge of the hold. The settling time
       is the last time in the whole hold outside 0.5 LSB, and the first
       period's own error is printed.
     - ``settle`` rows ``settling`` and ``settle_first_period``.
   * - S3
     - No row checked the output amplitude, so half the full scale passed.
     - Serious
     - The ramp prints the full-scale swing per side.
     - ``ramp`` row ``full_scale`` (140 to 180 mV).
   * - S4
     - Latency and polarity were undefined, so a model could be one sample
       early or inverted.
     - Serious
     - A code captured at rising edge n reaches the output after edge
       n + 1, and v(IOUTP) - v(IOUTN) rises with code. The model runs
       the same short sequence.
     - ``ramp`` rows ``latency`` and ``polarity``; the ``model`` bench
       prints ``latency_cycles`` and ``polarity`` (1 and +1), and
       ``decoder_tb`` checks every level one period after capture.

4 Review of the first circuit
=============================

The review of the first circuit raised the cases listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With ff transistors at 105 C and 1.9 V and high resistors, full
       scale read 184.1 mV per side, because the bias mirrors ran at
       unequal Vds and the unit current was 7.8% high.
     - Serious
     - The reference, its copies and the PMOS mirror are cascoded, so each
       mirror runs at the Vds of its diode. The unit current stays within
       -0.63% and +1.79% of IREF at the three corners and five crossings.
     - ``ramp`` row ``full_scale`` at every corner, and the crossed-corner
       runs (design notes Crossed corners and Bias mirror accuracy), which
       read 173.7 and 142.3 mV at the two crossed resistor corners.
   * - C2
     - Every segment's first toggle after a long hold came about 0.8 ps
       after its second, whichever the direction, so the turn-on against
       turn-off figure measured history.
     - Minor
     - Each segment toggles both ways after a long hold and after a
       one-period hold, with the other segments in the same state for all
       four toggles. Turn-on is compared with turn-off at the same
       history, and the history difference is printed apart.
     - ``crossing`` rows ``turn_on_off``, ``crossing_spread`` and
       ``no_early_step``, and its figure ``history_ps``.
   * - C3
     - Settling was measured from code 0 to 63 only.
     - Minor
     - The step is taken both ways, each held 100 ns, and both settling
       rows take the worse direction.
     - ``settle`` rows ``settling`` and ``settle_first_period``.
   * - C4
     - The output resistance bench held the off gate at 0.6 V, where the
       driver's low level is about 0.79 V at ss_cold.
     - Minor
     - The switch gates are driven by a held ``khavo_latch``, and the
       bench prints both levels.
     - ``rout`` row ``rout``.
   * - C5
     - The headroom note said the off switch was held far below threshold,
       but at ss_cold its gate sits a few mV above its tail.
     - Minor
     - The note now gives the margin as VDD - VL - Vov(on), measured at
       ss_cold and at ss, 105 C, 1.7 V. The switch is off because its
       threshold is about 0.77 V.
     - Design note Unit cell headroom at the crossings.
   * - C6
     - The whole run took 272 to 333 CPU minutes against 180 budgeted.
     - Serious
     - trtol is restored under XSPICE, the step cap and warm-up are
       shortened, the crossing bench is rescheduled and the linearity deck
       drops the clock tree, buffers and logic.
     - The design note Bench CPU time, per bench. The whole CI on ef4940a
       took 87 CPU minutes.
   * - C7
     - Crossing and CLK-pin timing figures omitted their conditions
       (toggles around code 32, nominal devices, a 50 ohm clock with 50 ps
       edges, kit buffers without parasitics).
     - Minor
     - Both documents state them.
     - README section 3; datasheet sections 4, 5 and 11.

5 Review of the array layout plan
=================================

The review of the floorplan, the trees and the array's own configuration
raised the cases listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The CI run, with the dummies in the extracted netlist and the
       array's own configuration, would take 330 to 410 CPU minutes, past
       120 minutes on two cores.
     - Serious
     - The levers of the first-circuit item C6, a linearity deck that
       alters its sources in place instead of reparsing the models, and
       the project's own extraction of the array with the fingers of each
       device merged, which signoff checks against the schematic.
     - Design note Bench CPU time, from the whole CI runs, the last on
       ef4940a (87 CPU minutes).
   * - L2
     - Quad centres 2, 4 or 6 pitches from the centre gave data nets of
       different lengths, about 8 fF apart.
     - Serious
     - Every data net is padded to one length on each layer, each pair
       runs between VSS shields, and a small trim table from the
       capacitance extraction levels the rest. The twenty nets agree
       within 0.44 fF (82.17 to 82.62 fF).
     - ``khavo_array`` row ``crossing_spread``, ``make array-caps``, and
       the design note Array data net capacitance.
   * - L3
     - A tree on one layer crosses itself.
     - Serious
     - Data trees run vertically on met2 and horizontally on met3, and
       the summation trees on met4 and met5, with IOUTN's tree a shifted
       copy of IOUTP's.
     - ``khavo_array`` check ``lvs``.
   * - L4
     - Unit cells with their ports on VSS keep FOOT and TAIL and fail LVS.
     - Serious
     - The dummy ring is a cell of its own with every terminal on VSS.
     - ``khavo_array`` check ``lvs``.
   * - L5
     - A schematic fault in the array no longer reaches any simulation once
       the array is drawn.
     - Serious
     - Array faults are patches to the layout script. The leaf swap is
       judged by LVS. The weight slip crosses one cell in the schematic and
       the layout alike, so the extraction still matches its schematic and
       only the model can catch it.
     - ``khavo_array`` fault ``layout_leaf_swap``; ``khavo`` fault
       ``weight_slip``.

