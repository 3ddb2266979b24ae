# slicesteer

slicesteer is a 6-bit, 500 MS/s current-steering transmit DAC for the I branch of a UWB baseband on SKY130. It steers up to 4 mA differential into 25 ohm to the supply and 1 pF on each output, runs from 1.8 V ±10 % over -40 °C to 85 °C, and takes its clock and a 50 µA reference from outside.

The code is split into three unary MSBs (seven cells of eight units) and three binary LSBs (cells of 4, 2 and 1 unit), 63 units of 63.49 µA. Each cell has its own nfet_01v8 unit sources, one instance per unit, under a cascode that is biased by a replica stack inside the cell. The replica tracks the unit source's vdsat, so the sources stay saturated at every corner and a switching neighbour cannot pull the cascode bias through a shared line. An nfet_01v8_lvt switch pair steers the cell's current into `outp` or `outn`. Every cell is retimed by a CML master-slave pair whose slave is scaled to the cell's weight under an equal time-constant rule, so all ten edges line up.

```
             code[5:0], test, load, sdi, clk, rst_n
                        |
   +--------------------v-----------------------------------------+
   | slicesteer_logic (sky130_fd_sc_hd, 500 MHz)                   |
   |  input register -> register -> 3-to-7 thermometer decoder     |
   |  (LSBs delayed to match) -> true and complement registers     |
   +--------------------+-----------------------------------------+
                        | d[9:0], db[9:0] (CMOS, 50 ohm, 100 ps edges)
 clkp/clkn -> clock buffer -> 10 CML master-slave retimers
                              (masters x1, slaves x8 seven times, x4, x2, x1)
                                  | sp[9:0], sn[9:0] (0.4 V CML)
 iref -> bias -- vbn, vbp -> core: 63 unit sources and dummies; in every cell
                             a cascode with its own replica bias and a switch pair
                                  |
                              outp, outn -> 25 ohm to vdd, 1 pF each
```

| block | file | ports |
|---|---|---|
| slicesteer_bias | circuits/bias.spice | iref vbn vbp vtail vdd vss |
| slicesteer_clock_buffer | circuits/clock_buffer.spice | inp inn outp outn vtail vdd vss |
| slicesteer_latch | circuits/latch.spice | dp dn ckp ckn qp qn vtail vdd vss, parameter `weight` |
| slicesteer_cell | circuits/cell.spice | src sp sn outp outn vbp vdd vss, parameter `weight` |
| slicesteer_core | circuits/core.spice | sp0..sp9 sn0..sn9 outp outn vbn vbp vdd vss |
| slicesteer_dac | circuits/dac.spice | d0..d9 db0..db9 clkp clkn iref outp outn vdd vss |
| slicesteer_logic | rtl/slicesteer_logic.sv | clk rst_n code[5:0] test load sdi sdo d[9:0] db[9:0] |

Cells 0 to 6 are the unary MSBs, cell 7 is code bit 2, cell 8 bit 1 and cell 9 bit 0. A high `d` steers the cell's current into `outp`.

## Results

Every figure below comes from `signoff run signoff/slicesteer.toml` (the CI run of `make test`), with all four locked corners: typical (tt, 1.8 V, 27 °C), slow_cold (ss, 1.62 V, -40 °C, res and cap high), slow_hot (ss, 1.62 V, 85 °C, res and cap high) and fast_hot (ff, 1.98 V, 85 °C, res and cap low). Every circuit is still simulated from its schematic: the core has no layout yet, so the rows that the specification states on the extracted array (settling, SFDR) are schematic figures here. The model and the logic's own benches are not built yet, and their rows are open (see `signoff/pending`).

| figure | row | limit | typical | slow_cold | slow_hot | fast_hot | netlist |
|---|---|---|---|---|---|---|---|
| worst \|INL\|, 20 mismatch draws (LSB) | inl | ≤ 0.5 | 0.119 (worst draw) | | | | schematic |
| worst \|DNL\|, 20 mismatch draws (LSB) | dnl | ≤ 0.3 | 0.146 (worst draw) | | | | schematic |
| full-scale current (mA) | full_scale | 3.8 to 4.2 | 4.003 | 4.012 | 4.009 | 3.989 | schematic |
| full-scale settling to 0.5 LSB (ns) | settling | ≤ 1.5 | 0.31 | 0.34 | 0.39 | 0.28 | schematic |
| SFDR, 27/128 with the logic in the loop (dBc) | sfdr | ≥ 40 | 45.73 | 45.73 | 45.73 | 45.73 | schematic |
| power less signal, logic and reference (mW) | power | ≤ 12 | 8.40 | | | | schematic |
| ramp error through the logic (LSB) | function_typical | ≤ 0.25 | 0.017 | | | | schematic |
| ramp error through the logic (LSB) | function | ≤ 0.5 | 0.017 | 0.029 | 0.053 | 0.020 | schematic |
| skew between the ten slaves (ps) | latch_skew (project) | ≤ 10 | 4.0 | 3.1 | 2.0 | 5.1 | schematic |
| largest slave time constant (ps) | latch_tau (project, stretch) | ≤ 45 | 51.7 | 53.9 | 61.6 | 49.2 | schematic, missed |
| SFDR sweep, worst draw (dBc) | sfdr_sweep | ≥ 38 | open | | | | model, not built |
| model against the DAC (dB) | model_agreement | ≤ 3 | open | | | | model, not built |
| logic bench and reset test | logic_bench, logic_reset | 0 | open | | | | not built |
| slack and routing of the logic | flow_setup, flow_hold, flow_route | ≥ 0, 0 | open | | | | not built |

