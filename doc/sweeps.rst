Recorded sweeps
===============

Three runs are too long for CI and are make targets. Their results are kept
here, failures too. Each section names its netlist.

Every result below was taken with the latches from their schematic, before
they were re-sized at the kit's resistor widths, given the return-to-zero
device and drawn. None of the three targets has been run again with the
drawn latches, so the figures below do not describe this version.

ff, 1.98 V, -40 C, res low
--------------------------

``make sweep-fast-cold`` runs every bench at the fast_hot corner with the
temperature set to -40 C, where res_high_po is lowest and the CML swings are
smallest. The core is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - full_scale_ma
     - 4.012
     - 3.8 to 4.2
   * - inl_lsb, dnl_lsb (no mismatch)
     - 0.020, 0.015
     - 0.5, 0.3
   * - unit_vds_margin_v
     - 0.111
     - 0.1 in the plan
   * - settle_ns
     - 0.27
     - 1.5
   * - clock_kick_lsb, feedthrough_lsb
     - 0.17, 0.18
     - 0.4, 0.5
   * - sfdr_dbc
     - 45.73
     - 40
   * - power_mw
     - 10.08
     - 12 (stated at typical)
   * - max_error_lsb (function)
     - 0.021
     - 0.5
   * - skew_ps, tau_ps, swing_v (latch)
     - 8.6, 53.6, 0.392
     - 10, 45, 0.33 in the plan

The latch skew is largest here, 8.6 ps against the row's 10 ps, and the
slave's time constant is smallest.

20 draws at fast_hot
--------------------

``make sweep-static-fast-hot`` runs the static bench over the 20 fixed-seed
mismatch draws at fast_hot, with the core extracted. Worst INL is 0.125 LSB
(draw 17) and worst DNL 0.110 LSB (draw 19), against 0.5 LSB and 0.3 LSB.
Full scale runs from 3.967 mA to 4.063 mA (-0.8 % to +1.6 %), and the unit
drain stays 0.120 V to 0.185 V above its vdsat.

With the first latch, whose track pair also had a keep-alive sink, the same
run gave 1.28 LSB of INL and DNL on the schematic, and 15 of the 20 draws
missed 0.3 LSB of DNL. doc/design_notes.rst has the cause and the fix.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at the four corners
that pair a transistor corner with the supply, temperature or passives that
the locked corners do not pair it with. The core is extracted and the other
blocks are schematics. Nothing failed at any crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.98 V, res high
     - ff, 85 C, 1.62 V, res low
     - ss, 85 C, 1.62 V, res low
     - ff, 85 C, 1.98 V, res high
     - Limit
   * - full_scale_ma (static)
     - 4.008
     - 3.992
     - 3.983
     - 4.025
     - 3.8 to 4.2
   * - inl_lsb, dnl_lsb (static, no mismatch)
     - 0.015, 0.017
     - 0.029, 0.022
     - 0.061, 0.051
     - 0.019, 0.013
     - 0.5, 0.3
   * - unit_vds_margin_v (static)
     - 0.175
     - 0.133
     - 0.209
     - 0.151
     - 0.1 in the plan
   * - settle_ns (step)
     - 0.38
     - 0.26
     - 0.39
     - 0.40
     - 1.5
   * - clock_kick_lsb (step)
     - 0.26
     - 0.10
     - 0.14
     - 0.21
     - 0.4 extracted, 0.3 on the schematic
   * - feedthrough_lsb (step)
     - 0.27
     - 0.28
     - 0.44
     - 0.21
     - 0.5
   * - cs_min_v, cascode_vds_min_v (step)
     - 0.90, 0.56
     - 0.77, 0.41
     - 0.66, 0.21
     - 1.04, 0.65
     - 0.55, 0.15 in the plan
   * - skew_ps, tau_ps, swing_v (latch)
     - 4.6, 68.1, 0.485
     - 6.3, 61.7, 0.386
     - 3.3, 63.8, 0.340
     - 5.7, 77.2, 0.561
     - 10, 45 (stretch), 0.33 in the plan
   * - worst settling of vbn, vbp, vtail (bias, us)
     - 0.48
     - 0.46
     - 0.43
     - 0.57
     - 2
   * - worst overshoot of vbn, vbp, vtail (bias, %)
     - 0.04, 2.60, 0.15
     - 1.68, 2.56, 0.49
     - 2.34, 2.18, 0.67
     - 0.51, 4.53, 0.32
     - 5, 10, 5

The same run on the schematic core, ``make crossed``'s second part, holds the
step bench to the schematic kick budget of 0.3 LSB at all eight corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - clock_kick_lsb
     - feedthrough_lsb
     - settle_ns
   * - typical
     - 0.16
     - 0.18
     - 0.33
   * - slow_cold
     - 0.22
     - 0.23
     - 0.36
   * - slow_hot
     - 0.16
     - 0.26
     - 0.42
   * - fast_hot
     - 0.13
     - 0.23
     - 0.23
   * - ss, -40 C, 1.98 V, res high
     - 0.25
     - 0.25
     - 0.34
   * - ff, 85 C, 1.62 V, res low
     - 0.11
     - 0.27
     - 0.24
   * - ss, 85 C, 1.62 V, res low
     - 0.15
     - 0.43
     - 0.35
   * - ff, 85 C, 1.98 V, res high
     - 0.19
     - 0.20
     - 0.36

Before the kick was neutralised, the first schematic kicked by 0.54 LSB at
ss, -40 C, 1.98 V (8.06 ns of settling) and fed the next code through by
0.70 LSB at ss, 85 C, 1.62 V with low resistors. doc/design_notes.rst has the
variants that were tried.

Unit drain margin over the ten cells
------------------------------------

The static bench now prints the least unit drain margin over all ten cells,
where the sections above read cell 0 alone, and every whole-DAC bench now
starts from the running state, steps at its own limit and uses KLU
(doc/design_notes.rst). The sections above were not run again with this
version. Two static runs at ff, 1.98 V, -40 C were made with the ten-cell
reading, before the running-state start, KLU and the 100 ps step limit
(``signoff sim signoff/slicesteer.toml static --corner fast_hot --at
temp=-40``, extracted core):

.. list-table::
   :header-rows: 1

   * - Run
     - Least margin over the ten cells
     - Budget
   * - no mismatch
     - 0.103 V
     - 0.1 V
   * - 20 fixed-seed draws
     - 0.072 V to 0.107 V, below 0.1 V in 16 draws
     - 0.1 V

The budget is missed with mismatch at this corner. doc/design_notes.rst has
the cause and the trial with four times the local bias area.
