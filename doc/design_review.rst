Design review
=============

The plan of slicesteer was reviewed before any design work by reviewers who
had no part in it and were given only the requirements and the plan. Each
finding below was shown with a failing case. The plan was then fixed, and the
last column names the test or run that shows the fix. Runs are named by their
signoff bench (``static``, ``step``, ``tone``, ``function``, ``latch``) and
print the named figure at every locked corner.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One latch per cell, transparent while the clock is high, leaves the
       logic half a period. At ss_n40C_1v60 data reach the cells 1.2 ns to
       1.8 ns after launch, inside the transparent phase, so each cell
       switches when its own path delivers (about 38.5 dBc for a 50 ps
       spread).
     - Serious
     - A CML master-slave pair in every cell. The logic launches on a rising
       edge and the masters sample 2 ns plus the clock buffer delay later.
     - ``tone`` and ``function`` print ``setup_margin_ns`` and
       ``hold_margin_ns`` (data edge against the buffered clock). The
       flow's SDC holds the logic's outputs inside that window
       (``flow_setup``, ``flow_hold``).
   * - The benches could hide the retiming: bridges default to 1 ns edges, the
       RTL has zero delay, and data could pass a transparent latch with ideal
       edges.
     - Serious
     - Every bridge has 100 ps edges into 50 ohm, and d_cosim gets the
       logic's clock-to-output of the bench's supply from the kit's Liberty.
     - ``step`` fails with no figure when the output moves more than 2 LSB
       before its retiming edge; the margins above.
   * - The function row could not see polarity. With d and db swapped, code k
       gives code 63 - k, the endpoint line slopes the other way and the
       error stays near zero.
     - Serious
     - The ramp measurement fails unless ``outp`` falls (the differential
       output rises) with the code and the span is 63 LSB within 5 %.
     - pytest: reversed, swapped and half-span ramps must fail.
   * - The SFDR budget broke the agreement row: a -50 dBc circuit spur on top
       of the ideal 46.4 dBc gives 42 dBc, 4.4 dB from a glitch-free model.
     - Serious
     - Spurs that the model lacks are held below -54 dBc, and the model takes
       each cell's glitch charge from the block benches.
     - ``tone`` prints its spur table. ``model_agreement`` compares the
       model with the extracted DAC on 27/128, and the ``agreement`` bench
       prints the gap between their error spurs.
   * - Strict weight scaling cannot line up the LSB edges: a weight-1 slave at
       its share of current is 17 ps late.
     - Serious
     - Equal time-constant rule. The x4, x2 and x1 slaves get more than their
       weight's share of current.
     - ``latch`` prints each weight's time constant and the skew.
   * - The latches blew the power budget (about 14 mW with 35 ps slaves).
     - Serious
     - Slave time constant 45 ps at 0.4 V swing, and budgets of 5 mW for the
       slaves, 1 mW for the masters, 3 mW for the clock buffer and 1 mW for
       the bias.
     - ``power`` row; ``latch`` prints the supply current of each group.
   * - The cell stack did not fit at slow_cold. With body effect the common
       source node sits near 0.64 V and dips to 0.42 V at a crossing, where
       the cascode collapses.
     - Serious
     - nfet_01v8_lvt switches at about 0.15 V of overdrive, and a stack budget
       that includes body effect and the crossing dip.
     - ``step`` prints ``cs_min_v`` and ``cascode_vds_min_v`` during the
       transitions.
   * - A diode-stack cascode bias drove the sources into triode when hot; the
       unit drain fell to 0.29 V at fast_hot while the source's vdsat rose
       above 0.41 V.
     - Serious
     - A replica stack in every cell that tracks the unit source's vdsat;
       the static run finds 0.11 V to 0.16 V of margin over the corners and
       draws.
     - ``static`` prints ``unit_vds_margin_v``; the 20-draw static run at
       fast_hot is a make target.
   * - The logic could not close 2 ns at ss_n40C_1v60: a mux on every memory
       bit, ``load`` driving 384 select pins, and a deep path from the head
       word through the decoder.
     - Serious
     - Word-wise load from a deserializer at the tail, registered copies of
       ``load``, and a register between the test mux and the decoder.
     - ``flow_setup``, ``flow_hold`` and ``flow_route`` (``bash
       flow/run.sh``), timed at ss_n40C_1v60, ss_100C_1v60 and
       ff_n40C_1v95.
   * - The locked corners missed the extremes of the CML stages: res_high_po
       is 1.17 of typical at ss, 85 C and 0.82 at ff, -40 C.
     - Minor
     - A fourth locked corner, slow_hot; the ff, -40 C, res low run as a make
       target; time constants sized over 0.82 to 1.17.
     - Every bench at slow_hot; ``make sweeps``.
   * - A mirror gain of 80 is not an integer ratio, and devices near 6 um and
       4.7 um may fall in different model bins.
     - Minor
     - Reference and unit have the same length and lie on the flat part of
       the kit's current-per-width curve (7.9 um and 10 um).
     - ``full_scale`` at every corner.
   * - The DAC state after reset was undefined: d = db = 0 turns both track
       devices off, and ``sdo`` was unknown.
     - Minor
     - db resets high (code 0) and ``sdo`` is defined after reset.
     - ``logic_reset`` counts the outputs that are X or Z after reset, and
       ``logic_bench`` checks the reset during a load.
   * - CI time was not counted: 64 alterparam resets at 20 draws, and the
       model bench at 880 tones.
     - Minor
     - The static bench is one transient. The model bench runs two short
       ngspice decks and one Icarus process for all 881 tones and the
       two-tone test. Faults aim at short rows where they can.
     - The README records each bench's minutes.

