* CML retiming latch

.subckt slicesteer_latch dp dn ckp ckn qp qn vtail vdd vss weight=1

* scale each slice by weight
* The scale follows the load that each slave drives (switch gates, wire and its own
* devices), so the x4, x2 and x1 slaves run above their weight's share of current
* and every slave settles with the same time constant. Weight 1 also sets the master.
.param scale = {weight == 8 ? 5.2 : weight == 4 ? 2.85 : weight == 2 ? 1.75 : 1.08}
.param fingers = {weight == 8 ? 5 : weight == 4 ? 3 : weight == 2 ? 2 : 1}
.param wload = {weight == 8 ? 1.725 : weight == 4 ? 0.925 : weight == 2 ? 0.56 : 0.37}
.param wtrack = {0.7*scale} whold = {0.8*scale} wtail = {5*scale}
.param wneutral = {0.5*scale} wclockneutral = {0.5*scale}
.param wclock = {1.0*scale} wclockhold = {2.5*scale}

* pull up with the loads
xloadp vdd qp vss sky130_fd_pr__res_high_po w={wload} l=7 $ 0.40 V swing at the tail current
xloadn vdd qn vss sky130_fd_pr__res_high_po w={wload} l=7 $ 0.40 V swing at the tail current

* track the input
xtrackp qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w={wtrack} l=0.15 ad={0.29*wtrack} as={0.29*wtrack} pd={2*wtrack+0.58} ps={2*wtrack+0.58} $ 70 uA/um, least drain load that still steers on a 0.35 V input
xtrackn qp dn ntrack vss sky130_fd_pr__nfet_01v8_lvt w={wtrack} l=0.15 ad={0.29*wtrack} as={0.29*wtrack} pd={2*wtrack+0.58} ps={2*wtrack+0.58} $ 70 uA/um, least drain load that still steers on a 0.35 V input

* hold the state
xholdp qn qp nhold vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 ad={0.29*whold} as={0.29*whold} pd={2*whold+0.58} ps={2*whold+0.58} $ 60 uA/um, keeps ntail high enough to turn the track side off at ss, 1.62 V, res low
xholdn qp qn nhold vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 ad={0.29*whold} as={0.29*whold} pd={2*whold+0.58} ps={2*whold+0.58} $ 60 uA/um, keeps ntail high enough to turn the track side off at ss, 1.62 V, res low

* neutralise the hold pair's source swing
* At each clock edge nhold moves by about 0.2 V, and the on hold device's
* gate-source capacitance carries it into the high output, which is the on
* switch's gate, so the DAC output kicks. ntrack and the hold clock move the
* other way at the same edges, ntrack a little late and the clock a little
* early. Each device here is always off (its gate stays below its drain and
* source by more than a threshold), so only its overlap capacitance couples the
* output to ntrack or to the hold clock, and the two together cancel most of
* the kick at both edges.
xneutralp qp ntrack qp vss sky130_fd_pr__nfet_01v8_lvt w={wneutral} l=0.15 ad={0.29*wneutral} as={0.29*wneutral} pd={2*wneutral+0.58} ps={2*wneutral+0.58} $ half the kick's cancelling overlap, from ntrack
xneutraln qn ntrack qn vss sky130_fd_pr__nfet_01v8_lvt w={wneutral} l=0.15 ad={0.29*wneutral} as={0.29*wneutral} pd={2*wneutral+0.58} ps={2*wneutral+0.58} $ half the kick's cancelling overlap, from ntrack
xclockneutralp qp ckn qp vss sky130_fd_pr__nfet_01v8 w={wclockneutral} l=0.15 ad={0.29*wclockneutral} as={0.29*wclockneutral} pd={2*wclockneutral+0.58} ps={2*wclockneutral+0.58} $ the other half, from the hold clock; regular threshold stays off with the clock high
xclockneutraln qn ckn qn vss sky130_fd_pr__nfet_01v8 w={wclockneutral} l=0.15 ad={0.29*wclockneutral} as={0.29*wclockneutral} pd={2*wclockneutral+0.58} ps={2*wclockneutral+0.58} $ the other half, from the hold clock; regular threshold stays off with the clock high

* steer with the clock
* The hold-side device is 2.5 times wider than the track side. Its lower drop lifts ntail
* while holding, so the track-side device stays off when a 0.35 V clock swing (fast_hot)
* would otherwise let the master's new data leak into the held output.
xclockp ntrack ckp ntail vss sky130_fd_pr__nfet_01v8 w={wclock} l=0.15 ad={0.29*wclock} as={0.29*wclock} pd={2*wclock+0.58} ps={2*wclock+0.58} $ 50 uA/um, light clock load
xclockn nhold ckn ntail vss sky130_fd_pr__nfet_01v8 w={wclockhold} l=0.15 nf={fingers} ad={0.145*wclockhold*(fingers+1)/fingers} as={0.145*wclockhold*(fingers+1)/fingers} pd={(wclockhold/fingers+0.29)*(fingers+1)} ps={(wclockhold/fingers+0.29)*(fingers+1)} $ 20 uA/um, ntail headroom in hold

* keep the hold pair alive
* About 15 % of the tail flows in the hold pair at all times. Without it the hold
* pair's source floats up while the latch tracks, and the clock must first pull it
* down. That leaves a gap in the output current at every falling clock edge, and the
* switch gates kick the DAC output by more than 0.5 LSB. The track pair gets no such
* sink, because it would steer the next code into the held output.
xkeephold nhold vtail vss vss sky130_fd_pr__nfet_01v8 w={0.75*scale} l=0.5 ad={0.2175*scale} as={0.2175*scale} pd={1.5*scale+0.58} ps={1.5*scale+0.58} $ 10 uA/um, 15 % of the tail

* sink the tail current
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf={fingers} ad={0.145*wtail*(fingers+1)/fingers} as={0.145*wtail*(fingers+1)/fingers} pd={(wtail/fingers+0.29)*(fingers+1)} ps={(wtail/fingers+0.29)*(fingers+1)} $ 10 uA/um, fingers near the 5 um bias diode to hold the mirror ratio over corners

.ends slicesteer_latch
