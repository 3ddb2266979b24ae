* slicesteer cell

.subckt slicesteer_cell src cs sp sn outp outn vbp vdd vss weight=1

* Every device is written as the fingers that are drawn, one 2 um finger a line
* of the strip. A unit's slice of the strip is outp, swp, cs, cas, src, cas, cs,
* swn, outn, so each switch's source shares its diffusion with a cascode drain.

* cascode, two 2 um fingers per unit at l=0.3: about 0.15 V of overdrive, and it hides the sources' capacitance from cs
xcas cs vcas src vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m={2*weight} ad=0.3 as=0.3 pd=2.3 ps=2.3

* switch pair, lvt, one 2 um finger per unit: about 0.15 V of overdrive keeps cs above 0.55 V at slow_cold
xswp outp sp cs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m={weight} ad=0.3 as=0.3 pd=2.3 ps=2.3
xswn outn sn cs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m={weight} ad=0.3 as=0.3 pd=2.3 ps=2.3

* local cascode bias
* 12.5 uA from vbp; the triode device under the diode sets the unit drain above its vdsat at every corner
xload vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of the cascode at about twice its density, at the least width
xrc vcas vcas rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* narrow and long, held in triode by the shared gate; 1.25 um puts the unit drain 0.1 V above vdsat at ff, -40 C
xrs rep vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 130 fF, so a switching neighbour cannot move vcas through the cascode's overlap
xdec vss vcas vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends slicesteer_cell
