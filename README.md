# slicesteer

slicesteer is a 6-bit, 500 MS/s current-steering transmit DAC for the I branch of a UWB baseband on SKY130. It steers up to 4 mA differential into 25 ohm to the supply and 1 pF on each output, runs from 1.8 V ±10 % over -40 °C to 85 °C, and takes its clock and a 50 µA reference from outside.

The code is split into three unary MSBs (seven cells of eight units) and three binary LSBs (cells of 4, 2 and 1 unit), 63 units of 63.49 µA. Each cell has its own nfet_01v8 unit sources, one instance per unit, under a cascode that is biased by a replica stack inside the cell. The replica tracks the unit source's vdsat, so the sources stay saturated at every corner and a switching neighbour cannot pull the cascode bias through a shared line. An nfet_01v8_lvt switch pair steers the cell's current into `outp` or `outn`, and its sources share their diffusion with the cascode's drain, so the common-source node stays small. Every cell is retimed by a CML master-slave pair whose slave is scaled to the cell's weight under an equal time-constant rule, so all ten edges line up, and whose outputs are neutralised against the clock transfer, so a clock edge barely moves the held output. The core is drawn by a gdstk script and every whole-DAC bench simulates its extracted netlist.

```
             code[5:0], test, load, sdi, clk, rst_n
                        |
   +--------------------v------------------------------------------+
   | slicesteer_logic (sky130_fd_sc_hd, 500 MHz)                   |
   |  code -> decoder -> register ---------------+                 |
   |  self-test memory, 64 x 6 bits in a ring    |                 |
   |  (serial load on sdi, read-back on sdo)     v                 |
   |    head word -> decoder -> register -> AND-OR mux -> register |
   |                        -> true and complement registers       |
   +--------------------+------------------------------------------+
                        | d[9:0], db[9:0] (CMOS, 50 ohm, 100 ps edges)
 clkp/clkn -> clock buffer -> 10 CML master-slave retimers
                              (masters x1, slaves x8 seven times, x4, x2, x1)
                                  | sp[9:0], sn[9:0] (0.4 V CML)
 iref -> bias -- vbn, vbp -> core (drawn): 63 unit sources in common centroid with a
                             dummy ring; in every cell a cascode with its own replica
                             bias and a switch pair
                                  |
                              outp, outn -> 25 ohm to vdd, 1 pF each
```

| block | file | ports |
|---|---|---|
| slicesteer_bias | circuits/bias.spice | iref vbn vbp vtail vdd vss |
| slicesteer_clock_buffer | circuits/clock_buffer.spice | inp inn outp outn vtail vdd vss |
| slicesteer_latch8, 4, 2, 1 | circuits/latch.spice, layout/latch.py | dp dn ckp ckn qp qn rz vtail vdd vss |
| slicesteer_cell | circuits/cell.spice | src cs sp sn outp outn vbp vdd vss, parameters `weight` and `finger` (strip width) |
| slicesteer_core | circuits/core.spice, layout/core.py | sp0..sp9 sn0..sn9 outp outn vbn vbp vdd vss |
| slicesteer_dac | circuits/dac.spice | d0..d9 db0..db9 clkp clkn rz iref outp outn vdd vss |
| slicesteer_logic | rtl/slicesteer_logic.sv | clk rst_n code[5:0] test load sdi sdo d[9:0] db[9:0] |

Cells 0 to 6 are the unary MSBs, cell 7 is code bit 2, cell 8 bit 1 and cell 9 bit 0. A high `d` steers the cell's current into `outp`. The slaves are slicesteer_latch8 (cells 0 to 6), slicesteer_latch4, slicesteer_latch2 and slicesteer_latch1, and the ten masters are slicesteer_latch1 with `rz` tied low. With `rz` high the DAC returns to zero: each slave releases both outputs while the clock is low, so every cell splits its current equally between `outp` and `outn` for the second half of each period.

## Results

