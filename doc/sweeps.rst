Recorded sweeps
===============

Two runs are too long for CI and are make targets. Their results are kept
here, failures too. Every figure is from the schematic.

ff, 1.98 V, -40 C, res low
--------------------------

``make sweep-fast-cold`` runs every bench at the fast_hot corner with the
temperature set to -40 C, where res_high_po is lowest and the CML swings are
smallest.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - full_scale_ma
     - 3.997
     - 3.8 to 4.2
   * - inl_lsb, dnl_lsb (no mismatch)
     - 0.001, 0.001
     - 0.5, 0.3
   * - unit_vds_margin_v
     - 0.094
     - 0.1 in the plan, missed
   * - settle_ns
     - 0.24
     - 1.5
   * - sfdr_dbc
     - 45.73
     - 40
   * - power_mw
     - 9.47
     - 12 (stated at typical)
   * - max_error_lsb (function)
     - 0.016
     - 0.5
   * - skew_ps, tau_ps, swing_v (latch)
     - 6.8, 43.1, 0.394
     - 10, 45, 0.33

The unit sources' drain margin is 6 mV short of the plan's 0.1 V at this
corner and meets it at the four locked corners (0.12 V to 0.16 V).

20 draws at fast_hot
--------------------

``make sweep-static-fast-hot`` runs the static bench over the 20 fixed-seed
mismatch draws at fast_hot. Worst INL is 0.112 LSB (draw 13) and worst DNL
0.143 LSB (draw 5), against 0.5 LSB and 0.3 LSB.

With the first latch, whose track pair also had a keep-alive sink, the same
run gave 1.28 LSB of INL and DNL, and 15 of the 20 draws missed 0.3 LSB of
DNL. doc/design_notes.rst has the cause and the fix.
