* slicesteer bench fixture

.include ../circuits/dac.spice

* solver
* KLU runs the whole DAC in about three quarters of the time of Sparse 1.3, to
* the same figures. It breaks .noise, so the noise deck keeps Sparse.
.options klu

* supplies: the DAC, its loads and the reference each on their own
.param vdd=1.8
vdd vdd 0 {vdd}
vload load 0 {vdd}
vref refsupply 0 {vdd}

* reference, 50 uA
iref refsupply iref 50u

* loads
rloadp load outp 25
rloadn load outn 25
cloadp outp 0 1p
cloadn outn 0 1p

* clock, CML levels through 50 ohm, rising at 0.5 + 2n ns
* The clock starts high and first falls at 1.5 ns, so the masters hold at time zero.
vclkp clkp_source 0 pulse({vdd-0.1} {vdd-0.5} 1.45n 100p 100p 0.9n 2n)
vclkn clkn_source 0 pulse({vdd-0.5} {vdd-0.1} 1.45n 100p 100p 0.9n 2n)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* start the masters at code 0
* The logic drives every d and db to 0 V at the operating point, where a latch
* rests balanced with both switches of every cell half on. The unit drains then
* sit 20 mV low, and when the latches resolve they lift vbn through the units'
* gate-drain capacitance, which takes about 100 ns to return through the vbn
* filter. Each master is released at time zero and comes within 10 mV of its
* own levels in 0.3 ns. The values are plain numbers, because a .nodeset line
* with braces ran the whole deck at the 1.8 V above, whatever the corner.
.ic v(xdac.mp0)=1.1 v(xdac.mn0)=1.7 v(xdac.mp1)=1.1 v(xdac.mn1)=1.7 v(xdac.mp2)=1.1 v(xdac.mn2)=1.7
.ic v(xdac.mp3)=1.1 v(xdac.mn3)=1.7 v(xdac.mp4)=1.1 v(xdac.mn4)=1.7 v(xdac.mp5)=1.1 v(xdac.mn5)=1.7
.ic v(xdac.mp6)=1.1 v(xdac.mn6)=1.7 v(xdac.mp7)=1.1 v(xdac.mn7)=1.7 v(xdac.mp8)=1.1 v(xdac.mn8)=1.7
.ic v(xdac.mp9)=1.1 v(xdac.mn9)=1.7

* mode pin through 50 ohm, its source in each bench
rrz rz_source rz 50

xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 clkp clkn rz iref outp outn vdd 0 slicesteer_dac
