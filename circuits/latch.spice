* CML retiming latches

* One subcircuit per weight, each drawn on its own. Every device scales with the
* slave's load (switch gates, gate line and its own devices), so slicesteer_latch4,
* 2 and 1 run at 2.85, 1.75 and 1.08 times the current of an eighth of
* slicesteer_latch8 (scale 5.2) and every slave settles with the same time constant.
* slicesteer_latch1 is also the master, which ties rz low.
* The loads are res_high_po at the kit's widths (0.35, 0.69, 1.41 um), each as long
* as its weight's resistance needs: 1.55, 2.87, 4.77 and 7.47 kohm at 8, 4, 2 and 1.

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

* slicesteer_latch8 at scale 2.85
.subckt slicesteer_latch4 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=4.97 $ 2.87 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=4.97 $ 2.87 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.995 l=0.15 ad=0.58 as=0.58 pd=4.57 ps=4.57
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.995 l=0.15 ad=0.58 as=0.58 pd=4.57 ps=4.57
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.28 l=0.15 ad=0.66 as=0.66 pd=5.14 ps=5.14
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.28 l=0.15 ad=0.66 as=0.66 pd=5.14 ps=5.14
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=4.275 l=0.15 ad=1.24 as=1.24 pd=9.13 ps=9.13
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=1.425 l=0.15 ad=0.415 as=0.415 pd=3.43 ps=3.43
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=1.425 l=0.15 ad=0.415 as=0.415 pd=3.43 ps=3.43
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=1.425 l=0.15 ad=0.415 as=0.415 pd=3.43 ps=3.43
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=1.425 l=0.15 ad=0.415 as=0.415 pd=3.43 ps=3.43

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.825 as=0.825 pd=6.28 ps=6.28
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=7.125 l=0.15 nf=3 ad=1.375 as=1.375 pd=10.66 ps=10.66

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=2.14 l=0.5 ad=0.62 as=0.62 pd=4.86 ps=4.86
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.5 nf=3 ad=2.755 as=2.755 pd=20.16 ps=20.16
.ends slicesteer_latch4

* slicesteer_latch8 at scale 1.75
.subckt slicesteer_latch2 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=9.0 $ 4.77 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=9.0 $ 4.77 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.225 l=0.15 ad=0.355 as=0.355 pd=3.03 ps=3.03
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.225 l=0.15 ad=0.355 as=0.355 pd=3.03 ps=3.03
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.405 as=0.405 pd=3.38 ps=3.38
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.405 as=0.405 pd=3.38 ps=3.38
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=2.625 l=0.15 ad=0.76 as=0.76 pd=5.83 ps=5.83
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.15 ad=0.255 as=0.255 pd=2.33 ps=2.33
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.15 ad=0.255 as=0.255 pd=2.33 ps=2.33
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.255 as=0.255 pd=2.33 ps=2.33
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.255 as=0.255 pd=2.33 ps=2.33

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.505 as=0.505 pd=4.08 ps=4.08
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.15 nf=2 ad=0.95 as=0.95 pd=7.43 ps=7.43

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.5 ad=0.38 as=0.38 pd=3.2 ps=3.2
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=0.5 nf=2 ad=1.905 as=1.905 pd=14 ps=14
.ends slicesteer_latch2

* slicesteer_latch8 at scale 1.08
.subckt slicesteer_latch1 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.35 l=6.52 $ 7.47 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.35 l=6.52 $ 7.47 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=0.755 l=0.15 ad=0.22 as=0.22 pd=2.09 ps=2.09
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=0.755 l=0.15 ad=0.22 as=0.22 pd=2.09 ps=2.09
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=0.865 l=0.15 ad=0.25 as=0.25 pd=2.31 ps=2.31
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=0.865 l=0.15 ad=0.25 as=0.25 pd=2.31 ps=2.31
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=1.62 l=0.15 ad=0.47 as=0.47 pd=3.82 ps=3.82
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.155 as=0.155 pd=1.66 ps=1.66
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.155 as=0.155 pd=1.66 ps=1.66
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.155 as=0.155 pd=1.66 ps=1.66
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.155 as=0.155 pd=1.66 ps=1.66

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 ad=0.315 as=0.315 pd=2.74 ps=2.74
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1 ad=0.785 as=0.785 pd=5.98 ps=5.98

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=0.81 l=0.5 ad=0.235 as=0.235 pd=2.2 ps=2.2
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 nf=1 ad=1.565 as=1.565 pd=11.38 ps=11.38
.ends slicesteer_latch1
