* CML retiming latches

* One subcircuit per weight, each drawn on its own. Every device scales with the
* slave's load (switch gates, the core's gate lines, the lines from the latch row
* and its own devices), so slicesteer_latch4, 2 and 1 run at 3.42, 2.625 and 1.73
* times the current of an eighth of slicesteer_latch8 (scale 5.2). The core's own
* switch-gate lines load every cell by about the same 5 to 8 fF, so the small
* slaves need more than their share to reach the output with the unary cells.
* slicesteer_latch1 is also the master, which ties rz low.
* The loads are res_high_po at the kit's widths (0.35, 0.69, 1.41 um), each as long
* as its weight's resistance needs: 1.55, 2.36, 3.07 and 4.66 kohm at 8, 4, 2 and 1.

.subckt slicesteer_latch8 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ 1.55 kohm, 0.45 V swing at the tail current
xloadn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ 1.55 kohm, 0.45 V swing at the tail current

* track the input
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=3.64 l=0.15 ad=1.055 as=1.055 pd=7.86 ps=7.86 $ 70 uA/um, least drain load that still steers on a 0.35 V input
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=3.64 l=0.15 ad=1.055 as=1.055 pd=7.86 ps=7.86 $ 70 uA/um, least drain load that still steers on a 0.35 V input

* hold the state
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15 ad=1.205 as=1.205 pd=8.9 ps=8.9 $ 60 uA/um, keeps ntail high enough to turn the track side off at ss, 1.62 V, res low
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15 ad=1.205 as=1.205 pd=8.9 ps=8.9 $ 60 uA/um, keeps ntail high enough to turn the track side off at ss, 1.62 V, res low

* release the hold pair in return-to-zero mode
* With rz high the pfet lifts nhold to about 0.15 V below vdd, so the hold pair
* is cut off while the clock holds, the hold current flows into vdd, both outputs
* rise to vdd and both switches of the cell conduct. An nfet from vdd sees the same
* gate-source voltage as the hold pair, which then kept a fifth of the current and
* let the outputs part again with a time constant of 0.3 ns (schematic, typical).
* With rz low the pfet is off and only loads nhold.
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.26 as=2.26 pd=16.18 ps=16.18 $ 0.15 V drop at the hold and keep-alive currents
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, least size
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, least size

* neutralise the hold pair's source swing
* At each clock edge nhold moves by about 0.2 V, and the on hold device's
* gate-source capacitance carries it into the high output, which is the on
* switch's gate, so the DAC output kicks. ntrack and the hold clock move the
* other way at the same edges, ntrack a little late and the clock a little
* early. Each device here is always off (its gate stays below its drain and
* source by more than a threshold), so only its overlap capacitance couples the
* output to ntrack or to the hold clock, and the two together cancel most of
* the kick at both edges.
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.755 as=0.755 pd=5.78 ps=5.78 $ half the kick's cancelling overlap, from ntrack
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.755 as=0.755 pd=5.78 ps=5.78 $ half the kick's cancelling overlap, from ntrack
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.755 as=0.755 pd=5.78 ps=5.78 $ the other half, from the hold clock; regular threshold stays off with the clock high
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.755 as=0.755 pd=5.78 ps=5.78 $ the other half, from the hold clock; regular threshold stays off with the clock high

* steer with the clock
* The hold-side device is 2.5 times wider than the track side. Its lower drop lifts ntail
* while holding, so the track-side device stays off when a 0.35 V clock swing (fast_hot)
* would otherwise let the master's new data leak into the held output.
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.51 as=1.51 pd=10.98 ps=10.98 $ 50 uA/um, light clock load
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=5 ad=2.26 as=2.26 pd=17.34 ps=17.34 $ 20 uA/um, ntail headroom in hold

* keep the hold pair alive
* About 15 % of the tail flows in the hold pair at all times. Without it the hold
* pair's source floats up while the latch tracks, and the clock must first pull it
* down. That leaves a gap in the output current at every falling clock edge, and the
* switch gates kick the DAC output by more than 0.5 LSB. The track pair gets no such
* sink, because it would steer the next code into the held output.
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ 10 uA/um, 15 % of the tail

