* CML retiming latches

* One subcircuit per weight, each drawn on its own. Every device scales with the
* slave's load (switch gates, the core's gate lines, the lines from the latch row
* and its own drawn wiring), so slicesteer_latch8, 4, 2 and 1 run at scales 4.6,
* 3.0, 2.4 and 1.85, where their weights' share of slicesteer_latch8 would give
* 2.3, 1.15 and 0.575. The core's
* gate lines and each latch's own wiring load every cell by about the same
* amount, so the small slaves need more than their share of current to reach the
* output with the unary cells (cell_timing, latches and core extracted).
* slicesteer_latch1 is also the master, which ties rz low.
* The loads are res_high_po at the kit's widths (0.35, 0.69, 1.41 um), each as long
* as its weight's resistance needs: 1.75, 2.69, 3.36 and 4.36 kohm at 8, 4, 2 and 1.

.subckt slicesteer_latch8 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=6.39 $ 1.75 kohm, 0.45 V swing at the tail current
xloadn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=6.39 $ 1.75 kohm, 0.45 V swing at the tail current

* track the input
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=3.22 l=0.15 ad=0.935 as=0.935 pd=7.02 ps=7.02 $ 70 uA/um, least drain load that still steers on a 0.35 V input
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=3.22 l=0.15 ad=0.935 as=0.935 pd=7.02 ps=7.02 $ 70 uA/um, least drain load that still steers on a 0.35 V input

* hold the state
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=3.68 l=0.15 ad=1.065 as=1.065 pd=7.94 ps=7.94 $ 60 uA/um, keeps ntail high enough to turn the track side off at ss, 1.62 V, res low
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=3.68 l=0.15 ad=1.065 as=1.065 pd=7.94 ps=7.94 $ 60 uA/um, keeps ntail high enough to turn the track side off at ss, 1.62 V, res low

* release the hold pair in return-to-zero mode
* With rz high the pfet lifts nhold to about 0.15 V below vdd, so the hold pair
* is cut off while the clock holds, the hold current flows into vdd, both outputs
* rise to vdd and both switches of the cell conduct. An nfet from vdd sees the same
* gate-source voltage as the hold pair, which then kept a fifth of the current and
* let the outputs part again with a time constant of 0.3 ns (schematic, typical).
* With rz low the pfet is off and only loads nhold.
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.15 ad=2 as=2 pd=14.38 ps=14.38 $ 0.15 V drop at the hold and keep-alive currents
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
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.15 ad=0.665 as=0.665 pd=5.18 ps=5.18 $ half the kick's cancelling overlap, from ntrack
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.15 ad=0.665 as=0.665 pd=5.18 ps=5.18 $ half the kick's cancelling overlap, from ntrack
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.665 as=0.665 pd=5.18 ps=5.18 $ the other half, from the hold clock; regular threshold stays off with the clock high
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.665 as=0.665 pd=5.18 ps=5.18 $ the other half, from the hold clock; regular threshold stays off with the clock high

* steer with the clock
* The hold-side device is 2.5 times wider than the track side. Its lower drop lifts ntail
* while holding, so the track-side device stays off when a 0.35 V clock swing (fast_hot)
* would otherwise let the master's new data leak into the held output.
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.335 as=1.335 pd=9.78 ps=9.78 $ 50 uA/um, light clock load
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 nf=2 ad=2.5 as=2.5 pd=18.12 ps=18.12 $ 20 uA/um, ntail headroom in hold

* keep the hold pair alive
* About 15 % of the tail flows in the hold pair at all times. Without it the hold
* pair's source floats up while the latch tracks, and the clock must first pull it
* down. That leaves a gap in the output current at every falling clock edge, and the
* switch gates kick the DAC output by more than 0.5 LSB. The track pair gets no such
* sink, because it would steer the next code into the held output.
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1 as=1 pd=7.48 ps=7.48 $ 10 uA/um, 15 % of the tail

* sink the tail current
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.5 nf=2 ad=5 as=5 pd=35.37 ps=35.37 $ 10 uA/um, two lying fingers
.ends slicesteer_latch8

* slicesteer_latch8 at scale 3.0
.subckt slicesteer_latch4 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=4.58 $ 2.69 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=4.58 $ 2.69 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.695 as=0.695 pd=5.38 ps=5.38
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.695 as=0.695 pd=5.38 ps=5.38
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.63 as=1.63 pd=12.12 ps=12.12

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.65 as=0.65 pd=5.08 ps=5.08
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=3.26 as=3.26 pd=23.37 ps=23.37
.ends slicesteer_latch4

* slicesteer_latch8 at scale 2.4
.subckt slicesteer_latch2 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=6.01 $ 3.36 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=6.01 $ 3.36 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.485 as=0.485 pd=3.94 ps=3.94
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.485 as=0.485 pd=3.94 ps=3.94
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.15 ad=0.555 as=0.555 pd=4.42 ps=4.42
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.15 ad=0.555 as=0.555 pd=4.42 ps=4.42
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.045 as=1.045 pd=7.78 ps=7.78
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.695 as=0.695 pd=5.38 ps=5.38
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
.ends slicesteer_latch2

* slicesteer_latch8 at scale 1.85
.subckt slicesteer_latch1 dp dn ckp ckn qp qn rz vtail vdd vss

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w=0.35 l=3.41 $ 4.36 kohm
xloadn vdd qn vss sky130_fd_pr__res_high_po w=0.35 l=3.41 $ 4.36 kohm

* track, hold and release
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.295 l=0.15 ad=0.375 as=0.375 pd=3.17 ps=3.17
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1.295 l=0.15 ad=0.375 as=0.375 pd=3.17 ps=3.17
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.48 l=0.15 ad=0.43 as=0.43 pd=3.54 ps=3.54
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w=1.48 l=0.15 ad=0.43 as=0.43 pd=3.54 ps=3.54
xmode nhold rzb vdd vdd sky130_fd_pr__pfet_01v8 w=2.775 l=0.15 ad=0.805 as=0.805 pd=6.13 ps=6.13
xinvertp rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvertn rzb rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* neutralise the kick
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w=0.925 l=0.15 ad=0.27 as=0.27 pd=2.43 ps=2.43
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w=0.925 l=0.15 ad=0.27 as=0.27 pd=2.43 ps=2.43
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w=0.925 l=0.15 ad=0.27 as=0.27 pd=2.43 ps=2.43
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w=0.925 l=0.15 ad=0.27 as=0.27 pd=2.43 ps=2.43

* steer with the clock
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.535 as=0.535 pd=4.28 ps=4.28
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w=4.625 l=0.15 nf=2 ad=1.005 as=1.005 pd=7.81 ps=7.81

* keep the hold pair alive and sink the tail
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w=1.39 l=0.5 ad=0.405 as=0.405 pd=3.36 ps=3.36
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=0.5 nf=2 ad=2.01 as=2.01 pd=14.745 ps=14.745
.ends slicesteer_latch1
