* slicesteer cell

.subckt slicesteer_cell src cs sp sn outp outn vbp vdd vss weight=1 finger=2

* Every device is written as the fingers that are drawn. A cell is one diffusion
* strip as wide as finger (4 um for weights 4 and 8, 2 um for weights 1 and 2),
* and a slice of it is outp, swp, cs, cas, src, cas, cs, swn, outn, so each
* switch's source shares its diffusion with a cascode drain. A cell holds
* 2*weight/finger mirrored slices, so the extracted core has 132 strip devices.

* cascode, 4 um per unit at l=0.3: about 0.15 V of overdrive, and it hides the sources' capacitance from cs
xcas cs vcas src vss sky130_fd_pr__nfet_01v8 w={finger} l=0.3 m={4*weight/finger} ad={0.21*finger} as={0.15*finger} pd={finger+0.42} ps={finger+0.3}

* switch pair, lvt, 2 um per unit: about 0.15 V of overdrive keeps cs above 0.55 V at slow_cold
* the drain is the mean over the slices of the two end regions and the shared middle ones
xswp outp sp cs vss sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.15 m={2*weight/finger} ad={finger*(0.18+0.06*finger/weight)} as={0.21*finger} pd={finger*(1+finger/(2*weight))+0.36+0.12*finger/weight} ps={finger+0.42}
xswn outn sn cs vss sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.15 m={2*weight/finger} ad={finger*(0.18+0.06*finger/weight)} as={0.21*finger} pd={finger*(1+finger/(2*weight))+0.36+0.12*finger/weight} ps={finger+0.42}

* local cascode bias
* 12.5 uA from vbp; the triode device under the diode sets the unit drain above its vdsat at every corner
xload vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
* replica of the cascode at about twice its density, at the least width
xrc vcas vcas rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.126 as=0.063 pd=1.44 ps=0.72
* narrow and long, held in triode by the shared gate; 1.25 um puts the unit drain 0.1 V above vdsat at ff, -40 C
xrs rep vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.063 as=0.126 pd=0.72 ps=1.44
* 130 fF, so a switching neighbour cannot move vcas through the cascode's overlap
xdec vss vcas vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6
.ends slicesteer_cell
