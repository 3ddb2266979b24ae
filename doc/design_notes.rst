Design notes
============

Each failure met while the design was built is kept here with its cause and
its fix, and so is every attempt at a row that is still missed. A figure
names the run that made it and whether it is from the schematic, the
extracted layout or the model.

Reference mirror ratio
----------------------

The first reference device was 6.3 um wide against an 8 um unit (the 63/80
ratio at L = 1 um). The unit then carried 64.6 uA instead of 63.49 uA
(schematic, typical, operating point), 1.8 % of full scale. The kit's
nfet_01v8 gives about 6 % more current per micrometre at 6.3 um than at
4 um, and the curve only flattens above 7 um. The unit was widened to
10 um and the reference made 7.9 um, both on the flat part. Full scale is
now 3.995 mA to 4.013 mA over the four corners (schematic, core operating
point with ideal switch drive).

Finger widths near 1.6 um fail the model
-----------------------------------------

A reference of four 1.575 um fingers stopped ngspice with "Vsat at current
temperature is not positive" at typical. The continuous nfet_01v8 model is
not usable at that finger width and L = 1 um. Precision devices are now
single fingers.

lvt switch with two fingers fails at fast_hot
---------------------------------------------

The weight-2 switch (two 2 um fingers of nfet_01v8_lvt, L = 0.15 um) stopped
the operating point at fast_hot with "Pclm is not positive". One, four and
eight fingers of the same width pass. Every switch is simulated as one finger
of the full width, with the junction areas of the fingered layout.

Reference current went nowhere
------------------------------

The first bias netlist left the ``iref`` port unconnected, so ``vbn`` sat at
0 V and no cell conducted. ``iref`` now drives the reference diode and
reaches ``vbn`` through a 20 kohm res_high_po filter, which carries no DC
current and, with the array's 6 pF of gate, keeps switching noise off the
reference.

Local cascode bias
------------------

The replica device under the diode-connected cascode replica first shared the
cascode's gate with a 2 um by 1 um device. It sat in deep triode at 50 mV,
so the unit drain was set almost wholly by the difference of two gate
voltages and left only 75 mV above the unit's vdsat at typical. A narrow,
long device (0.42 um by 1 um) under a replica at twice the cascode's density
(0.6 um by 0.3 um) holds the unit drain 0.13 V (fast_hot) to 0.20 V
(slow_hot) above vdsat (schematic, replica operating point at each corner).

Complement outputs of the logic were late at 1.62 V
---------------------------------------------------

With ``db`` in set flops (dfstp_1), the kit's Liberty puts the rising ``db``
at 2.12 ns after the clock at ss_n40C_1v60, after the masters' sampling edge.
``db`` now comes from reset-low flops (dfrtp_1) through an inverter, about
1.74 ns, and the d_cosim delays follow.

Step settling read a disturbed final value
------------------------------------------

The first step measurement took the final value at the end of each hold,
after the next code's data had already reached the masters and moved the
output by about 0.6 LSB, and then reported 9.2 ns, the last clock spike that
left the band about that value (schematic, typical). The final value is now
the average over the last clock period before the next data change. The same
run then gives 0.19 ns.

Tail and local bias currents were low
-------------------------------------

The first bias block made ``vbp`` from a quarter-size copy of the reference
device (1.975 um), which sits on the steep part of the width curve, and
mirrored ``vtail`` from that. The ``vbp`` current came out at 10.4 uA to
11.6 uA instead of 12.5 uA, and the ``vtail`` diode at 37.6 uA to 44.4 uA
instead of 50 uA (schematic, bias operating point at the four corners), so
every latch tail ran 12 % to 25 % low and the slaves' swing shrank with it.
``vbp`` is now made by a full copy of the reference device and its cascode
at 50 uA into a 32 um pmos diode, and the ``vtail`` diode gets 47.8 uA to
50.9 uA.

Latch hold swing and speed
--------------------------

With regular-threshold track and hold pairs the latch tail node sat near
0.62 V, and the track-side clock device leaked the master's new data into
the held output. The hold swing fell to 0.33 V at typical and 0.15 V at
fast_hot (schematic, latch bench). The track and hold pairs are now
nfet_01v8_lvt, the hold-side clock device is 2.5 times wider than the track
side, and the hold pair is 0.7 of the slice scale, because a wider hold pair
fights the track pair during the clock transfer and slows the slave by about
1.5 ps for every 0.1 of scale. The tails are split into fingers of about
5 um, because single 26 um tails moved 5 % to 8 % against the 5 um bias
diode over corners.

Clock feedthrough broke the settling row
----------------------------------------

After the latch was finished, the whole-DAC step run settled in 7.1 ns at
typical, 8.1 ns at slow_cold and 7.1 ns at slow_hot, and in 0.21 ns at
fast_hot (schematic, ``signoff run``, step bench). The full-scale output
itself settled in about 0.3 ns, but every clock edge kicked the differential
output by +1.5 mV and -1.7 mV against a band of +-1.59 mV (0.5 LSB), so the
last exit was the last clock edge of the hold. At each falling clock edge the
slaves' low outputs rose by about 60 mV for 50 ps. The slave's track device
turned off before its hold device had pulled the floating hold-pair source
down, so the load current stopped for a moment, and the switch gates coupled
the kick into the outputs.

Two fixes were tried, each on the typical step deck with the first 22 ns:

1. Balance the clock lines. ``ckn`` drives 126 um of clock gate and ``ckp``
   69 um, so ``ckn`` rose about twice as slowly as ``ckp`` fell. A 57 um
   dummy gate on ``ckp`` brought the kick from -1.73 mV to -1.55 mV, inside
   the band by only 0.04 mV.
2. Keep both pairs of every latch alive with a sink of a tenth of the tail
   on each pair's source. The idle source no longer floats up, the low-output
   rise fell from 73 mV to 37 mV, and with the balanced clock the kick is
   +1.09 mV and -1.24 mV.

With both, the step run settled in 0.31 ns (typical), 0.33 ns (slow_cold),
0.38 ns (slow_hot) and 0.28 ns (fast_hot), schematic, and the tone run gave
8.59 mW at typical against 7.75 mW before. The track pair's sink then proved
to feed the next code through (next section), and the final design keeps
only the hold pair's sink, at 15 % of the tail, with no dummy gate.

Data feedthrough through the keep-alive sinks
---------------------------------------------

The track pair's keep-alive sink steers a tenth of the tail by the master's
output while the slave holds, so a new code that reaches the masters in the
second half of a period moves the switch gates by about 40 mV before it is
retimed. The function run reads each code's level in the last 0.4 ns of its
two periods, after the next code has reached the masters, and its error rose
from 0.02 LSB to 0.04 LSB before the change to 0.31 LSB (slow_cold),
0.41 LSB (slow_hot) and 0.30 LSB (fast_hot), against 0.06 LSB at typical
(schematic, ``signoff run``). The ``function`` row (0.5 LSB) is met, with
little margin. The variants tried, each on the step and function decks:

.. list-table::
   :header-rows: 1

   * - Variant
     - Function error (LSB)
     - Step settling (ns)
   * - Keep-alive on the hold pair only
     - 0.05 (slow_hot)
     - 0.32 (typical), 8.07 (slow_cold): the rising-edge kick is +1.75 mV
   * - Track pair's sink halved (L = 1 um), hold pair's kept
     - 0.25 (slow_cold), 0.29 (slow_hot)
     - 0.31 (typical), 0.33 (slow_cold)
   * - Both sinks, slave swing raised to 0.5 V (loads 1.25 times longer)
     - 0.36 (slow_cold), 0.43 (slow_hot)
     - 0.35 (typical), 7.08 (slow_cold)

