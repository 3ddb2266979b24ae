slicesteer datasheet
====================

slicesteer is a 6-bit, 500 MS/s current-steering DAC for the I branch of a
UWB transmit baseband on SKY130. It steers 4 mA of full-scale current between
two outputs, each loaded with 25 ohm to the supply and 1 pF, so a full-scale
sine is 0.1 V peak differential. It runs from 1.8 V ±10 % over -40 C to
85 C and takes its clock and a 50 uA reference from outside.

The code is split into three unary MSBs, which drive seven cells of eight
units, and three binary LSBs, which drive cells of 4, 2 and 1 unit. The 63
units carry 63.49 uA each, so one LSB is 3.175 mV of differential output.
Every cell has its own unit sources under a cascode that is biased by a
replica stack inside the cell, and an nfet_01v8_lvt switch pair that steers
the cell's current into ``outp`` or ``outn``. Each cell is retimed by a CML
master-slave pair whose slave is scaled to the cell's weight, so the ten
cells switch together on the rising clock edge.

The IP is two blocks. ``slicesteer_logic`` is synthesised on
sky130_fd_sc_hd and holds the input register, a self-test memory of 64
six-bit words, the thermometer decoder and the true and complement output
registers. ``slicesteer_dac`` holds the clock buffer, the ten retiming
pairs, the bias and the core.

.. code-block:: text

              code[5:0], test, load, sdi, clk, rst_n
                         |
    +--------------------v---------------------------------------+
    | slicesteer_logic (sky130_fd_sc_hd, 500 MHz)                 |
    |  input register -> mux <- self-test memory, 64 x 6 bits     |
    |                     |       (serial load on sdi, sdo out)   |
    |                  register -> 3-to-7 thermometer decoder     |
    |                  (LSBs delayed to match) -> d, db registers |
    +--------------------+---------------------------------------+
                         | d[9:0], db[9:0] (CMOS)
  clkp, clkn -> clock buffer -> 10 CML master-slave retimers
                                   | switch gates (0.4 V CML)
  iref -> bias -> vbn, vbp -> core: 63 unit sources in common centroid,
                              a cascode with its own bias and a switch
                              pair in every cell
                                   |
                               outp, outn -> 25 ohm to vdd, 1 pF each

Pins
----

The DAC's pins are listed below. Cells 0 to 6 are the unary cells, cell 7
takes code bit 2, cell 8 bit 1 and cell 9 bit 0. A high ``d`` steers its
cell's current into ``outp``, so code 63 puts the full scale into ``outp``
and the differential output ``outn - outp`` rises with the code.

==========  =========  ======================================  ============================================
pin         direction  level                                   function
==========  =========  ======================================  ============================================
d0..d9      input      CMOS, 0 V to vdd                        cell data from the logic, high steers into outp
db0..db9    input      CMOS, 0 V to vdd                        complement of d0..d9
clkp, clkn  input      CML, vdd - 0.1 V high, vdd - 0.5 V low  sample clock, the cells switch on the rising
                                                               edge of clkp
rz          input      CMOS, static                            low gives NRZ output, high returns the output
                                                               to zero while clkp is low
iref        input      50 uA into the pin                      reference current, mirrored to every unit
outp        output     vdd down to vdd - 0.1 V                 current output, 25 ohm to vdd and 1 pF
outn        output     vdd down to vdd - 0.1 V                 complementary current output, same load
vdd         supply     1.62 V to 1.98 V                        supply of the DAC
vss         ground     0 V                                     ground and substrate
==========  =========  ======================================  ============================================

The logic's pins are listed below. Every input is sampled on the rising edge
of ``clk``.

==========  =========  =========================================================
pin         direction  function
==========  =========  =========================================================
clk         input      500 MHz clock, in phase with clkp
rst_n       input      asynchronous reset, active low
code[5:0]   input      sample code, 0 to 63
test        input      high replays the self-test memory instead of code
load        input      high shifts sdi into the self-test memory
sdi         input      serial data of the self-test memory, MSB first
sdo         output     words leaving the self-test memory during a load, MSB first
d[9:0]      output     cell data to d0..d9 of the DAC
db[9:0]     output     complement data to db0..db9 of the DAC
==========  =========  =========================================================