The ideal 6-bit sine at 27/128, held for a whole period, gives 45.73 dBc, so the transistor SFDR is at the quantisation limit. The 20-draw static run at typical gives worst INL from 0.04 to 0.12 LSB and worst DNL from 0.04 to 0.15 LSB over the draws.

Figures that the benches print beside the rows (same run):

| figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| masters' setup margin, data edge to sampling edge (ns) | 1.15 | 0.29 | 0.29 | 1.42 |
| masters' hold margin, sampling edge to data edge (ns) | 0.85 | 1.71 | 1.71 | 0.58 |
| smallest common-source node in a step (V) | 0.83 | 0.58 | 0.61 | 1.11 |
| smallest cascode drain-source voltage in a step (V) | 0.50 | 0.30 | 0.21 | 0.75 |
| unit source drain above its vdsat, static run (V) | 0.13 (0.12 worst draw) | 0.12 | 0.16 | 0.12 |

At typical the DAC's own supply splits into 2.37 mA for the ten slaves, 0.60 mA for the ten masters, 1.47 mA for the clock buffer and 0.23 mA for the bias and local cascode bias (tone run). The output spectrum of the typical tone run is below; `make dac` writes it again.

![Output spectrum, 27/128 at typical, schematic](doc/spectrum_typical.png)

## Running it

You need ngspice 45, Icarus Verilog, Python 3.11 with numpy, scipy, pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the list of open items in `signoff/pending`.

To run the whole DAC at typical with its logic, print the tone figures and write the output spectrum to `build/spectrum.png`:

```
make dac
```

To run the tests (pytest on the measurement code and the logic, then `signoff run` on every configuration in `signoff/`):

```
make test
```

Other targets: `make tables` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables under `build/tables`, `make sizing` prints every block's sizes from those tables and the budgets, and `make rtl` builds the co-simulation images of the logic. To run one bench at one corner while you work, use `signoff sim signoff/slicesteer.toml BENCH --corner typical --samples 0`.

## Benches

| bench | deck | figures |
|---|---|---|
| static | benches/static.sp | inl_lsb, dnl_lsb, full_scale_ma, unit_vds_margin_v |
| step | benches/step.sp | settle_ns, cs_min_v, cascode_vds_min_v |
| tone | benches/tone.sp | sfdr_dbc, carrier_dbfs, power_mw, setup_margin_ns, hold_margin_ns |
| function | benches/function.sp | max_error_lsb, setup_margin_ns, hold_margin_ns |
| latch | benches/latch.sp | tau_ps, skew_ps, swing_v, supply current of each latch group |

Every bench drives the DAC through 50 ohm with 100 ps edges, loads the outputs with 25 ohm and 1 pF, and feeds the reference and the loads from their own supplies, so `power_mw` is the DAC's own supply. tone and function run the logic in Icarus through d_cosim, with the logic's clock-to-output of the bench's supply taken from the kit's Liberty (benches/logic_cosim.inc).

Each bench's run time in the CI run of this version, on 8 cores with eight runs at a time (wall-clock minutes of one run): static 3.6 to 4.5 (24 runs: 20 draws and four corners), tone 3.7 to 3.9, function 3.2 to 3.7, step 1.2 to 1.3, latch 0.3, and the planted fault about 3.4. The whole CI run took 21 minutes. Two longer runs are make targets: `make sweeps` runs every bench at ff, 1.98 V, -40 °C with res low and the 20-draw static run at fast_hot, and writes its figures under `build/sweeps`. Their results are in doc/sweeps.rst.

## Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and the named row must then fail.

| patch | slip | must fail |
|---|---|---|
| tests/faults/weight4_unit_missing.patch | the last unit source of the weight-4 cell has its drain on vss | function_typical |

The faults in the layout, in the logic and in a circuit that moves a figure of the model come with those parts.

## Documents

- doc/design_review.rst: the faults found in the plan before design, and the run that covers each.
- doc/design_notes.rst: the failures met while the design was built, with their causes and fixes.
- doc/sweeps.rst: the results of the runs that are too long for CI.