The larger swing made both figures worse, so the disturbance reaches the
outputs through the switches' gate-drain capacitance rather than through the
off switch's leakage.

The recorded 20-draw static run at fast_hot (``make sweep-static-fast-hot``)
then showed how large the feedthrough gets with mismatch: with both sinks its
INL and DNL reached 1.28 LSB, and 15 of 20 draws missed 0.3 LSB of DNL, every
time at code 63, whose last 0.4 ns sees code 0 arrive at the masters. Two
more variants followed:

.. list-table::
   :header-rows: 1

   * - Variant
     - Function error (LSB)
     - Step settling (ns)
   * - Hold pair's sink only (10 %), no dummy gate on ``ckp``
     - 0.05 (slow_hot)
     - 0.31 (typical), 7.08 (slow_cold)
   * - Hold pair's sink only (15 %), no dummy gate on ``ckp``
     - 0.02 to 0.05 at the four corners
     - 0.28 to 0.39 at the four corners

Without the dummy gate ``ckp`` rises fast, so the track pair takes over
quickly at the rising edge, and the stronger hold-pair sink covers the
falling edge. The last variant is the design now.

Slave time constant above its budget
------------------------------------

The slaves reach 48 ps to 50 ps at typical and up to 61 ps at slow_hot
(schematic, latch bench) against a budget of 45 ps. The four weights agree
within 3 % at every corner and the skew is 2.9 ps to 4.9 ps, so the edges
still line up. The weight-1 slave and the masters share one slice size, and
the 1 mW master budget holds that slice to 54 uA, so its load resistor is
7.5 kohm; the weight-1 switch gates and 3 fF of wire alone give 38 ps. The
budget is a stretch row of the project (``latch_tau``): 51.7 ps at typical
and 61.6 ps at slow_hot with the final latch. Settling and SFDR, which it
serves, are met with margin at every corner. With the hold pair's sink the
masters take 0.62 mA (1.11 mW) in the latch bench against their 1 mW budget,
and the swing is 0.40 V (fast_hot) to 0.49 V (slow_hot), against 0.33 V to
0.47 V in the plan.

First static run
----------------

The first static run with a first-cut latch gave 2.4 LSB of INL and 1.5 LSB
of DNL (schematic, typical, one mismatch draw). The odd codes were wrong
because the weight-1 and weight-2 slaves did not hold while the clock was
low, so the masters' data passed straight through half a period early. The
latch was resized (see above) before any row was judged.

Clock kick and hold feedthrough
-------------------------------

The first whole DAC kicked its settled full-scale output by 0.41 LSB at
typical and 0.49 LSB at slow_cold at every clock edge, and by 0.54 LSB at
ss, -40 C, 1.98 V, where the step run read 8.06 ns of settling. At ss, 85 C,
1.62 V with low resistors the next code moved the held output by 0.70 LSB
before its retiming edge (schematic, ``signoff sim`` step). The budgets are
now 0.3 LSB of kick on the schematic at every locked and crossed corner,
0.4 LSB extracted, and 0.5 LSB of feedthrough, and the step bench prints
``clock_kick_lsb`` and ``feedthrough_lsb``.

The kick comes from the slave's high output, which is the on switch's gate.
At each clock edge the hold pair's source (``nhold``) moves by about 0.2 V,
up at the rising edge and down at the falling one, and the on hold device's
gate-source capacitance carries about 10 mV of it into the high output. The
on switch's source follows its gate, and the common-source node's 46 fF
(weight 8) is charged through the switch, so the output current dips or
swells for about 50 ps. The low output also moves by about 50 mV, because
the tail current briefly charges ``ntrack`` and ``nhold`` instead of flowing
in the loads, but the off switch does not pass that on.

Each variant below was run on the first 30 ns of the step deck (schematic,
kick in LSB). Corners: typical; ss, -40 C, 1.98 V, res high (the worst kick);
ss, 85 C, 1.62 V, res low (the worst feedthrough).

.. list-table::
   :header-rows: 1

   * - Variant
     - Kick, typical
     - Kick, ss -40 C 1.98 V
     - Feedthrough, ss 85 C res low
   * - First design
     - 0.42
     - 0.55
     - 0.70 (finding)
   * - Cell drawn as a strip of 2 um fingers (cascode 4 um per unit instead
       of 6 um), switches as fingers
     - 0.33
     - 0.43
     -
   * - Cross-coupled dummy switches, half width, on the opposite output
     - 0.38
     - 0.50
     -
   * - An ideal 2 fF from each output to the slave's own hold clock
     - 0.23
     - 0.31
     -
   * - An ideal 2 fF from each output to ``ntrack``
     - 0.19
     - 0.29
     - 0.59
   * - A MOS capacitor (gate on the output, drain and source on ``ntrack``)
     - 0.20
     - 0.30
     - 0.58
   * - An always-off device (gate on ``ntrack``, drain and source on the
       output) of 0.6 times the slice scale
     - 0.18
     - 0.27
     - 0.56
   * - The same, clock buffer swing raised to 0.49 V
     - 0.25
     - 0.34
     - 0.40
   * - The same, with 10 fF on ``nhold`` to slow its swing
     - 0.28
     - 0.35
     - 0.43
   * - Always-off device of 0.7 times the scale, hold pair widened from 0.7
       to 0.8 times the scale
     - 0.18
     - 0.27
     - 0.38
   * - The same, with the cell's strip as wide as its weight (8 um fingers
       in a weight-8 cell) instead of 2 um fingers
     - 0.19
     - 0.30
     -
   * - Always-off devices of 0.5 times the scale toward ``ntrack`` and of 0.5
       times the scale toward the hold clock, with the wide strip
     - 0.16
     - 0.25
     - 0.43

The dummy switches made the kick worse, which showed that the gate-drain
capacitance of the switches is not the path. The coupling toward the hold
clock alone cancels the rising-edge kick but leaves a doublet at the falling
edge, because ``nhold`` falls only once the clock has risen past the hold-side
device's threshold. ``ntrack`` moves a little later than ``nhold``, so
neutralising from ``ntrack`` alone leaves the opposite doublet, and half of
each cancels best. A larger clock swing turns the track side's clock device
fully off at 1.62 V and removes the feedthrough, but it also moves ``ntrack``
and ``nhold`` faster and raises the kick. A wider hold pair lifts the tail
node instead, because the hold device then needs less gate-source voltage, and
that turns the track side off without a larger clock swing. Extra capacitance
on ``nhold`` makes the tail current's detour longer, so the kick grew. A
series resistor of 500 ohm to 1 kohm (scaled by weight) between each slave and
its switch gates changed the kick by less than 0.02 LSB, so the disturbance is
not faster than the gates can follow.

