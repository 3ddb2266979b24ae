* slicesteer bias

.subckt slicesteer_bias iref vbn vbp vtail vdd vss

* Precision devices are single-finger instances of one size, so that every
* finger draws its own mismatch and each ratio holds in one model bin.

* reference pre-mirror, nmos stage
* 4/7 fingers at 7.1 uA, in strong inversion for matching; seven take the reference and eight copy it, for 8/7
xin0 drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1 drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin3 drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4 drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin5 drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin6 drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout0 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout2 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout3 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout4 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout5 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout6 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout7 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input cascode, 8/1 at 10 uA a finger, so the input fingers' drain follows pgate as the output fingers' drain does
xinc0 iref shift drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinc1 iref shift drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinc2 iref shift drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinc3 iref shift drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinc4 iref shift drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift, the same fingers as a diode on pgate, so shift sits one cascode gate-source voltage above it
xshift0 shift shift pgate vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xshift1 shift shift pgate vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference pre-mirror, pmos stage
* 48/4 fingers at 19.05 uA, 0.22 % of gain sigma for the stage; two diode fingers and the level shift's
* finger take the nmos stage's 57.14 uA
xpdiode0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpdiode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpshift shift pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* ten fingers into the reference devices, for 10/3
xpout0 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout1 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout2 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout3 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout4 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout5 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout6 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout7 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout8 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout9 refgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* reference devices, low-voltage cascode
* three copies of the unit source at its current, 190.5 uA in all, for a third of a unit's threshold sigma
xref0 ref refgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref1 ref refgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref2 ref refgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one 12/0.3 finger, the 4 um per unit current and model bin of the weight-8 cells' cascode fingers,
* so ref sits at the unit source's drain voltage
xrefc refgate vcas ref vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vbn filter, 20 kohm into the array's gates (about 6 pF); it carries no dc current, so vbn equals refgate
xfilter refgate vbn vss sky130_fd_pr__res_high_po w=0.35 l=20

* cascode bias: two copies of the cell's replica stack on one node, which cuts the spread of vcas
* against the cells' own stacks by 1.4 for 12.5 uA more
xload0 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc0 vcas vcas rep0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs0 rep0 vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload1 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc1 vcas vcas rep1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs1 rep1 vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 130 fF, as in every cell
xdec vss vcas vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp, 50 uA into a pmos diode; every local bias mirrors a quarter of it
* 7.9/1 on refgate carries 50 uA at the unit's density, on the flat part of the width curve
xpn pn refgate vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=1 ad=2.29 as=2.29 pd=16.38 ps=16.38
* cascode at 4.72/0.3 keeps pn near the reference's drain
xpnc vbp vcas pn vss sky130_fd_pr__nfet_01v8 w=4.72 l=0.3 ad=1.37 as=1.37 pd=10.02 ps=10.02
* start-up, beside the cascode: vbp needs vcas for its current and vcas needs vbp, so both can rest
* at zero with refgate at vdd; 1/0.5 then passes xpn's current, and in operation carries little of it
xstart vbp refgate pn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four times the local bias source (8/0.5)
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* vtail, 50 uA into an nmos diode at 10 uA/um; tails use l=0.5 and scale width with current
* a copy of the vbp diode
xtp vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
* 5/0.5 at 50 uA
xtd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bias lines to the array and the latch row
cvbn vbn vss 30f
cvbp vbp vss 15f
cvtail vtail vss 40f
.ends slicesteer_bias
