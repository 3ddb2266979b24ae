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
