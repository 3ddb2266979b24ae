* slicesteer core

.include cell.spice

.subckt slicesteer_core sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 outp outn vbn vbp vdd vss

* cells
* cs is a net of the core, so that a testbench finds it by one name in the schematic and the extracted netlist
xcell0 src0 cs0 sp0 sn0 outp outn vbp vdd vss slicesteer_cell weight=8 finger=4
xcell1 src1 cs1 sp1 sn1 outp outn vbp vdd vss slicesteer_cell weight=8 finger=4
xcell2 src2 cs2 sp2 sn2 outp outn vbp vdd vss slicesteer_cell weight=8 finger=4
xcell3 src3 cs3 sp3 sn3 outp outn vbp vdd vss slicesteer_cell weight=8 finger=4
xcell4 src4 cs4 sp4 sn4 outp outn vbp vdd vss slicesteer_cell weight=8 finger=4
xcell5 src5 cs5 sp5 sn5 outp outn vbp vdd vss slicesteer_cell weight=8 finger=4
xcell6 src6 cs6 sp6 sn6 outp outn vbp vdd vss slicesteer_cell weight=8 finger=4
xcell7 src7 cs7 sp7 sn7 outp outn vbp vdd vss slicesteer_cell weight=4 finger=4
xcell8 src8 cs8 sp8 sn8 outp outn vbp vdd vss slicesteer_cell weight=2 finger=2
xcell9 src9 cs9 sp9 sn9 outp outn vbp vdd vss slicesteer_cell weight=1 finger=2

* unit sources, one instance each so that each draws its own mismatch
* 10/1: W*L of 10 um2 gives 1.1 mV of threshold sigma, about 0.8 % of unit current
xu0 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu1 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu2 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu3 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu4 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu5 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu6 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu7 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu8 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu9 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu10 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu11 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu12 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu13 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu14 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu15 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu16 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu17 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu18 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu19 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu20 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu21 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu22 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu23 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu24 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu25 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu26 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu27 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu28 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu29 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu30 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu31 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu32 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu33 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu34 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu35 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu36 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu37 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu38 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu39 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu40 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu41 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu42 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu43 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu44 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu45 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu46 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu47 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu48 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu49 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu50 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu51 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu52 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu53 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu54 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu55 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu56 src7 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu57 src7 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu58 src7 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu59 src7 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu60 src8 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu61 src8 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xu62 src9 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6

* dummies, all four terminals on vss: the ring around the array and the 64th site
xdummy0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy8 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy9 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy11 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy12 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy13 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy14 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy15 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy16 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy17 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy18 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy19 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy20 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy21 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy22 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy23 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy24 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy25 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy26 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy27 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy28 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy29 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy30 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy31 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy32 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy33 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy34 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy35 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
xdummy36 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6

.ends slicesteer_core
