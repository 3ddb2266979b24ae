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
vclkp clkp_source 0 pulse({vdd-0.5} {vdd-0.1} 0.45n 100p 100p 0.9n 2n)
vclkn clkn_source 0 pulse({vdd-0.1} {vdd-0.5} 0.45n 100p 100p 0.9n 2n)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 clkp clkn iref outp outn vdd 0 slicesteer_dac