The design keeps the last variant. It costs the slave's speed: the
neutralisers and the wider hold pair load its outputs, so its largest time
constant rose from 51.7 ps to 65.3 ps at typical and from 61.6 ps to 78.2 ps
at slow_hot (``latch`` bench, the project's stretch row ``latch_tau``). The
skew stays at 4.5 ps to 6.0 ps, and the full-scale step still settles in
0.23 ns to 0.42 ns.

Unit drain margin with the drawn cell
-------------------------------------

Writing the cell as a strip of 2 um fingers narrowed the cascode to 4 um per
unit, so its gate-source voltage rose and the unit drain fell. The margin
above the unit source's vdsat dropped to 0.105 V at typical, 0.092 V at
fast_hot and 0.068 V at ff, -40 C (schematic, operating point of the bias and
core). Lengthening the local bias's triode device from 1 um to 1.25 um lifts
the unit drain by about 45 mV. The wide-finger strip that followed has a
lower threshold than the 2 um fingers, so the unit drain rose again, and the
margin is now 0.12 V at ff, -40 C and 0.16 V to 0.22 V at the locked corners.
The cascode keeps at least 0.17 V of drain-source voltage during a crossing
at slow_hot, and the smallest common-source node at slow_cold is 0.58 V
(schematic, step bench).

Extracted core too slow for CI
------------------------------

The first drawn core had 2 um fingers throughout its strips, 392 transistors
once extracted against 151 in the schematic. The whole-DAC step took 2.4 times
as long (143 s against 55 s at typical) and a static run 9.5 minutes, which
would have taken the CI run past its 30 minutes. Each strip is now as wide as
its cell's weight in um, with two mirrored slices (one for weight 1), so a
weight-8 cell has 8 gates instead of 32 and the strips hold 76 transistors
instead of 252.

Full scale over the mismatch draws
----------------------------------

With one 7.9 um reference device the 20 draws at typical gave full scale from
-2.6 % to +3.3 % (schematic, static bench), mostly from that device's own
threshold mismatch. The reference is now multiplied up before the mirror, so
that it can feed three copies of the unit source at the unit's own size and
current density. Attempts, each on an operating-point deck of the bias and
core over the 20 draws:

1. A plain two-stage pre-mirror (nmos 8/7, then pmos 10/3) brought sigma from
   1.39 % to 0.66 %, but full scale fell 0.65 % at typical and 3.1 % at
   slow_cold. The pmos diode needs about 1.3 V at ss, -40 C, which left the
   output fingers' drain at 0.28 V against 0.86 V for the input diode.
2. A cascode on the input fingers, biased one gate-source voltage above the
   pmos gate by a diode of the same fingers, makes both drains follow the
   pmos gate. Full scale then stays within +0.19 % to +0.65 % over the
   corners (operating point).
3. Rejected on paper: a follower lifting the pmos diode (its 21 pF of gate
   makes a two-pole loop), pfet_01v8_lvt (about 3.5 times the area for the
   same matching), nmos cascodes on ``vcas`` (no headroom under the pmos
   diode at 1.62 V) and four reference devices (about 0.98 mW with the local
   stacks).

The 20-draw static run now gives 3.951 mA to 4.063 mA (-1.22 % to +1.57 %,
sigma 0.71 %), held by the project's row ``full_scale_spread``. The bias
block draws 0.37 mA, 0.49 mA with the cells' local stacks.

Bias did not start
------------------

The bias bench found that the first bias never came up: with the supply ramp
``vbn`` stayed at the supply, and with the reference edge the reference pin
rose to 17 V. ``vbp`` needs ``vcas`` for its current and ``vcas`` needs
``vbp``, so both can rest at zero. A device from ``vbp`` to ``vcas`` locked
the operating point at 0.18 mA of full scale at slow_cold, and feeding the
stacks from the pmos gate left ``vcas`` 25 mV to 37 mV above the cells'. The
fix is a start-up device (1/0.5) beside the ``vbp`` cascode, gated by the
reference, which carries 0.3 nA once the bias runs. Its size sets the
overshoot of the ``vbp`` drive at slow_cold: 15.8 % at 0.42/4, 4.3 % at
0.42/1, 3.1 % at 1/0.5 and 6.4 % at 8/0.5.

Core layout
-----------

These were met while the core was drawn (Magic and netgen through signoff):

- Magic's latch-up rule LU.2 gave 247 errors at first. Its p-tap reach grows
  only through p-substrate, so an n-well band across the whole cell row cut
  the strips off from the taps below it. The p-tap row now sits directly
  under the strips and the n-well band is at the far edge of the row.
- A full-height li column in every common-source region coupled to the
  outputs, gates and sources beside it, 8.4 fF on a weight-8 node. Each cs
  line now runs across the strip's top edge, and its contact rows stop 1.5 um
  short of the fingers' far ends (two contacts in a 2 um finger). With full
  rows the weight-4, 2 and 1 cells read 1.108, 1.134 and 1.130 against the
  1.1 budget. The bare diffusion drops about 5 mV at its far end.
- A met3 vss plate over the array added about 35 fF to each source trunk
  through the met2 tracks. The plate is met5 now (about 7 fF), and dropping
  the drain met1 bars saved a further 15 fF.
- Widening the trunk zone put a vss column on a cell's ``vcas`` riser, which
  LVS caught. The vss columns are 2.2 um wide and clear of the row.
- A switch at a strip's end owns a whole output region, so the two switches of
  a side differ by 25 % in drain area. The schematic gives each switch the
  cell's mean, which is exact for the cell's total.

The common-source budget compares each cell's node, extracted against the
schematic. Read at 1 GHz with the cascode's source free, a weight-8 node
is 1.14 to 1.18 times the schematic's at typical, because the cascode passes
about a twentieth of its source's 84 fF to 120 fF of tracks and trunk up to
cs, and
the schematic has no wiring on the sources. The row reads the node's own
capacitance, with the sources held at AC ground (``cs_cap_ratio``, 1.07 to
1.09 over the corners), and the bench prints the figure with the sources free
beside it (``cs_cap_effective_ratio``). The clock kick, which that wiring
does reach, is held by its own row on the extracted core.

Circuit fault moved out of the core
-----------------------------------

The first planted fault put the drain of one weight-4 unit on vss in
circuits/core.spice. Once the benches simulate the extracted core, a change
to the core's schematic no longer reaches them, so the fault moved to the
slaves in circuits/dac.spice. Crossing the weight-4 slave's outputs made the
function bench stop with an error (the ramp's span is 0.875 of 63 LSB, which
the measurement refuses), and signoff counts a run that gives no value as no
catch. Crossing the weight-1 slave's outputs keeps the span within 5 % and
gives a ramp error of about 1 LSB, which fails the row.

Run time of the static and function benches
-------------------------------------------

With the extracted core and the larger bias and latches, a static run took
8.4 minutes with eight runs at a time, and the CI run 38 minutes. The static
and function decks asked ngspice for 10 ps steps, which also caps its internal
step at 10 ps. They read levels that have settled for 3.6 ns, so they now ask
for 50 ps: on the extracted core at typical the worst INL, worst DNL and full
scale of two draws agree with the 10 ps run to 0.1 mLSB and 0.05 uA, and the
run takes a third of the time. The tone deck keeps 10 ps, because 25 ps moved
its third-largest spur by 0.2 dB.

Model run time in Icarus
------------------------

The first model computed each period from the cells' equations with
automatic tasks and loop variables, which Icarus allocates anew at every
call. It took 150 us a period, so the 881 tones of the sweep (3.6 million
periods) would have taken about nine minutes a draw, and printing the
record as text added a third. Every transition settles within its period,
so a period's output depends only on its own code and the one before. The
model now builds that output for all 4096 pairs of codes once, from the same
equations, and writes each period as one binary word. The sweep takes about
a minute in Icarus (model bench, typical).

Output conductance lost to printed digits
-----------------------------------------

The static deck first printed its currents with ``echo``, which gives six
digits. A 50 mV step of the held output moves a weight-8 cell by 5 nA, so
the conductance came out in steps of 20 nS (12.98 nS for weight 1 and
88.98 nS for weight 8). With ``print`` and ten digits it reads 13.2 nS,
26.2 nS, 51.9 nS and 98.0 nS for weights 1, 2, 4 and 8 (extracted core,
typical), proportional to the weight as it should be.

Error spur of the agreement bench
---------------------------------

The error spur compares each output with the ideal staircase under a gain
and a delay taken from the carrier. The first version aligned the staircase
by correlation. A sine of 27 cycles in 128 samples nearly repeats after 19
periods, so the correlation picked a shift whose carrier phase wraps, and
both outputs showed an error spur of -42.8 dBc at bin 15 (extracted core,
typical), which was the fit and not the circuit. The staircase is now tried
at every shift of whole periods, and the shift that leaves the least error
is kept.

Planted fault of the model
--------------------------

The fault that the model must see through its cell figures was first an
undersized slave, the kind of copy slip that writes ``weight=1`` on a slave
line. On unary cell 3 it delays that cell's switching by 130 ps and makes it
3.4 times slower (model bench, typical, extracted core), which takes the
sweep from 48.2 dBc to 39.8 dBc. On the weight-4 cell it adds 65 ps. Neither
reaches the 38 dBc row, because the equal time-constant sizing leaves the
switch edges little to lose, so an undersized slave is a slip that this row
cannot catch. The planted fault is instead a port-list slip in the DAC's
core instance, with the switch gates of unary cell 3 crossed, so that cell
steers into the wrong output. The model takes that cell's currents as
-508.8 uA from the switching run and gives 14.0 dBc.

Self-test memory in the flow
----------------------------

Each failure below was met in the stock flow at ss_n40C_1v60 with the 5 %
derate, and each fix keeps every register-to-register path one gate deep.

- Yosys merged the ``d`` registers with the complement registers behind
  ``db`` (424 flops instead of 434), although the latter carried ``keep``.
  Each set is now its own instance of a small output-register module with
  ``keep_hierarchy``.
- One clock gate for all 384 memory flops put a 1.4 ns tree below it, and
  the tree builder delayed every other register to match, so ``d`` and ``db``
  came out 1.25 ns late. Each word now has its own gate, built with no
  insertion delay.
- A two-input mux on the head word into ``code_held`` and on the tail's input
  took 0.68 ns and did not fit beside the dfrtp. The input register is now
  cleared and the incoming word is zero unless a word completes, so the head
  word joins through AND-OR gates.
- A binary bit counter for the deserializer was three gates deep (-0.59 ns).
  A Johnson counter needs one gate a bit.
- A dfrtp needs about 0.9 ns between a clock edge and the release of its
  reset at ss, which a reset from a register cannot give. The SDC states a
  release window for ``rst_n``, 1.5 ns to 1.8 ns after a rising edge, and the
  benches release it at 1.5 ns.
- Output port buffers added 0.23 ns, so only the inputs are buffered.

Function bench through the memory
---------------------------------

The function bench now shifts the 64-code ramp into the self-test memory
through ``sdi`` and replays it, so its transient grew from 269.5 ns to
909.5 ns and a run from about 4 minutes to 10 minutes in the sign-off run.
A 100 ps step limit saved only 15 % to 20 % and moved the slow_hot figure by
1.08 mLSB, so the deck keeps 50 ps. The replay holds each code for one
period, so the level that it reads already carries the next code, which
reaches the masters 1.6 ns after its launching edge at the slow corners
(routed logic) and moves the held output by up to 0.26 LSB (step bench). The
ramp error is therefore 0.079 LSB at slow_hot against 0.124 LSB with the
old ramp, which held each code for two periods but read it in a wider
window (sign-off run, extracted core), far inside the 0.5 LSB row.

Logic timing at ss_n40C_1v60
----------------------------

With the fixes above the routed logic still missed setup by 0.34 ns and
hold by 0.02 ns at ss_n40C_1v60, and its worst clock-to-``db`` was 1.92 ns
against the 1.88 ns that the masters' window allows (flow bench). A two-level
tree of clock buffers took 0.86 ns to 0.9 ns at that corner, and the memory's
clock gates added 0.4 ns, so the head word could not reach a register on the
plain clock through a gate in one period. The fixes, each tried in the flow:

- The decoder now sits ahead of the join. One register holds the decoded
  code, and another, clocked with the head, holds the decoded next word. One
  AND-OR gate joins them into a register behind an always-open clock gate,
  level with the memory, and the output registers copy that register.
- The decoder is written in the kit's inverters, NAND, AOI and AND gates under
  ``SYNTHESIS``, because Yosys mapped it to or3_1 (1.0 ns at ss) even with
  the slow Liberty. or2, or3, or4, nor3, nor4 and mux2 are left out of
  synthesis, and the result was compared with the behavioural decoder for all
  64 codes.
- After the tree is built, flow/post_cts.tcl swaps its buffers for inverters
  (clkinv_16 at the root, clkinv_4 and clkinv_8 at the leaves), which takes
  the clock latency from about 0.9 ns to 0.45 ns. The script stops the flow
  unless every sink is exactly two levels deep, so the clock's sense cannot
  flip.
- Eight registered copies of the shift enable drive eight word gates each,
  in their own kept instances, because synthesis merges equal registers.
- The memory's read-back loads from a plain copy of the head word, since the
  head stands still for at least five edges before a word leaves.
- A dfrbp's Q_N for the complement registers took 1.37 ns at 22 fF, slower
  than a dfrtp and an inverter, so it was not used. Clock-gate-aware tree
  building held every register back to the gates' leaves (``db`` at
  -0.58 ns), so the tree is built with no insertion delay.

