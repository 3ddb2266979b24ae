* slicesteer cell

.subckt slicesteer_cell src sp sn outp outn vbp vdd vss weight=1

* cascode, 6 um per unit current at l=0.3: about 0.12 V of overdrive, and it hides the sources' capacitance from cs
xcas cs vcas src vss sky130_fd_pr__nfet_01v8 w={6*weight} l=0.3 nf={weight} ad={0.87*(weight+1)} as={0.87*(weight+1)} pd={6.29*(weight+1)} ps={6.29*(weight+1)}

* switch pair, lvt at 2 um per unit current: about 0.15 V of overdrive keeps cs above 0.6 V at slow_cold
* drawn as weight fingers of 2 um but simulated as one finger, because the kit's lvt model fails its parameter check at ff for two fingers
xswp outp sp cs vss sky130_fd_pr__nfet_01v8_lvt w={2*weight} l=0.15 nf=1 ad={0.29*(weight+1)} as={0.29*(weight+1)} pd={2.29*(weight+1)} ps={2.29*(weight+1)}
xswn outn sn cs vss sky130_fd_pr__nfet_01v8_lvt w={2*weight} l=0.15 nf=1 ad={0.29*(weight+1)} as={0.29*(weight+1)} pd={2.29*(weight+1)} ps={2.29*(weight+1)}

* local cascode bias
* 12.5 uA from vbp; the triode device under the diode sets the unit drain about 0.15 V above its vdsat at every corner
xload vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of the cascode at twice its density
xrc vcas vcas rep vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
* narrow and long, held in triode by the shared gate
xrs rep vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 130 fF, so a switching neighbour cannot move vcas through the cascode's overlap
xdec vss vcas vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire from the unit sources to the cascode
csrc src vss {2f+3f*weight}
.ends slicesteer_cell