Operating conditions
--------------------

===========================  ==========================================================
condition                    value
===========================  ==========================================================
supply vdd                   1.62 V to 1.98 V, 1.8 V nominal
temperature                  -40 C to 85 C
reference                    50 uA into iref from a source on its own supply, with the
                             pin at 0.84 V to 0.88 V over the corners
clock                        500 MHz on clkp and clkn through 50 ohm, 0.4 V swing on each
                             pin, 100 ps edges
logic clock                  500 MHz on clk from the same timing, CMOS levels
cell data                    d and db from the logic through 50 ohm with 100 ps edges
output load                  25 ohm from each output to vdd and 1 pF from each output
                             to ground
===========================  ==========================================================

The results below hold under these conditions and were simulated with the
sources above. The loads and the reference had their own supplies at vdd, so
the power figures cover the DAC's own supply only.

Timing
------

Data are launched by the logic on a rising edge of ``clk``, reach the DAC
through 50 ohm, and are taken by the masters at the next rising edge of
``clkp``, about 2.03 ns after the launching edge. The flow holds each ``d``
and ``db`` pin between 0.18 ns and 1.88 ns after ``clk`` with a 5 % derate,
which leaves the masters 0.15 ns of setup and hold margin. The routed logic
gives them 0.47 ns (ff_n40C_1v95) to 1.60 ns (ss_n40C_1v60) after its clock
edge, with no derate (flow bench of this version). The transistor benches
run the logic with those delays: the tone bench takes the slowest arc of its
corner, which sets the masters' setup margin, and the function bench the
fastest, which sets their hold margin. Both margins are held at 0.15 ns in
the results below.

The logic's inputs must meet the timing below, which is what the flow's
constraints assume.

=============================  ==============================================
signal                         timing at the logic's pins
=============================  ==============================================
code, test, load, sdi          from registers on ``clk``, changing 0.4 ns to
                               1.0 ns after the rising edge
rst_n                          asserted at any time, released 1.5 ns to
                               1.8 ns after a rising edge of ``clk``
clk                            500 MHz, 100 ps edges, in phase with ``clkp``;
                               the pin loads its source with about 55 fF
d, db                          0.47 ns to 1.60 ns after the rising edge of
                               ``clk``, 20 fF on each pin
sdo                            valid before the next rising edge
=============================  ==============================================

The reset release window exists because a dfrtp needs about 0.9 ns between a
clock edge and the release of its reset at ss, 1.6 V, -40 C.

A code sampled by edge n of ``clk`` drives ``d`` and ``db`` from edge n + 2,
and the DAC switches the cells on the next rising edge of ``clkp``, edge
n + 3. The differential output then settles to within 0.5 LSB of a
full-scale step in 0.43 ns to 0.63 ns after that edge, depending on the
corner (the settling row of the Results below, with the core and latches
extracted).

After reset every ``d`` is low and every ``db`` high, which is code 0, every
word of the memory is zero, and every output of the logic, ``sdo`` included,
is defined.

Self-test memory
----------------

The memory holds 64 words of six bits in a circular shift register. You load
it serially and replay it in a loop at the full sample rate, so you can play
a stored waveform without driving ``code`` at 500 MS/s. After reset every
word is zero.

To load the memory, hold ``test`` low and ``load`` high for 384 rising edges
of ``clk`` and present one bit of ``sdi`` at each edge, most significant bit
first. Every six bits make a word. Each completed word enters the tail and
the memory shifts by one word, so after 384 edges the first word that you
loaded is at the head. While you load, ``d`` and ``db`` keep following
``code``.

To replay, hold ``load`` low and raise ``test``. If edge n is the first to
sample ``test`` high, the head word drives ``d`` and ``db`` from edge n + 2,
and the following words come one per clock. After the 64th word the first
comes again, for as long as ``test`` stays high. When ``test`` is sampled
low, the memory holds where it is and ``d`` shows ``code`` again. Keep
``test`` high for a multiple of 64 clocks if the next replay must start at
the first word.