* sink the tail current
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=5 ad=4.525 as=4.525 pd=32.94 ps=32.94 $ 10 uA/um, fingers near the 5 um bias diode to hold the mirror ratio over corners
.ends slicesteer_latch8

* slicesteer_latch8 at scale 3.42
.subckt slicesteer_latch4 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=3.88 $ 2.36 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=3.88 $ 2.36 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=2.395 l=0.15 ad=0.695 as=0.695 pd=5.37 ps=5.37
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=2.395 l=0.15 ad=0.695 as=0.695 pd=5.37 ps=5.37
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.735 l=0.15 ad=0.795 as=0.795 pd=6.05 ps=6.05
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.735 l=0.15 ad=0.795 as=0.795 pd=6.05 ps=6.05
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=5.13 l=0.15 ad=1.49 as=1.49 pd=10.84 ps=10.84
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=1.71 l=0.15 ad=0.495 as=0.495 pd=4 ps=4
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=1.71 l=0.15 ad=0.495 as=0.495 pd=4 ps=4
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.15 ad=0.495 as=0.495 pd=4 ps=4
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.15 ad=0.495 as=0.495 pd=4 ps=4

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=3.42 l=0.15 ad=0.99 as=0.99 pd=7.42 ps=7.42
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=8.55 l=0.15 nf=3 ad=1.655 as=1.655 pd=12.56 ps=12.56

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=2.565 l=0.5 ad=0.745 as=0.745 pd=5.71 ps=5.71
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=17.1 l=0.5 nf=3 ad=3.305 as=3.305 pd=23.96 ps=23.96
.ends slicesteer_latch4

* slicesteer_latch8 at scale 2.625
.subckt slicesteer_latch2 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=5.4 $ 3.07 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=5.4 $ 3.07 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.84 l=0.15 ad=0.535 as=0.535 pd=4.26 ps=4.26
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.84 l=0.15 ad=0.535 as=0.535 pd=4.26 ps=4.26
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=3.94 l=0.15 ad=1.145 as=1.145 pd=8.46 ps=8.46
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.76 as=0.76 pd=5.83 ps=5.83
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=6.56 l=0.15 nf=3 ad=1.27 as=1.27 pd=9.905 ps=9.905

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=1.97 l=0.5 ad=0.57 as=0.57 pd=4.52 ps=4.52
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=13.125 l=0.5 nf=3 ad=2.54 as=2.54 pd=18.66 ps=18.66
.ends slicesteer_latch2

* slicesteer_latch8 at scale 1.73
.subckt slicesteer_latch1 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.35 l=3.71 $ 4.66 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.35 l=3.71 $ 4.66 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.21 l=0.15 ad=0.35 as=0.35 pd=3 ps=3
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.21 l=0.15 ad=0.35 as=0.35 pd=3 ps=3
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.385 l=0.15 ad=0.4 as=0.4 pd=3.35 ps=3.35
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.385 l=0.15 ad=0.4 as=0.4 pd=3.35 ps=3.35
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=2.595 l=0.15 ad=0.755 as=0.755 pd=5.77 ps=5.77
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=0.865 l=0.15 ad=0.25 as=0.25 pd=2.31 ps=2.31
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=0.865 l=0.15 ad=0.25 as=0.25 pd=2.31 ps=2.31
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=0.865 l=0.15 ad=0.25 as=0.25 pd=2.31 ps=2.31
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=0.865 l=0.15 ad=0.25 as=0.25 pd=2.31 ps=2.31

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=1.73 l=0.15 ad=0.5 as=0.5 pd=4.04 ps=4.04
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=4.325 l=0.15 nf=2 ad=0.94 as=0.94 pd=7.36 ps=7.36

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=1.295 l=0.5 ad=0.375 as=0.375 pd=3.17 ps=3.17
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=8.65 l=0.5 nf=2 ad=1.88 as=1.88 pd=13.845 ps=13.845
.ends slicesteer_latch1