The routed logic now meets setup by 0.094 ns and hold by 0.134 ns over the
three corners with the 5 % derate, with no routing violation (flow bench,
641 cells, 468 registers). The worst clock-to-output at ss_n40C_1v60 is
1.60 ns, so benches/logic_cosim.inc now gives d_cosim 1.55 ns at 1.62 V,
0.79 ns at 1.8 V and 0.54 ns at 1.98 V, and the masters get back about
0.4 ns of setup margin at the slow corners.

Run time of CI with the model and the memory
--------------------------------------------

The sign-off run of slicesteer took 56 minutes on 8 cores (34 for the spec
check, 22 for the three planted faults), against the 30 minutes that CI aims
at and 27 minutes before the model and the memory. The replayed function
bench takes 10 minutes a corner, because 384 of its 455 clock periods load
the memory, and the 21 model runs take 2.3 to 2.9 minutes each, half of it
in ngspice. The fault on sfdr_sweep runs the 20 model draws again, and the
fault on function_typical runs the replay again. A 20 ps step limit in the
model's switching run saved 18 s a run and moved the cells' time constants
by 4 % (model bench, typical), so it keeps 10 ps. The run time is recorded
in the README and is not a gate.

Logic delays from the routed timing
-----------------------------------

The co-simulation's logic delay used to be typed into
benches/logic_cosim.inc from one flow run, one value for each supply, and it
was the slowest arc, so the masters' hold side never reached the transistors.
benches/logic_delays.inc is now written by
``python3 -m slicesteer.logic_delays write`` from the flow's timing logs. It
holds the fastest and slowest clock-to-output of each of the five Liberty
corners, less 50 ps and rounded outward to 10 ps, and flow/run.sh fails when
a routed run leaves them. The tone deck takes the slowest arc and the replay
deck the fastest.