During a load, the words pushed out of the head come out on ``sdo``, most
significant bit first. A full load of 64 words therefore reads back the
previous contents of the memory. The bit that ``sdo`` shows between edges
k + 6 and k + 7 (read by edge k + 7) is the leaving word's bit in the place
of the ``sdi`` bit that edge k took, so the read-back trails the load by
seven edges. ``sdo`` is low at other times.

Power
-----

At typical (tt, 1.8 V, 27 C) the DAC draws 5.30 mA from ``vdd`` at full rate,
9.54 mW, against the specification's 12 mW. This excludes the signal
current through the loads, the logic and the reference. The total comes from
the tone run of the sign-off run at typical, with the core and latches
extracted, and the split below from the latch bench of the same run, which
feeds each group from its own supply. The bias takes what is left.

========================================  ============  ============
part                                      current (mA)  power (mW)
========================================  ============  ============
ten slaves                                2.33          4.19
ten masters                               1.03          1.85
clock buffer                              1.48          2.67
bias and the cells' local cascode bias    0.46          0.83
total                                     5.30          9.54
========================================  ============  ============

Output noise
------------

The output noise below is an estimate. ngspice has no periodic noise
analysis and its devices make no noise in a transient run, so the bias and
the core are held still with the switch gates at their CML levels, and the
differential output is run through a small-signal noise analysis at two
codes. At code 32 (cells 0 to 3 into ``outp``, cells 4 to 9 into ``outn``)
the noise shared by every unit (the 20 kohm ``vbn`` filter, the reference
devices and the pre-mirror) cancels to one unit's worth, so the analysis
holds each unit's own noise and the loads'. At code 63 the shared noise
reaches the output in full. The shared noise scales with the normalised
output amplitude, whose square averages 1/2 over a full-scale sine, so the
sine sees the mean of the two noise powers. The latches, the clock buffer,
the clock's jitter and the switching itself are not in it. The figures come
from the ``noise`` bench (``benches/noise.sp``), with the bias from its
schematic and the core extracted.

=========  ===========================  ==========================  ===================
corner     density at 100 MHz (nV/√Hz)  rms, 1 MHz to 250 MHz (uV)  full-scale SNR (dB)
=========  ===========================  ==========================  ===================
typical    1.36                         29.4                        67.6
slow_cold  1.26                         27.9                        68.1
slow_hot   1.40                         28.9                        67.8
fast_hot   1.45                         31.0                        67.2
=========  ===========================  ==========================  ===================

The two codes alone give the following noise (rms, 1 MHz to 250 MHz) and
the signal-to-noise ratio that a full-scale sine would have against each.

=========  ===============  ===============  ===============  ===============
corner     code 32 (uV)     code 32 (dB)     code 63 (uV)     code 63 (dB)
=========  ===============  ===============  ===============  ===============
typical    20.4             70.8             36.2             65.8
slow_cold  18.7             71.5             34.8             66.2
slow_hot   21.8             70.2             34.5             66.2
fast_hot   21.8             70.2             37.9             65.4
=========  ===============  ===============  ===============  ===============

The signal-to-noise ratio is that of a full-scale sine (0.1 V peak
differential) against the integrated noise. At typical the two 25 ohm loads
give 14.4 uV of the sine's 29.4 uV, the bias's 20 kohm poly filter 14.2 uV
(0.33 uV at code 32 and 20.1 uV at code 63) and the transistors 21.4 uV.
This noise lies far below the quantisation noise of a 6-bit code, so it
does not limit the DAC.

Results
-------