Every figure below comes from the clean-clone CI run of commit fd03a46 on 2026-12-21, whose sources are those of this version, on 8 cores, at all four locked corners: typical (tt, 1.8 V, 27 °C), slow_cold (ss, 1.62 V, -40 °C, res and cap high), slow_hot (ss, 1.62 V, 85 °C, res and cap high) and fast_hot (ff, 1.98 V, 85 °C, res and cap low). The core and the four latch weights are simulated from their extracted layouts (capacitance only) and the bias and clock buffer from their schematics. The model rows come from the real-number model, whose cell figures are simulated in the same run with the extracted core and latches, and the logic rows from the RTL in Icarus and from the routed logic. The output noise row is an estimate from .noise of the bias and core held at code 32 and at code 63, because ngspice has no periodic noise analysis. A full-scale sine sees the mean of the two noise powers, because the noise that every unit shares scales with the output amplitude. The core and latch configurations end SIGNOFF PASS. The whole DAC's configuration ends SIGNOFF OPEN: every row of the specification is met, and three of the project's own rows are missed and stand in `signoff/pending` with their best figures (`rz_zero`, `rz_mode_change` and `error_spur_agreement`); the stretch row latch_tau is printed as missed.

| figure | row | limit | typical | slow_cold | slow_hot | fast_hot | netlist |
|---|---|---|---|---|---|---|---|
| worst \|INL\|, 20 mismatch draws (LSB) | inl | ≤ 0.5 | 0.137 (draw 12) |  |  |  | extracted |
| worst \|DNL\|, 20 mismatch draws (LSB) | dnl | ≤ 0.3 | 0.128 (draw 11) |  |  |  | extracted |
| full-scale current (mA) | full_scale | 3.8 to 4.2 | 4.002 | 3.991 | 4.002 | 4.015 | extracted |
| full scale over the 20 draws (mA) | full_scale_spread (project) | 3.9 to 4.1 | 3.953 to 4.054 |  |  |  | extracted |
| full-scale settling to 0.5 LSB (ns) | settling | ≤ 1.5 | 0.50 | 0.54 | 0.63 | 0.43 | extracted |
| clock kick on the settled full-scale output (LSB) | clock_kick (project) | ≤ 0.4 | 0.17 | 0.23 | 0.16 | 0.13 | extracted |
| move of the held output before its retiming edge (LSB) | feedthrough (project) | ≤ 0.5 | 0.16 | 0.21 | 0.23 | 0.20 | extracted |
| SFDR, 27/128 with the logic in the loop (dBc) | sfdr | ≥ 40 | 45.74 | 45.74 | 45.76 | 45.73 | extracted |
| gain drift of the 27/128 record, first to last quarter (%) | gain_drift (project) | -0.05 to 0.05 | +0.0033 | +0.0049 | +0.0127 | +0.0022 | extracted |
| power less signal, logic and reference (mW) | power | ≤ 12 | 9.54 |  |  |  | extracted |
| ramp replayed from the self-test memory (LSB) | function_typical | ≤ 0.25 | 0.018 |  |  |  | extracted |
| ramp replayed from the self-test memory (LSB) | function | ≤ 0.5 | 0.018 | 0.009 | 0.011 | 0.023 | extracted |
| masters' setup margin, logic on its slowest arc (ns) | setup_margin (project) | ≥ 0.15 | 1.21 | 0.44 | 0.55 | 1.46 | extracted |
| masters' hold margin, logic on its fastest arc (ns) | hold_margin (project) | ≥ 0.15 | 0.63 | 1.18 | 1.21 | 0.46 | extracted |
| skew between the ten slaves, each with its switch pair and gate lines (ps) | latch_skew (project) | ≤ 10 | 4.2 | 3.6 | 3.5 | 4.6 | extracted latches |
| largest slave time constant (ps) | latch_tau (project, stretch) | ≤ 45 | 102.1 | 109.6 | 120.1 | 94.6 | extracted latches, missed |
| spread of the cells' output-current delays, gate RC added by hand (ps) | cell_skew (project) | ≤ 10 | 3.2 | 2.5 | 2.0 | 4.9 | extracted |
| zero halves of a ramp in return-to-zero mode (LSB) | rz_zero (project) | ≤ 0.5 | 0.63 |  |  |  | extracted, missed, pending |
| periods after four changes of `rz` (LSB) | rz_mode_change (project) | ≤ 0.5 | 0.63 |  |  |  | extracted, missed, pending |
| settling of vbn, vbp, vtail after the reference edge (µs) | bias_*_settling (project) | ≤ 2 | 0.48, 0.18, 0.20 | 0.48, 0.15, 0.18 |  | 0.46, 0.20, 0.22 | extracted |
| overshoot of vbn, vbp, vtail after a 1 µs supply ramp and a 10 ns reference edge (%) | bias_*_overshoot (project) | ≤ 5, 10, 5 | 0.7, 8.9, 0.3 | 0.0, 9.5, 1.3 |  | 0.7, 7.3, 0.4 | extracted |
| output noise against a full-scale sine, estimate (dB) | noise_snr (project) | ≥ 58 | 67.6 | 68.1 | 67.8 | 67.2 | extracted core, .noise |
| worst SFDR of 881 tones from 0.02 to 0.45 fs, worst of 20 draws (dBc) | sfdr_sweep | ≥ 38 | 48.17 (draw 20, 223 MHz) |  |  |  | model |
| the same sweep against the stretch goal (dBc) | sfdr_sweep_stretch (stretch) | ≥ 45 | 48.17 |  |  |  | model |
| two tones near 100 MHz, each half of full scale, worst IM3 (dBc) | im3_stretch (stretch) | ≤ -45 | -64.44 |  |  |  | model |
| the same sweep at typical without mismatch (dBc) | sfdr_sweep_typical (project) | ≥ 38 | 48.28 | | | | model |
| SFDR of the model less that of the DAC, 27/128 (dB) | model_agreement | ≤ 3 | 0.007 | | | | model and extracted |
| largest error spur of the model less that of the DAC, 27/128 (dB) | error_spur_agreement (project) | ≤ 3 | 4.76 | | | | model and extracted, missed, pending |
| mismatches of the self-checking logic bench | logic_bench | 0 | 0 | | | | RTL |
| outputs X or Z after reset | logic_reset | 0 | 0 | | | | RTL |
| worst setup slack at 500 MHz, 5 % derate (ns) | flow_setup | ≥ 0 | 0.094 |  |  |  | routed logic |
| worst hold slack, 5 % derate (ns) | flow_hold | ≥ 0 | 0.134 |  |  |  | routed logic |
| violations left by the detailed router | flow_route | 0 | 0 | | | | routed logic |