slow_cold and slow_hot share 1.62 V, so the deck must also pick by
temperature. ngspice 45 does not see ``temper`` in a .param expression (the
deck stops with ``Undefined parameter [temper]``), and a negative d_cosim
delay gives only a warning, so neither can carry the choice or stop a run
whose corner is unknown. The include's own control block therefore reads
``$temp``, which .temp sets, puts it into a parameter with alterparam, loads
the circuit again with reset and quits with exit code 1 when the supply or
temperature has no Liberty corner. A trial deck with the logic alone stopped
as intended at 2.2 V, at 200 C and without .temp. The second load adds about
6 s to a run (16 s against 10 s to load the tone deck at slow_cold, extracted
core).

The rows judge the setup margin in the tone run and the hold margin in the
function run. The figures below are from ``signoff sim`` of this version
(core extracted, bias, clock buffer and latches from their schematics), and
the earlier ones from the sign-off run's tone bench, which used the slowest
arc of the supply for both margins.

=========  ================  ================  ==========  ==================
corner     tone d_cosim      setup margin      function    hold margin
           (ns)              (ns)              d_cosim     (ns)
                                               (ns)
=========  ================  ================  ==========  ==================
typical    0.79              1.19, was 1.19    0.63        0.65, was 0.81
slow_cold  1.56              0.42, was 0.43    1.18        1.21, was 1.57
slow_hot   1.46              0.52, was 0.43    1.21        1.23, was 1.57
fast_hot   0.54              1.44, was 1.44    0.45        0.48, was 0.56
=========  ================  ================  ==========  ==================

slow_hot now takes ss_100C_1v60, whose slowest arc is 0.09 ns shorter than
that of ss_n40C_1v60. Note that the ramp error of the function bench fell
from 0.055 LSB to 0.017 LSB at slow_cold and from 0.079 LSB to 0.013 LSB at
slow_hot. This fits the next code reaching the masters about 0.35 ns
earlier, so its feedthrough has settled before the level is read. The late
arc's feedthrough is still simulated by the tone bench, whose SFDR stays at
45.73 dBc at all four corners.

Gain drift after the operating point
------------------------------------

The tone bench fits the settled level of each period, read just before the
next retiming edge, as offset + LSB x code over the first and the last
quarter of its 128 samples, and prints the change of the LSB as
``gain_drift_pct`` (row gain_drift, within ±0.05 %). The first benches
failed it at typical, slow_cold and slow_hot. At slow_hot the LSB fell from
3.188 mV to 3.175 mV through the record (-0.40 %) and the offset moved by
0.41 mV, and the output less its ideal staircase held spurs at bins 26 and
28 at -61.2 dBc and -61.6 dBc and at bins 29 and 31 at -66 dBc (tone bench
with extra probes, slow_hot, extracted core).

The slow node is ``vbn``. With the tone bench's probes at slow_hot, averaged
over 16 ns windows (extracted core):

========================  ===============  ========  ==========  ==========
node (mV)                 operating point  4-20 ns   92-108 ns   268-284 ns
========================  ===============  ========  ==========  ==========
``vbn``                   807.70           808.88    808.13      807.78
reference gate            807.70           807.73    807.71      807.70
``vbp``                   589.69           589.64    589.68      589.69
``vtail``                 815.72           816.34    815.73      815.72
local bias, cell 0        1388.99          1393.30   1388.94     1389.00
unit drain, cell 0        433.6            458.0     455.0       455.5
common source, cell 0     599              759       758         760
========================  ===============  ========  ==========  ==========

Only ``vbn`` leaves its reference gate. It rises by up to 1.8 mV in the
first 2 ns and returns with a time constant of 104 ns, which is its 20 kohm
filter into the array's gates. The local cascode biases and ``vtail`` settle
within 30 ns, and the clock buffer's outputs reach their running average of
1.40 V within the first period.

The logic co-simulation drives every ``d`` and ``db`` to 0 V at the
operating point, and the clock sources stood low at time zero, so the
masters were transparent with no input and the slaves held their balanced
state: ``sp`` and ``sn`` at 1.366 V in every cell, both switches half on,
the common-source nodes 0.16 V low and the cascodes in triode (0.17 V
across). When the latches resolve, the unit drains rise by 21 mV, and
their coupling to the units' gates carries about 5.5 % of that step into
``vbn``, which has no other path than the filter. At the record's first
sample ``vbn`` was still 0.84 mV high and every unit ran about 0.7 % above
its settled current, and the excess decayed through the record.
The cascodes are deepest in triode at slow_hot, so the drift was -0.40 %
there against -0.13 % at slow_cold, -0.06 % at typical and -0.035 % at
fast_hot. The step and static benches start the same way, because their
slaves hold at time zero (``sp0`` at 1.370 V and ``sn0`` at 1.361 V at
slow_hot). In the product the logic's outputs are complementary from reset
on, so the latches never rest balanced, and the start-up of the bias is
judged by the bias rows.

Every bench now starts from the running state. The clock sources start high
and first fall at 1.5 ns, with the edges unchanged from 0.5 ns on, so the
masters hold at time zero and the slaves pass the masters' state, and an
``.ic`` line puts each master at code 0, the first code of every bench. At
slow_hot the operating point then has the common-source node of cell 0 at
0.764 V and its unit drain at 0.456 V, against 0.759 V to 0.762 V and
0.455 V to 0.456 V averaged while running, and ``vbn`` stays within 0.04 mV
of its reference gate through the record. The model's switching run starts
the same way. The attempts:

- ``.nodeset`` on the masters' outputs was lost whenever the operating point
  fell back to gmin stepping, which it did at slow_hot with 1.2 V and 1.7 V,
  and with brace expressions (``{vdd-0.4}``) the whole deck ran at 1.8 V at
  every corner.
- ``.ic`` at 1.3 V and 1.6 V steered the slaves only partly at slow_hot
  (``sp0`` at 1.129 V against 1.108 V), and ``vbn`` still moved by 0.1 mV
  in the first nanosecond. 1.1 V and 1.7 V steer them fully at every corner.
- The circuit was left alone. A faster ``vbn`` filter would trade the
  noise row's margin for a disturbance that only a bench creates, and a
  warm-up of five time constants would more than double the tone bench.

The tone bench before and after, one run at a time of each corner with the
other workers' runs beside it (extracted core):

=========  ==========================  ==================  ===============  =================
corner     gain_drift_pct (%)          sfdr_dbc (dBc)      power_mw (mW)    run (minutes)
=========  ==========================  ==================  ===============  =================
typical    -0.061 before, +0.0003      45.728, 45.728      8.917, 8.917     7.5, 7.5
slow_cold  -0.129 before, -0.0001      45.729, 45.732      7.541, 7.541     6.9, 7.0
slow_hot   -0.404 before, +0.0057      45.733, 45.734      7.749, 7.749     7.5, 7.5
fast_hot   -0.035 before, -0.0003      45.728, 45.728      10.326, 10.326   8.2, 7.9
=========  ==========================  ==================  ===============  =================

