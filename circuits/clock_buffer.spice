* CML clock buffer

.subckt slicesteer_clock_buffer inp inn outp outn vtail vdd vss

* pull up with the loads
xloadp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=3.39 $ 0.40 V swing at 1.5 mA, the widest kit width for a small head share
xloadn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=3.39 $ 0.40 V swing at 1.5 mA, the widest kit width for a small head share

* steer with the input clock
xinp outn inp ntail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03 $ 50 uA/um, steers fully on the 0.4 V input
xinn outp inn ntail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03 $ 50 uA/um, steers fully on the 0.4 V input

* sink the tail current
xtail ntail vtail vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30 ad=22.475 as=22.475 pd=164 ps=164 $ 10 uA/um, 5 um fingers as the bias diode

.ends slicesteer_clock_buffer