The ideal 6-bit sine at 27/128, held for a whole period, gives 45.73 dBc, so the transistor SFDR is at the quantisation limit. The 20-draw static run at typical gives worst INL from 0.05 to 0.14 LSB and worst DNL from 0.03 to 0.13 LSB over the draws. The model's sweep gives 48.17 dBc to 48.38 dBc over the 20 draws, always at a tone near 223 MHz, and its two-tone IM3 lies between -57.1 dBc and -72.7 dBc over the draws (-64.4 dBc without mismatch). The agreement bench gives 45.73 dBc for the model and 45.74 dBc for the extracted DAC. The largest error spur (the output less the ideal staircase) is -71.62 dBc in the model and -66.86 dBc in the DAC, both at bin 47, 4.76 dB apart against the row's 3 dB. With the cells' output edges lined up, the model no longer carries all of the DAC's own distortion (doc/design_notes.rst, Model against the lined-up DAC). The routed logic is timed at ss_n40C_1v60 (setup 0.094 ns, hold 0.174 ns), ss_100C_1v60 (0.265 ns, 0.176 ns) and ff_n40C_1v95 (0.248 ns, 0.134 ns); it has 641 cells, 468 of them registers.

The drawn core has its own configuration, `signoff/core.toml`, which ends SIGNOFF PASS: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match (170 devices after parallel merging), and the rows below on the extracted core. Its `core_step` bench is the whole DAC's full-scale step with the core extracted, clock running.