The slow_hot run before the fix is the tone deck with the probes of the
table above, and the other runs are the tone bench itself. At slow_hot the
error spurs at bins 26 and 28 fell to -88.5 dBc and -83.9 dBc, and the
largest error spur is now -68.3 dBc at bin 47, the circuit's own distortion.
The step bench's figures at typical moved by less than 0.0001 (ns or LSB). At slow_hot its
settling went from 0.478 ns to 0.473 ns, its hold feedthrough from
0.262 LSB to 0.260 LSB and its clock kick from 0.171 LSB to 0.142 LSB.
Before the fix its full-scale levels sat 0.24 LSB high at the first edge and
0.15 LSB high at the last, so each ten-nanosecond hold, where the kick is
read, carried 0.03 LSB of the ``vbn`` decay. The static bench gives
4.006 mA of full scale at typical before and after, and its worst INL moved
from 0.013 LSB to 0.014 LSB. At slow_hot, where the staircase bent with the
``vbn`` decay, its worst INL fell from 0.106 LSB to 0.025 LSB and its full
scale went from 4.005 mA to 4.003 mA (no mismatch draw). With the new start, the model bench at typical
(no mismatch draw) gives 48.23 dBc over its sweep and -65.23 dBc of IM3, the
agreement bench a gap of 0.009 dB (45.719 dBc model, 45.728 dBc extracted)
with error spurs of -67.43 dBc and -67.57 dBc, and the function bench
0.079 LSB at slow_hot, as in the last sign-off run, whose replay starts
long after ``vbn`` has settled.

Run time and step limits
------------------------

The clean-clone CI run of the finished specification took 45.5 minutes on
an idle machine and 68 minutes in a working session. Four changes bring it
back under 30 minutes. No row, corner or draw was dropped, and every figure
below is from ``signoff sim`` with the core extracted.

The whole-DAC decks use ngspice's KLU solver (benches/dac_fixture.inc and
the model's switching run). Started side by side at typical, the function
bench took 6.6 minutes with KLU against 8.6 with Sparse 1.3, and its error
read 0.01387 LSB against 0.01384 LSB. The model bench took 2.0 against 3.0
minutes to the same sweep (48.232 dBc) and IM3 (-65.2 dBc). On the step
bench at slow_cold KLU read the clock kick 0.0105 LSB and the feedthrough
0.016 LSB lower than Sparse, within a tenth of their margins (0.0165 and
0.025 LSB). The noise deck keeps Sparse, because KLU breaks .noise.

ngspice lowers the truncation tolerance trtol to 1 in any deck with XSPICE
devices. Restoring it (``set xtrtol=7``) in the tone and function decks
saved nothing (6.5 against 6.6 minutes), because their step limits, not the
truncation error, set the steps, so it is not used.

Each bench steps at the limit that its figures need. A run at half the step
must move every figure by less than a tenth of its margin:

==========  ==========  =======================  =================================================  ====================
bench       step limit  half-step run            largest move                                       tenth of the margin
==========  ==========  =======================  =================================================  ====================
static      100 ps      50 ps, typical           INL 0.1 mLSB, DNL 0.1 mLSB, full scale 0.2 uA      19 mLSB (DNL)
step        10 ps       5 ps, slow_cold          kick 3.7 mLSB, feedthrough 5.9 mLSB, 0.01 ps       17 mLSB (kick)
tone        20 ps       10 ps, slow_hot          gain drift 0.002 %, SFDR 5 mdB                     0.0044 % (drift)
agreement   10 ps       5 ps, typical            error spur 0.02 dB, drift 0.0002 %, setup 3.4 ps   0.29 dB (error spur)
function    50 ps       25 ps, typical           error 0.03 mLSB, hold margin 1.4 ps                24 mLSB
latch       2 ps        1 ps, fast_hot           skew 3 fs, time constant 0.6 fs                    0.37 ps (skew)
bias        5 ns        2.5 ns, typical          vbp overshoot 0.003 %                              0.11 % (overshoot)
model       10 ps       5 ps, typical            sweep and IM3 below 1 mdB                          1 dB (sweep)
==========  ==========  =======================  =================================================  ====================

The tone bench at 20 ps took 4.0 minutes against 5.8 at 10 ps. The agreement
bench runs the same deck and reads its error spur, which 20 ps moved from
-67.48 dBc to -66.71 dBc at typical, more than the tenth of the
error_spur_agreement row's margin (0.29 dB), so the agreement bench sets the
deck's step limit to 10 ps, where a 5 ps run moves the error spur by
0.02 dB. A first clean-clone CI run with both at 20 ps took 26.6 minutes,
and a second with both at 10 ps 31.7 minutes. With the tone bench at 20 ps
and the agreement's deck at 10 ps, two more took 30.6 and 31.3 minutes, just
over the 30-minute aim. signoff starts the runs in the order of the rows,
locked rows first, so the agreement bench (6.8 minutes) starts about 16
minutes into the spec check, and the planted fault on function_typical
(6 to 8 minutes) then sets the length of the fault phase. Running the
agreement's tone deck beside its model and the core's configuration on three
cores beside the faults did not shorten the last run. The step bench at 10 ps took
1.1 against 1.8 minutes at 5 ps. The function bench keeps 50 ps, because 100 ps took longer (7.5 against 6.6 minutes) and saved
nothing. The static bench at 100 ps took 2.3 against 2.6 minutes, because
most of its steps fall at the clock edges.

The model's planted fault is aimed at the row ``sfdr_sweep_typical``, the
same sweep at typical without mismatch, so it reruns one model run and not
21. ``make signoff`` starts the core's configuration once the whole DAC's
spec check has ended, so that the core's checks use the cores that the
planted faults leave idle, and ``make test`` runs pytest beside the
sign-off.

Overshoot of vbp under-resolved
-------------------------------

The bias bench stepped at 5 ns with ngspice's default truncation control and
read the overshoot of the ``vbp`` drive as 2.2 % at typical. The start-up
device lets go of ``vbp`` within a nanosecond, which leaves a cusp at the
peak, and a run at half the step read 5.4 %. Smaller steps gave 7.7 %
(1 ns), 8.5 % (0.5 ns) and 8.8 % (0.25 ns, 12.7 minutes). The deck now keeps
the 5 ns limit and holds the truncation error tight instead
(``.options trtol=1 reltol=1e-4``), which reads 8.88 % at 5 ns and 8.88 % at
2.5 ns in 1.3 minutes. At the other corners it reads 9.49 % at slow_cold,
8.56 % at slow_hot and 7.27 % at fast_hot (``signoff sim`` of the bias
bench, core extracted), so the row ``bias_vbp_overshoot`` is met at 10 %
with 0.5 % to spare at slow_cold. The settling and the other overshoots
moved by less than 0.01 us and 0.01 %.

Noise estimate at full scale
----------------------------

The noise bench first held the core at code 32 alone. There the noise shared
by every unit (the 20 kohm ``vbn`` filter, the reference devices and the
pre-mirror) cancels to one unit's worth, so the filter added 0.33 uV and the
estimate read 70.8 dB at typical. At code 63 the shared noise reaches the
output in full: the filter gives 20.1 uV, the transistors 26.5 uV against
14.5 uV at code 32, and the total 36.2 uV (65.8 dB). The bench now runs both
codes and takes the mean of the two noise powers, which is what a full-scale
sine sees. The estimate is 67.6 dB at typical, 68.1 dB at slow_cold, 67.8 dB
at slow_hot and 67.2 dB at fast_hot (noise bench, bias schematic, core
extracted). The filter alone would have cost 1.7 dB. The reference devices
and the pre-mirror cost as much again, so the drop is 3.2 dB, and the row
still holds 58 dB with 9 dB to spare.

