* slicesteer bias

.subckt slicesteer_bias iref vbn vbp vtail vdd vss

* reference mirror, low-voltage cascode
* unit is 10/1 at 63.49 uA; 7.9/1 carries the 50 uA reference at the same density, both on the flat part of the width curve
xref ref iref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=1 ad=2.29 as=2.29 pd=16.38 ps=16.38
* cascode at the cells' cascode density (6 um per unit current), so ref sits at the unit source's drain voltage
xrefc iref vcas ref vss sky130_fd_pr__nfet_01v8 w=4.72 l=0.3 ad=1.37 as=1.37 pd=10.02 ps=10.02

* vbn filter, 20 kohm into the array's gates (about 6 pF); it carries no dc current, so vbn equals iref
xfilter iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=20

* cascode bias, the same replica stack as every cell
xload vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc vcas vcas rep vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrs rep vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdec vss vcas vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp, 50 uA into a pmos diode; every local bias mirrors a quarter of it
* a copy of the reference device and its cascode, so the current is 50 uA on the flat part of the width curve
xpn pn iref vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=1 ad=2.29 as=2.29 pd=16.38 ps=16.38
xpnc vbp vcas pn vss sky130_fd_pr__nfet_01v8 w=4.72 l=0.3 ad=1.37 as=1.37 pd=10.02 ps=10.02
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* vtail, 50 uA into an nmos diode at 10 uA/um; tails use l=0.5 and scale width with current
xtp vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
xtd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bias lines to the array and the latch row
cvbn vbn vss 30f
cvbp vbp vss 15f
cvtail vtail vss 40f
.ends slicesteer_bias