| figure | row | limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| full-scale settling to 0.5 LSB (ns) | core_settling | ≤ 1.5 | 0.42 | 0.46 | 0.54 | 0.37 |
| clock kick (LSB) | core_clock_kick (project) | ≤ 0.4 | 0.17 | 0.24 | 0.16 | 0.13 |
| common-source net, extracted over schematic | cs_capacitance (project) | ≤ 1.1 | 1.085 | 1.078 | 1.074 | 1.092 |

The four drawn latch weights have their own configuration, `signoff/latch.toml`, which ends SIGNOFF PASS: zero errors in both DRC decks, an LVS match for each weight, the locked row latch_settling and the project's rows below. Its `latch_step` bench is the whole DAC's full-scale step with the four latches extracted and the other blocks from their schematics, clock running, and `latch_coupling` reads every capacitor from `nhold`, `ntrack` and `ckn` into `qp` and `qn` in the extracted netlists.

| figure | row | limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| full-scale settling to 0.5 LSB (ns) | latch_settling | ≤ 1.5 | 0.43 | 0.46 | 0.54 | 0.38 |
| clock kick (LSB) | latch_clock_kick (project) | ≤ 0.4 | 0.13 | 0.17 | 0.14 | 0.15 |
| largest coupling into an output, extracted less schematic (fF) | latch_coupling (project) | ≤ 0.3 | 0.274 | | | |

The cs_capacitance row reads each cell's common-source net on its own, with the cascodes' sources at AC ground. With the sources free, the wiring of the trunks reaches the net through the cascode and the ratio is 1.17 to 1.21 (below), and the clock-kick rows hold that effect on the output.

Figures that the benches print beside the rows (the slicesteer run above):

| figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| masters' hold margin, tone run, slowest arc (ns) | 0.79 | 1.56 | 1.45 | 0.54 |
| masters' setup margin, function run, fastest arc (ns) | 1.37 | 0.82 | 0.79 | 1.54 |
| smallest common-source node in a step (V) | 0.80 | 0.54 | 0.58 | 1.08 |
| smallest cascode drain-source voltage in a step (V) | 0.45 | 0.24 | 0.16 | 0.70 |
| least unit source drain above its vdsat over the ten cells, static run (V) | 0.148 | 0.138 | 0.180 | 0.143 |
| common-source net with the cascodes' sources free, extracted over schematic (core run) | 1.180 | 1.174 | 1.206 | 1.191 |

The common-source node is sized to stay above 0.55 V at slow_cold. With the latches extracted it dips to 0.54 V for a moment in the full-scale step at slow_cold, a budget missed by 10 mV that no row holds; settling and the clock kick there are met with margin.

The unit drain is sized to stay 0.1 V above its vdsat. That budget is missed with mismatch at ff, 1.98 V, -40 °C: the least margin of the ten cells is 0.103 V without mismatch and 0.072 V to 0.107 V over 20 draws, below 0.1 V in 16 of them (doc/sweeps.rst). Four times the local bias area did not bring it back (doc/design_notes.rst), so it stays open.

At typical the DAC's own supply draws 5.30 mA (tone run). The latch bench, which feeds each group from its own supply, gives 2.33 mA for the ten slaves, 1.03 mA for the ten masters and 1.48 mA for the clock buffer, which leaves about 0.46 mA for the bias and local cascode bias. The output spectrum of the typical tone run is below; `make spectrum` writes it again.

![Output spectrum, 27/128 at typical, extracted core](doc/spectrum_typical.png)

The drawn core is below; doc/core_layout.rst has its floorplan and placement map.