Every figure comes from one sign-off run of this version
(``signoff run signoff/slicesteer.toml`` in the clean-clone CI run of
commit fd03a46 on 2026-12-21) at the four corners of the specification: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
resistors and capacitors high), slow_hot (ss, 1.62 V, 85 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors
low). The transistor benches simulate the whole DAC with the core and the
four latch weights extracted from their layouts (capacitance only) and the
bias and clock buffer from their schematics. The model's cell figures are
simulated in the same run, at the same corner and draw. Mismatch figures are the worst of 20
fixed-seed draws at typical. The logic's slack is timed at ss_n40C_1v60,
ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, and its rows, like the
model's, stand at one corner. Rows marked (project) are the design's own
budgets beyond the specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
     - Run
     - Netlist
   * - Worst \|INL\| (LSB)
     - inl
     - 0.5
     - 0.137
     -
     -
     -
     - static, 20 draws
     - extracted core and latches
   * - Worst \|DNL\| (LSB)
     - dnl
     - 0.3
     - 0.128
     -
     -
     -
     - static, 20 draws
     - extracted core and latches
   * - Full-scale current (mA)
     - full_scale
     - 3.8 to 4.2
     - 4.002
     - 3.991
     - 4.002
     - 4.015
     - static
     - extracted core and latches
   * - Full scale over the draws (mA)
     - full_scale_spread (project)
     - 3.9 to 4.1
     - 3.953 to 4.054
     -
     -
     -
     - static, 20 draws
     - extracted core and latches
   * - Full-scale settling to 0.5 LSB (ns)
     - settling
     - 1.5
     - 0.50
     - 0.54
     - 0.63
     - 0.43
     - step
     - extracted core and latches
   * - Clock kick on the settled output (LSB)
     - clock_kick (project)
     - 0.4
     - 0.17
     - 0.23
     - 0.16
     - 0.13
     - step
     - extracted core and latches
   * - Move of the held output before its edge (LSB)
     - feedthrough (project)
     - 0.5
     - 0.16
     - 0.21
     - 0.23
     - 0.20
     - step
     - extracted core and latches
   * - SFDR, 27 cycles in 128 samples (dBc)
     - sfdr
     - 40 minimum
     - 45.74
     - 45.74
     - 45.76
     - 45.73
     - tone
     - extracted core and latches
   * - Gain drift of the 27/128 record (%)
     - gain_drift (project)
     - -0.05 to 0.05
     - +0.0033
     - +0.0049
     - +0.0127
     - +0.0022
     - tone
     - extracted core and latches
   * - Power (mW)
     - power
     - 12
     - 9.54
     -
     -
     -
     - tone
     - extracted core and latches
   * - Ramp replayed from the self-test memory (LSB)
     - function_typical
     - 0.25
     - 0.018
     -
     -
     -
     - function
     - extracted core and latches
   * - Ramp replayed from the self-test memory (LSB)
     - function
     - 0.5
     - 0.018
     - 0.009
     - 0.011
     - 0.023
     - function
     - extracted core and latches
   * - Slave skew (ps)
     - latch_skew (project)
     - 10
     - 4.2
     - 3.6
     - 3.5
     - 4.6
     - latch
     - extracted latches
   * - Largest slave time constant (ps)
     - latch_tau (project, stretch, missed)
     - 45
     - 102.1
     - 109.6
     - 120.1
     - 94.6
     - latch
     - extracted latches
   * - Spread of the cells' output-current delays (ps)
     - cell_skew (project)
     - 10
     - 3.2
     - 2.5
     - 2.0
     - 4.9
     - cell_timing
     - extracted core and latches
   * - Zero halves in return-to-zero mode (LSB)
     - rz_zero (project, missed)
     - 0.5
     - 0.63
     -
     -
     -
     - rz
     - extracted core and latches
   * - Periods after a change of rz (LSB)
     - rz_mode_change (project, missed)
     - 0.5
     - 0.63
     -
     -
     -
     - rz
     - extracted core and latches
   * - Masters' setup margin, slowest logic arc (ns)
     - setup_margin (project)
     - 0.15 minimum
     - 1.21
     - 0.44
     - 0.55
     - 1.46
     - tone
     - extracted core and latches
   * - Masters' hold margin, fastest logic arc (ns)
     - hold_margin (project)
     - 0.15 minimum
     - 0.63
     - 1.18
     - 1.21
     - 0.46
     - function
     - extracted core and latches
   * - Bias settling after start-up, vbn (us)
     - bias_vbn_settling (project)
     - 2
     - 0.48
     - 0.48
     -
     - 0.46
     - bias
     - extracted core and latches
   * - Output noise against a full-scale sine (dB)
     - noise_snr (project)
     - 58 minimum
     - 67.6
     - 68.1
     - 67.8
     - 67.2
     - noise
     - extracted core, estimate
   * - SFDR over 0.02 to 0.45 fs, worst draw (dBc)
     - sfdr_sweep
     - 38 minimum
     - 48.17
     -
     -
     -
     - model, 20 draws
     - model
   * - The same sweep against the stretch goal (dBc)
     - sfdr_sweep_stretch (stretch)
     - 45 minimum
     - 48.17
     -
     -
     -
     - model, 20 draws
     - model
   * - Two-tone IM3 near 100 MHz (dBc)
     - im3_stretch (stretch)
     - -45
     - -64.44
     -
     -
     -
     - model
     - model
   * - SFDR of the model less that of the DAC (dB)
     - model_agreement
     - 3
     - 0.007
     -
     -
     -
     - agreement
     - model and extracted core and latches
   * - Error spur of the model less that of the DAC (dB)
     - error_spur_agreement (project, missed)
     - 3
     - 4.76
     -
     -
     -
     - agreement
     - model and extracted core and latches
   * - Mismatches of the logic bench
     - logic_bench
     - 0
     - 0
     -
     -
     -
     - logic
     - RTL
   * - Unknown outputs after reset
     - logic_reset
     - 0
     - 0
     -
     -
     -
     - logic
     - RTL
   * - Worst setup slack at 500 MHz (ns)
     - flow_setup
     - 0 minimum
     - 0.094
     -
     -
     -
     - flow
     - routed logic
   * - Worst hold slack (ns)
     - flow_hold
     - 0 minimum
     - 0.134
     -
     -
     -
     - flow
     - routed logic
   * - Routing violations
     - flow_route
     - 0
     - 0
     -
     -
     -
     - flow
     - routed logic

