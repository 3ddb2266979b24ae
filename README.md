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

RESULTS_TABLE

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

BENCH_MINUTES

## Documents

- doc/design_review.rst: the faults found in the plan before design, and the run that covers each.
- doc/design_notes.rst: the failures met while the design was built, with their causes and fixes.