Review of the first schematic and the core layout plan
------------------------------------------------------

The first whole DAC was reviewed the same way, from its netlists and the step
and tone waveforms at the four locked corners and at two crossed corners, and
the plan for the core's layout with it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every clock edge kicks the settled full-scale output by 0.32 LSB to
       0.49 LSB at the locked corners and by 0.54 LSB at ss, -40 C, 1.98 V,
       where the settling row reads 8.06 ns. At ss, 85 C, 1.62 V with low
       resistors the next code moves the held output by 0.70 LSB. One more
       femtofarad on a weight-8 common-source node fails the row at
       slow_cold.
     - Serious
     - Always-off overlap devices couple each slave output to ``ntrack``
       and to the hold clock, against the hold pair's source swing, and a
       wider hold pair turns the track side's clock device off at 1.62 V.
       Budgets: 0.3 LSB of kick on the schematic at every locked and crossed
       corner, 0.4 LSB extracted, 0.5 LSB of feedthrough.
     - ``step`` and ``core_step`` print ``clock_kick_lsb`` and
       ``feedthrough_lsb``, held by the rows ``clock_kick``,
       ``core_clock_kick`` and ``feedthrough``; ``make crossed`` holds the
       schematic to 0.3 LSB at eight corners.
   * - A core bench that drives the switch gates from ideal sources has no
       clock and no common-mode dip, so it reads about 0.3 ns whatever the
       layout adds.
     - Serious
     - ``core_step`` is the whole DAC with the core extracted and the bias,
       clock buffer and latches from their schematics, clock running.
     - ``core_settling`` in signoff/core.toml.
   * - The switch pair was simulated as one wide finger while the layout
       draws narrow ones, which put the common-source node 34 mV lower at
       slow_cold.
     - Serious
     - Every device of the cell is written as the fingers that are drawn,
       with the junction areas that the extraction gives.
     - LVS of the core; ``cs_min_v`` and ``cascode_vds_min_v`` in ``step``.
   * - Full scale moves from -2.6 % to +3.3 % over the 20 draws, close to
       the 5 % row at an unfavourable corner.
     - Minor
     - A budget of 2.5 % over the draws, met by a larger reference area
       behind a low-mismatch pre-mirror.
     - The row ``full_scale_spread`` on the 20-draw static run.
   * - The reference loop's stability was not shown: the reference device
       takes its gate from the top of its cascode, with the array's 6 pF
       behind 20 kohm.
     - Minor
     - A bias bench switches the reference on with a 10 ns edge and ramps
       the supply, at typical, slow_cold and fast_hot.
     - The ``bias`` rows for settling and overshoot of ``vbn``, ``vbp`` and
       ``vtail``.
   * - One device per drawn finger takes the core from 142 to about 329
       transistors, and a simulation 1.8 times as long puts CI near 30
       minutes.
     - Minor
     - Each cell's strip is as wide as its weight, so the strips hold 76
       transistors.
     - The run times recorded in the README.
   * - A layout fault patched into the script leaves the copy's GDS as it
       was, so LVS passes.
     - Minor
     - The fault's entry rebuilds the GDS with ``make layout``.
     - The ``faults`` check of signoff/core.toml.

Review of the finished DAC
--------------------------