Limits are maxima unless marked. An ideal 6-bit sine at 27 cycles in 128
samples, held for a whole period, gives 45.73 dBc, so the transistor SFDR
sits at the quantisation limit at every corner. On that tone the model gives
45.73 dBc against 45.74 dBc for the extracted DAC. The largest spur of each
output less the ideal staircase is -71.62 dBc in the model and -66.86 dBc in
the DAC, both at bin 47, 4.76 dB apart against the project's 3 dB, so the
model carries only part of the DAC's own distortion now that the cells'
output edges are lined up. The model's sweep gives 48.17 dBc to 48.38 dBc over the 20
draws, always at a tone near 223 MHz. The ramp replayed from the memory holds
each code for one period, so its error includes the next code's feedthrough,
which reaches the held output 1.6 ns after the launching edge at the slow
corners. The return-to-zero rows are first checks at typical of the mode
device. Both miss their 0.5 LSB by 0.13 LSB, and you should treat the mode
as not yet characterised.

The plots below are drawn by ``make datasheet`` from the sign-off run. The
output spectrum of the 27/128 tone at typical, extracted core and latches:

.. image:: datasheet_spectrum.png
   :alt: output spectrum of the 27/128 tone at typical

INL and DNL of the mismatch draw with the largest \|INL\| at typical,
extracted core and latches. The title names the draw.

.. image:: datasheet_linearity.png
   :alt: INL and DNL against code for the worst draw

The full-scale step at typical, extracted core and latches, with the 0.5 LSB band about
the final value:

.. image:: datasheet_step.png
   :alt: rising and falling full-scale steps at typical

The model's SFDR against tone frequency for the draw with the lowest sweep
SFDR:

.. image:: datasheet_sfdr_sweep.png
   :alt: model SFDR against frequency for the worst draw

The model's two-tone spectrum at typical:

.. image:: datasheet_two_tone.png
   :alt: two-tone spectrum of the model at typical

Layout
------

The core is drawn by a gdstk script and is clean in Magic's and KLayout's
DRC, with an LVS match. It measures 138.8 um by 120.0 um. The core layout
document gives its floorplan and placement map.

.. image:: core_layout.png
   :alt: the drawn core