Unit drain margin in every cell
-------------------------------

The static bench read the unit drain of cell 0 only. All ten cells are read
now, and without mismatch the binary cells sit lowest: at typical cells 0 to
6 are 0.162 V above the unit's vdsat, cell 7 0.156 V, cell 8 0.148 V and
cell 9 0.149 V. Every cell has the same replica stack and the same cascode
density, but cells 7 to 9 have 4 um and 2 um cascode fingers, which need more
gate-source voltage than the 8 um fingers that the replica was tuned on. The
least margin is 0.148 V at typical, 0.138 V at slow_cold, 0.180 V at
slow_hot, 0.143 V at fast_hot and 0.103 V at ff, 1.98 V, -40 C (static
bench, extracted core, no mismatch).

Mismatch moves each cell's margin by 11 mV to 18 mV (one sigma over 20
draws). Over the 20 draws at typical the least margin runs from 0.119 V to
0.155 V. At ff, 1.98 V, -40 C it runs from 0.072 V to 0.107 V, and 16 of the
20 draws fall below the 0.1 V that cell.spice states (static bench, 20
draws, extracted core). The nominal margin at that corner leaves no room for
mismatch.

A trial copy of the cell and the bias with four times the area in the
replica (0.84 um by 0.6 um) and in the triode device (0.84 um by 2.5 um), at
the same current, cut the spread only from 13.6 mV to 10.4 mV per cell and
raised the nominal margin at ff, 1.98 V, -40 C from 0.103 V to 0.109 V. Over
the 20 draws the least margin ran from 0.085 V to 0.112 V, and 11 draws still
fell below 0.1 V (static bench, 20 draws, schematic core). The replica stack
is therefore not the only source of the spread, and area alone cannot bring
the worst draw back to 0.1 V. The unit drain must also be lifted at that
corner, and every lift costs the cascode and switch headroom at slow_cold
and slow_hot, so the cell is unchanged and the margin at ff, -40 C is unmet.

Sizing script against the netlists
----------------------------------

``make sizing`` had kept the first plan's sizes. It now holds the drawn cell
(4 um of cascode per unit, a 0.42 um replica, 12 local bias stacks), the
slaves' own scales and each clock line's load. The ``ckn`` line carries
116 um of active gate and 42 um of neutralising gate that stays off, against
69 um and 11 um on ``ckp``, so its estimated load is 138 fF against 89 fF.
The hand count of the slave's own capacitance (40 % of the switch gates and
wire) gave 41 ps to 45 ps, while the latch bench reads 61.6 ps to 65.3 ps at
typical. A factor of 2.1 brings the estimate to 62 ps to 68 ps.

Latch loads at the kit's resistor widths
----------------------------------------

The latch loads were written 1.725, 0.925, 0.56 and 0.37 um wide and the
clock buffer's 5 um, none of them a res_high_po width that the kit offers.
Each load now takes the nearest kit width (1.41, 0.69, 0.69 and 0.35 um in
the latches, 5.73 um in the clock buffer) and the length that gives the same
resistance from the kit's model, so the swing and the time constant did not
move. With the new widths and the return-to-zero device off, the latch bench
read a skew of 5.8 ps and time constants of 60.0 ps to 64.2 ps, against 6.0 ps
and 61.6 ps to 65.3 ps before (schematic, typical).

Return-to-zero device
---------------------

The first mode device was an lvt nfet from vdd to ``nhold`` with its gate on
``rz``. It sees the same gate-source voltage as the hold pair, so the two share
the hold current by width. At the hold pair's width the released pair still
regenerated (0.19 V between the outputs at the end of the zero half), and at
four times its width it kept about a fifth of the current, with a loop gain
near 0.8. The outputs then parted with a time constant of 0.3 ns, and at the
end of each zero half the DAC output still held 8 % of the code's level:
``rz_zero`` read 3.38 LSB (schematic, typical).

A pfet from vdd with its gate on the inverted ``rz`` lifts ``nhold`` to
0.15 V below vdd instead, which cuts the hold pair off. The slave outputs now
meet within 2 mV in 0.4 ns, and ``rz_zero`` reads 0.28 LSB (schematic,
typical). What is left follows the next code: with the clock low, the track
clock device still leaks about 0.3 % of the tail into the track pair, which
the masters steer, and with no hold pair to fight it this leaves about 1 mV
between a slave's outputs. The worst zero half is the wrap from code 63 to
code 0, where every master changes.

With the latches drawn and extracted, ``rz_zero`` and ``rz_mode_change``
read 0.63 LSB at typical (rz bench, latches and core extracted), against the
0.5 LSB of both rows, so both stand in signoff/pending. In the zero half the
track-side clock device is off (7 nA at the operating point with ``ckp`` at
1.39 V, because ``ntail`` sits at 0.89 V), so ``ntrack`` floats. The masters
are transparent in the same half and present the next code, and the track
pair then charges ``ntrack`` up towards the higher of its gates as a source
follower. That charging current runs through one load, and it decays slowly
as the track device goes into weak inversion: ``ntrack`` of cell 0's slave
rises from 1.07 V to 1.20 V over the zero half, and the slave's outputs end it
about 1.2 mV to 3 mV apart, with the sign of the next code (rz bench, probe of
cell 0, latches and core extracted, typical). The extracted neutraliser gates
and wiring on ``ntrack`` make the charge larger than in the schematic. The attempts so far:

1. The lvt nfet mode device from vdd: 3.38 LSB (schematic, typical).
2. The pfet mode device: 0.28 LSB on the schematic latches, 0.62 LSB with
   the latches extracted (typical, both at a 50 ps step; the zero halves need
   25 ps, where the extracted figure is 0.63 LSB).
3. The hold-side clock device 1.4 times wider in every weight, first taken
   for a leak through the track-side clock device: 0.622 LSB (latches and core
   extracted, typical, 50 ps step), no better, which pointed to the floating
   ``ntrack``.

What is left to try is to hold ``ntrack`` in the zero half (a small sink
that only the mode and the hold clock enable, so that it cannot steer the
next code into an NRZ hold), or less capacitance on ``ntrack``.

Binary cells late at the output
-------------------------------

With the slaves lined up within 6 ps in the latch bench, the cells' output
currents still spread 21 ps to 25 ps over the four corners (``cell_timing``,
extracted core, slaves from their schematic), the binary cells late. Almost
all of it was in the slaves. The extracted core puts 3.5 fF to 4.8 fF of
wiring on every switch-gate net (5.3 fF to 8.0 fF once the gates are
contacted at both ends), about the same for every weight, and the slaves'
scales had not counted it. The weight-1 slave's load is 4.7 times the unary
one's, so the same few femtofarads slow it most. The switch pair and the
common-source node add less than 2 ps: with the binary cells' common-source
wiring removed, the spread moved by 0.2 ps, and with the core's gate lines
removed it fell to 6.7 ps.