The DAC was reviewed again once every row of the specification was met, from
its netlists, its benches and the raw waveforms of a sign-off run, and with
the return-to-zero mode and the Q channel in view.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sign-off of the finished DAC needs about 193 core-minutes and 45
       to 68 minutes of wall clock, because the 20 model draws run again for
       the model's fault and the memory's serial load takes 384 of the
       function bench's 455 periods. Every later step adds simulation.
     - Serious
     - A ledger of every bench and fault, held at 200 core-minutes with no
       run over 12 minutes. The model's fault is aimed at a row judged at
       typical without mismatch. The whole-DAC decks use KLU, and each
       bench steps at the limit that its figures need, shown by a run at
       half that step. pytest and the configurations run side by side.
     - The ledger and the clean-clone CI time in the README, and the step
       limits in doc/design_notes.rst.
   * - The agreement row compares two SFDRs that both sit at the 6-bit
       limit on 27/128, so an ideal staircase passes it too.
     - Serious
     - The agreement bench also fits each output with its ideal staircase
       (gain and delay from the carrier) and compares the largest spurs
       that remain.
     - The row ``error_spur_agreement`` (3 dB at typical).
   * - Every bench took its operating point with the latches balanced, so
       both switches of every cell were half on. As the latches resolved,
       ``vbn`` rose and returned through its 20 kohm filter in about
       100 ns, and the tone record's LSB fell by 0.40 % at slow_hot, with
       error spurs at -61 dBc beside the carrier.
     - Serious
     - Every whole-DAC bench, and the model's switching run, starts with
       the clock high and each master at code 0 by an ``.ic`` line.
     - The row ``gain_drift`` on the tone bench's ``gain_drift_pct`` at
       every corner.
   * - The logic's delays in the co-simulation and the masters' window in
       the SDC were typed in from one flow run, the masters' margins were
       printed but not judged, and only the slowest arc reached the
       transistors.
     - Serious
     - The flow writes each Liberty corner's fastest and slowest
       clock-to-output into benches/logic_delays.inc and fails when a
       routed run leaves them. The tone bench runs the slowest arc of its
       corner and the function bench the fastest.
     - The rows ``setup_margin`` (tone) and ``hold_margin`` (function),
       0.15 ns at every corner, and the flow bench.
   * - The noise estimate at mid-scale passes the noise shared by every
       unit (the ``vbn`` filter, the reference devices, the pre-mirror) as
       one unit's worth, while a full-scale sine carries it in full.
     - Minor
     - The noise bench runs .noise at mid-scale and at full scale and
       combines them for a full-scale sine.
     - The row ``noise_snr``.
   * - The unit drain margin is read in one cell only, while each cell's
       small local bias devices spread it by about 18 mV.
     - Minor
     - The static bench reads every cell's unit drain and prints the least
       margin.
     - ``unit_vds_margin_v`` of the static bench, and ``make sweeps`` at
       ff, 1.98 V, -40 C.
   * - The sizing script no longer gives the sizes in the netlists, and it
       splits the clock load evenly where ``ckn`` carries about twice the
       gate of ``ckp``.
     - Minor
     - The sizing script follows the netlists and prints the two clock
       loads apart.
     - ``make sizing``.
   * - The ``cs_capacitance`` row reads the common-source net with the
       cascodes' sources at AC ground, while the kick follows the
       capacitance with them free.
     - Minor
     - The row says which quantity it reads, and the README prints the
       effective ratio beside it.
     - ``cs_node`` prints both ratios; the kick rows hold the effect.
   * - The feedthrough figure was tested only against bounds, the
       capacitance tests skipped without ngspice, and the model's cell fit
       clamped a negative output conductance to zero.
     - Minor
     - A known-value feedthrough test on rising and falling steps in both
       signs, a failure in place of the skip, and a refusal in place of
       the clamp.
     - tests/test_step.py, tests/test_cs_node.py and tests/test_model.py.
   * - The datasheet's pictures carried the absolute path of the sign-off
       folder, and the typical spectrum had no generator.
     - Minor
     - The generator names the run relative to the project, and every
       picture in doc/ has a make target.
     - tests/test_datasheet.py, ``make datasheet`` and ``make spectrum``.
   * - The clock kick was to be balanced on a latch that is not drawn. Each
       femtofarad of stray coupling from ``nhold``, ``ntrack`` or the hold
       clock into a slave output moves the kick by 0.3 to 0.4 LSB, and about
       0.6 fF takes it to 0.5 LSB, where settling jumps from 0.3 ns to about
       8 ns.
     - Serious
     - The four latch weights are drawn with the return-to-zero device, and
       every whole-DAC bench simulates them extracted.
     - ``latch_settling`` and ``latch_clock_kick`` in signoff/latch.toml,
       the ``latch_coupling`` row (0.3 fF), and ``clock_kick`` at every
       corner.
   * - The latch and clock-buffer loads could not be drawn, because
       res_high_po comes at 0.35, 0.69, 1.41, 2.85 and 5.73 um only and
       Magic's DRC checks only the minimum.
     - Serious
     - Every load is re-sized at a kit width with its length set for the
       same resistance (1.41, 0.69, 0.69 and 0.35 um in the latches, 5.73 um
       in the clock buffer).
     - The latch's LVS, and the latch bench at every corner.
   * - The unary switch gates carry about 1 kohm of poly that no simulation
       sees, about 11 ps of extra delay against the binary fingers.
     - Serious
     - Every switch gate is contacted at both ends, and the latch bench
       loads each slave with the drawn switch fingers.
     - The hand calculation in doc/core_layout.rst, and ``latch_skew``.
   * - The edges line up at the slave outputs but not at the output: the
       binary cells' output currents come 7 to 26 ps after the unary ones.
     - Serious
     - The ``cell_timing`` bench reads every cell's output-current delay
       in both directions at every corner, with the switch gates' RC added
       by hand.
     - The ``cell_skew`` row (10 ps).
   * - The datasheet gave settling of 0.25 to 0.48 ns, which slow_hot's
       0.63 ns fails, and the README's bias overshoot named no events.
     - Minor
     - Both give the sign-off figures and the bias bench's two events.
     - The ``settling`` and ``bias_*_overshoot`` rows.