![The core's layout](doc/core_layout.png)

The four drawn latch weights are below, slicesteer_latch8 to slicesteer_latch1 from the left. Each has its matched res_high_po loads with a dummy on either side at the top, the hold and track pairs drawn as ABBA below them, the clock pair, the tail and, at the bottom, the pfet mode device and its inverter in one n-well. The outputs leave at the top edge and the inputs, clock, `rz` and `vtail` at the bottom edge.

![The latches' layout](doc/latch_layout.png)

## Running it

You need ngspice 45, Icarus Verilog, Magic, netgen, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with numpy, scipy, pytest, matplotlib and gdstk, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the list of open items in `signoff/pending`.

To run the whole DAC at typical with its logic, print the tone figures and write the output spectrum to `build/spectrum.png`:

```
make dac
```

To run the tests (pytest on the measurement code and the logic, then `signoff run` on every configuration in `signoff/`):

```
make test
```

Other targets: `make tables` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables under `build/tables`, `make sizing` prints every block's sizes from those tables and the budgets, `make rtl` builds the co-simulation images of the logic, `make layout` draws the core into `build/gds/slicesteer_core.gds` and the four latch weights into `build/gds/slicesteer_latch8.gds` to `slicesteer_latch1.gds`, and `make picture` redraws doc/core_layout.png and doc/latch_layout.png from them. `make spectrum` writes doc/spectrum_typical.png from the tone bench at typical, and `make datasheet` redraws the datasheet's plots (doc/datasheet_*.png) from the last sign-off run in `build/signoff/slicesteer`, so run `make signoff` first; the pictures name that run by its path within the project. `make ledger` prints the runs, the longest run and the core-minutes of every bench of the last sign-off run. `make test` and `make dac` install the Python packages that they use (numpy, scipy, matplotlib, pytest and gdstk) and draw the core and the latches first, because signoff builds nothing. To run one bench at one corner while you work, use `signoff sim signoff/slicesteer.toml BENCH --corner typical --samples 0`, and add `--schematic` to simulate the schematics of the core and the latches instead of their layouts.

## Benches

| bench | configuration | deck or command | figures |
|---|---|---|---|
| static | slicesteer | benches/static.sp | inl_lsb, dnl_lsb, full_scale_ma, unit_vds_margin_v (least of the ten cells) |
| step | slicesteer | benches/step.sp | settle_ns, clock_kick_lsb, feedthrough_lsb, cs_min_v, cascode_vds_min_v |
| tone | slicesteer | benches/tone.sp | sfdr_dbc, carrier_dbfs, gain_drift_pct, offset_drift_mv, power_mw, logic_delay_ns, setup_margin_ns, hold_margin_ns |
| function | slicesteer | benches/function.sp | max_error_lsb, logic_delay_ns, setup_margin_ns, hold_margin_ns |
| latch | slicesteer | benches/latch.sp | tau_ps, skew_ps, swing_v, supply current of each latch group (slave_ma, master_ma, clock_buffer_ma) |
| bias | slicesteer | benches/bias.sp | settling and overshoot of vbn, vbp and vtail after a 1 µs supply ramp and a 10 ns reference edge |
| core_step | core | benches/step.sp | as step, with the core extracted |
| latch_step | latch | benches/step.sp | as step, with the four latch weights extracted |
| latch_coupling | latch | `python3 -m slicesteer.latch_coupling` | coupling_ff, imbalance_ff |
| rz | slicesteer | benches/rz.sp | zero_lsb, mode_change_lsb, lsb_mv, rz_gain |
| cell_timing | slicesteer | `python3 -m slicesteer.cell_timing` | skew_with_gates_ps, skew_ps, rise_skew_ps, fall_skew_ps, unary_delay_ps, binary_late_ps, gate_skew_ps |
| cs_node | core | `python3 -m slicesteer.cs_node` | cs_cap_ratio, cs_cap_effective_ratio, cs_cap_weight8_ff |
| noise | slicesteer | benches/noise.sp | noise_density_nv, noise_rms_uv, snr_db, load_noise_uv, poly_noise_uv, transistor_noise_uv, and the same at code 32 (mid_) and code 63 (full_) |
| model | slicesteer | `python3 -m slicesteer.model_bench` | sweep_sfdr_dbc, sweep_worst_mhz, im3_dbc |
| agreement | slicesteer | `python3 -m slicesteer.agreement` | sfdr_gap_db, model_sfdr_dbc, circuit_sfdr_dbc, error_spur_model_dbc, error_spur_circuit_dbc, error_spur_gap_db |
| logic | slicesteer | `python3 -m slicesteer.logic_bench` | failures, unknown_outputs |
| flow | slicesteer | `bash flow/run.sh` | setup_slack_ns, hold_slack_ns, route_violations |

Every bench drives the DAC through 50 ohm with 100 ps edges, loads the outputs with 25 ohm and 1 pF, and feeds the reference and the loads from their own supplies, so `power_mw` is the DAC's own supply. Every bench of the whole DAC starts with the clock high and each master set to code 0 by an `.ic` line, so its operating point has every switch pair fully steered, as in operation (a balanced start left `vbn` settling through its filter for about 100 ns). tone and function run the logic in Icarus through d_cosim. The logic's delay is the routed clock-to-output at the Liberty corner of the bench's supply and temperature (benches/logic_delays.inc, written by `python3 -m slicesteer.logic_delays write` from the flow's timing logs), less the 50 ps that the bridges' ramps take to reach half of vdd. tone takes the slowest arc, which sets the masters' setup margin, and function the fastest, which sets their hold margin, and the flow bench fails when a routed run leaves those delays. The tone bench also fits the settled level of each period against its code over the first and the last 32 periods, as offset + LSB x code, and prints the change of the LSB (`gain_drift_pct`) and of the offset (`offset_drift_mv`). The step bench reads the clock kick from half a period after each retiming edge to the next data change, and the feedthrough in the period before each retiming edge. cs_node holds the switches still and reads each cell's common-source capacitance as the imaginary part of its admittance at 1 GHz, in the extracted core and in the schematic, with the cascodes' sources at AC ground (the node's own capacitance) and free (what the source wiring adds through the cascode).

The rz bench plays the 64-code ramp, one code a period, and raises `rz` in a clock-high half, lowers it in a clock-low half, raises it in a clock-low half and lowers it in a clock-high half, so that one stretch holds more than a whole ramp in return-to-zero mode. Its post reads the last tenth of each half period, fits each mode's levels against the code and prints the worst zero half (`zero_lsb`) and the worst period after a change (`mode_change_lsb`). cell_timing simulates the whole DAC with both outputs held 50 mV below the supply, as the model bench does, switches each cell on and off alone, and prints the delay from the retiming edge to the 50 % point of each cell's current step. The switch gates' poly RC, which no simulation carries, is added to each cell's delays from the hand calculation in doc/core_layout.rst. latch_coupling reads the explicit capacitors from `nhold`, `ntrack` and `ckn` into `qp` and `qn` of each latch weight in the extracted and the schematic netlists and prints the largest difference.

Three longer runs are make targets, and their results are in doc/sweeps.rst. `make sweeps` runs every bench at ff, 1.98 V, -40 °C with res low and the 20-draw static run at fast_hot. `make crossed` runs the latch, bias, step and static benches at the four crossed corners of `sweeps/crossed.toml` (ss at -40 °C and 1.98 V, ff at 85 °C and 1.62 V, ss with res and cap low, ff with res and cap high), and the step bench on the schematic at all eight corners against the schematic kick budget of 0.3 LSB.

## Run-time ledger

CI must finish within 30 minutes on 8 cores. The ledger below holds the sign-off's simulations at 200 core-minutes or less, with no run over 12 minutes, and every new bench is entered here before it is built. It is the output of `make ledger` after the CI run named under Results: for every bench and planted fault, its runs, the wall-clock minutes of its longest run and the core-minutes of all its runs, with eight runs at a time. The flow script and the agreement bench count two cores each, and the DRC, LVS, extraction and layout faults of the core and the latches add about a minute.

| configuration | fault | bench | runs | longest run (min) | core-minutes |
|---|---|---|---|---|---|
| core | - | core_step | 4 | 1.0 | 3.4 |
| core | - | cs_node | 4 | 0.2 | 0.5 |
| latch | - | latch_coupling | 4 | 0.0 | 0.0 |
| latch | - | latch_step | 4 | 1.2 | 4.2 |
| slicesteer | - | agreement | 1 | 5.1 | 10.1 |
| slicesteer | - | bias | 3 | 1.1 | 3.2 |
| slicesteer | - | cell_timing | 4 | 1.0 | 3.9 |
| slicesteer | - | flow | 1 | 2.5 | 4.9 |
| slicesteer | - | function | 4 | 7.9 | 30.4 |
| slicesteer | - | latch | 4 | 1.0 | 3.8 |
| slicesteer | - | logic | 1 | 0.1 | 0.1 |
| slicesteer | - | model | 21 | 3.0 | 47.1 |
| slicesteer | - | noise | 4 | 0.1 | 0.2 |
| slicesteer | - | rz | 1 | 2.7 | 2.7 |
| slicesteer | - | static | 24 | 1.2 | 25.2 |
| slicesteer | - | step | 4 | 1.2 | 4.6 |
| slicesteer | - | tone | 4 | 3.0 | 11.7 |
| slicesteer | logic_tail_wraps_behind_head | logic | 1 | 0.1 | 0.1 |
| slicesteer | unary_switch_gates_swapped | model | 1 | 1.8 | 1.8 |
| slicesteer | weight1_slave_crossed | function | 1 | 6.5 | 6.5 |
| total | | | 95 | 7.9 | 164.4 |

The whole `.ci/run` took 25.7 minutes on the clean clone (152.9 minutes of CPU): 64 s of pytest beside the sign-off, 19.1 minutes for the whole DAC's spec check and 6.6 minutes for its three planted faults, beside which the core's and the latches' configurations ran. An earlier clean-clone run of this version, with the rz bench at 50 ps, took 23.5 minutes and 150.0 core-minutes. The drawn latches added `latch_step`, `latch_coupling` and the latch's layout fault in signoff/latch.toml, and `cell_timing` and `rz` in the whole DAC's configuration, about 11 core-minutes in all. The static bench now holds each code for one period, so each of its runs simulates 141 ns instead of 270 ns, and the model's full-scale run adds about 18 s to each of its 21 runs. With the latches extracted, one run of each whole-DAC bench takes 1.3 to 1.6 times the CPU time of the same run with the latches' schematic (doc/design_notes.rst, Run time with the latches extracted). The previous version's clean-clone runs, with the latches from their schematic, took 30.0 to 31.7 minutes and 192.6 core-minutes in an earlier session. Run times vary from machine to machine, so the two totals do not measure the latches alone. Each bench's step limit is the largest that its figures need, shown by a run at half the step (doc/design_notes.rst). The rz bench steps at 25 ps: its worst zero half moved by 5 mLSB at 12.5 ps and was 13 mLSB low at 50 ps.

## Model

The real-number model, model/slicesteer_model.sv, runs in Icarus. Each cell's current steps with its own delay from the clock edge and its own first-order time constant, and adds its own glitch charge at each transition; both pass the pole of the 25 ohm load with 1 pF and the core's own output capacitance. Every cell that changes is delayed further in proportion to the period's output step. The settled level of each code includes every cell's output conductance against the 25 ohm loads. The model gives the mean of the differential output over each of eight equal parts of every period, and the project's spectrum code takes the SFDR from that record as it does from the transistor runs.

The model holds no fitted constant. Its bench (`python3 -m slicesteer.model_bench`) first simulates, at the bench's corner and mismatch draw, the whole DAC with the core extracted and both outputs held 50 mV below the supply, and switches each cell on and off alone. Each cell's currents come from the settled levels, and its delay, time constant and glitch charge from a fit of each transition; the glitch charge is what the first-order step leaves over. A second run makes the full-scale steps described below, and a third, static run of the bias and core gives each cell's output conductance and the core's output capacitance. The model then runs all 881 odd-bin tones from 0.02 to 0.45 of the sample rate in 4096 samples, and the two-tone test (bins 809 and 829 of 4096, about 98.8 MHz and 101.2 MHz, each half of full scale), in one Icarus process. A run takes 2.3 to 3.1 minutes with eight runs at a time: about 95 s of ngspice (KLU), 18 s of it in the full-scale run, and 55 s of Icarus.

The cells' own figures miss what happens when many cells switch at once. The transistors' transitions come later the larger the output step, partly because the switch drains move with the outputs and partly through what the cells share, and a delay that grows with the code step d gives an error in d|d|, which shows as a third harmonic. The full-scale run therefore turns every cell on at one edge and off at the next (code 0 to 63 and back) with the application load, 25 ohm to its own supply and 1 pF on each output, and reads each output's current in a 0 V source at the DAC's pin, so that the load's pole does not enter it. The centroid of each step (the integral over the period of the part of the step still to come) is compared with the centroid that the cells' own figures predict, each cell's delay and time constant less its glitch charge over its step, weighted by the cells' steps. The core's output capacitance lies between the switches and the pins and is already in the model's output pole, so 25 ohm times that capacitance is taken off the difference. What remains is the step delay of that direction (`step_delay` in the model's parameter file, rise then fall), about 5.7 ps for the rise and 2.1 ps for the fall at typical. The model delays every cell that changes by the step delay of the output's direction times the period's output step over the full-scale step, so unequal rise and fall figures also add an error in d² and a second harmonic. The bench prints both figures above its cell table.

The agreement bench (`python3 -m slicesteer.agreement`) runs the same cell figures through the model and, beside it on a second core, the transistor tone deck at 10 ps, with the extracted core, on 27/128 at typical, and prints the gap between the two SFDRs. Both sit at the 6-bit limit on that tone, where an ideal staircase would pass too, so it also takes each output's largest error spur, the output less the ideal staircase under a gain and a delay fitted at the carrier, and the row error_spur_agreement holds the gap between the two within 3 dB. That shows that the model carries the circuit's own distortion.

## Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and the named check must then fail.

| patch | configuration | slip | must fail |
|---|---|---|---|
| tests/faults/weight1_slave_crossed.patch | slicesteer | the weight-1 slave drives the core with its outputs crossed | function_typical |
| tests/faults/unary_switch_gates_swapped.patch | slicesteer | the core instance takes the switch gates of unary cell 3 crossed, so that cell steers into the wrong output; the model sees it only through the cell currents that it takes from the transistors | sfdr_sweep_typical, the sweep at typical without mismatch, so that the fault reruns one model run |
| tests/faults/logic_tail_wraps_behind_head.patch | slicesteer | the memory's tail takes the word behind the head, so each rotation drops the head word | logic_bench |
| tests/faults/core_unit_on_wrong_track.patch | core | the drain via of the weight-1 cell's only unit lands on the weight-2 cell's track (the GDS is drawn again in the copy) | lvs |
| tests/faults/latch_load_to_wrong_output.patch | latch | the lower end of the qp load is wired to the qn rail, so both loads pull up qn, the qp pin sits on the qn net and the qp drains have no load (the GDS is drawn again in the copy) | lvs |

## Documents

- doc/datasheet.rst: the user guide of the IP, with its pins, timing, the self-test memory, power, output noise and the results at every corner. `make datasheet` redraws its plots from the last sign-off run.
- doc/core_layout.rst: the core's floorplan, its placement map and the hand calculation of its ground drop.
- doc/design_review.rst: the faults found in the plan and in the first schematic, and the run that covers each.
- doc/design_notes.rst: the failures met while the design was built, with their causes and fixes.
- doc/sweeps.rst: the results of the runs that are too long for CI.