The scales of slicesteer_latch4, 2 and 1 were raised from 2.85, 1.75 and
1.08 to 3.42, 2.625 and 1.73 (factors of 1.2, 1.5 and 1.6), with each load
shortened at its kit width for the same swing. The spread at typical fell
from 22.2 ps to 5.6 ps with the hand-added gate delays (schematic latches,
extracted core before the gates were contacted at both ends). The masters
are slicesteer_latch1 too, so they grew with it.

The drawn latches moved the balance again (below), and the final scales are
4.6, 3.0, 2.4 and 1.85 for slicesteer_latch8, 4, 2 and 1. With the latches and
the core extracted, ``cell_skew`` reads 3.0, 2.2, 1.9 and 4.9 ps at typical,
slow_cold, slow_hot and fast_hot (``cell_timing``), and the latch bench, whose
slaves now carry the core's gate lines as well, gives a ``latch_skew`` of
5.9 ps to 8.8 ps over the four corners. The slave outputs themselves need no
skew to line the output currents up, so ``latch_skew`` keeps its meaning.

Static bench held one period a code
-----------------------------------

The static bench held every code for two periods. The level is read in the
last tenth of the hold, where the next code has already reached the masters
in either case, so one period does. At typical the worst INL moved from
0.0140 LSB to 0.0137 LSB, the DNL from 0.0160 LSB to 0.0154 LSB and full scale
by 0.6 uA, and over draws 1 and 2 the worst INL moved by 0.9 mLSB and the DNL
by 0.5 mLSB (schematic latches, extracted core). Each run simulates 141 ns
instead of 270 ns.

Supply split of the tone bench
------------------------------

The tone bench read each latch's tail current from its devices by name. An
extracted latch has its devices renumbered, so the split into slaves,
masters and clock buffer now comes from the latch bench, which feeds each
group from its own supply, and the tone bench prints the DAC's power alone.

Drawn latches
-------------

The first drawn latches slowed every slave. The extracted slaves' time
constants rose from 60 ps to 65 ps to 80 ps to 92 ps, their delay from the
buffered clock from 59 ps to 90 ps, and the clock buffer's own delay from
35 ps to 59 ps, because each latch brings about 5 fF of clock wiring on
``ckp`` and 9.5 fF on ``ckn`` (latch bench, typical). The weight-1 cell came
25 ps after the unary ones (``cell_timing``). Three things were behind it:

- Each output carried about 8.3 fF of wiring and, in slicesteer_latch8,
  8.5 um2 of junction against 5.3 um2 in the schematic. A neutraliser has
  its drain and source on one output, and Magic then writes the whole net's
  diffusion on its source as well, so every square micrometre saved on an
  output counts about twice. Output regions at their least contacted length,
  the neutralisers sharing their output regions, and each output taken to its
  pin over its own load brought the wiring to about 5.7 fF and the junction to
  6.8 um2.
- The loads, track, hold and clock pairs were drawn with many narrow fingers,
  52 transistors a latch, which doubled the CPU time of every whole-DAC run
  against the schematic's 17 (below). The tail, keephold, clock and mode
  devices are now drawn as one or two lying fingers, 29 transistors a latch.
  The tail is then two fingers of 4.6 um (slicesteer_latch1) to 11.5 um
  (slicesteer_latch8) against the bias diode's 5 um, and the latch bench
  reads a slave swing of 0.41 V to 0.48 V over the four corners.
- The couplings from ``nhold``, ``ntrack`` and ``ckn`` into the outputs came
  out at up to 1.4 fF before the outputs and sources were contacted at
  opposite ends of their fingers, so that their li strips no longer run side
  by side. The largest is now 0.274 fF (``latch_coupling``), against 0.3 fF.

The extra fixed load on every latch slows the small slaves most, so the
slaves were sized again on the extracted latches (above). The step bench
then reads a clock kick of 0.17 LSB and settling in 0.50 ns at typical, and
signoff/latch.toml, with the core from its schematic, a kick of 0.13 LSB to
0.17 LSB and settling in 0.38 ns to 0.54 ns over the four corners. The
neutralisers were left at their schematic widths, since the extracted kick
is below the schematic's.

Hand estimates that no simulation carries: in slicesteer_latch8's hold row
about 1.45 um of each 2.08 um finger is uncontacted, which adds roughly 15 mV
of diffusion drop at the hold pair's sources.

Run time with the latches extracted
-----------------------------------

CPU seconds of one run at typical, three runs at a time, with the latches
from their schematic and extracted (29 transistors a latch):

============  =========  =========  =====
bench         schematic  extracted  ratio
============  =========  =========  =====
step          46         60         1.30
static        29         42         1.43
tone          103        151        1.46
function      216        310        1.43
rz            80         86         1.08
cell_timing   53         48         0.91
bias          45         48         1.07
model         63         97         1.55
agreement     195        308        1.58
============  =========  =========  =====

The model and agreement figures include the model's new full-scale run
(about 18 s). With 52 transistors a latch the ratios were 1.77 to 2.45.

Model against the lined-up DAC
------------------------------

The row ``error_spur_agreement`` compares the largest error spur of the
model with that of the extracted DAC on 27/128 at typical. It was met at
0.14 dB while the binary cells came 7 ps to 26 ps late, but most of the
model's spur was made by that skew. With the output edges lined up the
transistors' spur stays near -67 dBc at bin 47 while the model's fell to
-85 dBc. A regression of the difference between the two records on the
code step d shows that the transistors' transitions come about 0.07 ps later
for every code of the step, which gives an error in d|d| and a third harmonic
near -69 dBc. With the loads cut to 2.5 ohm and 10 pF the transistors' spur
fell by 5.5 dB, so about half of it moves with the output swing. An ideal
clock into the latches and a stiff ``vtail`` changed it by less than 1 dB.
The attempts:

1. The model as before, with the edges lined up: a gap of 18.0 dB (model
   -84.8 dBc, DAC -66.9 dBc, latches and core extracted, typical).
2. A step delay from the transistors: a full-scale run with the application
   load gives the extra delay of a full-scale step over what the cells' own
   figures predict (about 5.7 ps rising and 2.1 ps falling at typical), and
   the model delays every switching cell by that times the period's share of
   full scale. Gap 4.76 dB (model -71.6 dBc, DAC -66.9 dBc, both at bin 47).
3. Before the latches were drawn, the step delay taken instead as a line
   through a one-cell and a full-scale step: with the line's offsets the
   model's bin 47 came to -74.7 dBc, and with its slope alone the model's
   largest spur moved to bin 54 at -65.4 dBc, about 3.6 dB from the
   transistors (offline runs of the model on one cell file, schematic
   latches).

The transistors' bin 47 and bin 54 lie at phases that no delay at the
transition gives, so the rest is a distortion of the settling that the
model does not hold. The row stands in signoff/pending with 4.76 dB.

Output conductance of the weight-1 cell
---------------------------------------

The model bench stopped in 2 of its 20 draws with "cell 9 has a negative
output conductance" (-3.4 nS and -4.2 nS), while the other draws gave 3 nS to
33 nS for that cell. A cell's figure is its own current change over the
output step, less the change of the baseline with every cell off, and the
baseline holds the leak of every off switch: 133 nA into ``outp`` in all,
which moves by 12 nA over the 50 mV step. So the figure is the cell's on-side
conductance less its own off switch's, and for a single unit with its
threshold drawn low the off switch's can be the larger. The bench now keeps
such a figure, as the model's level equation takes it, and refuses only a
conductance beyond 40 uS, a thousandth of the load's, which no cell of 63
units can have.
