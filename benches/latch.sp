CML retiming latches and clock buffer at 500 MS/s

.include ../circuits/latch.spice
.include ../circuits/clock_buffer.spice

* drive the master through 50 ohm
.subckt master_stage datp datn clkp clkn mp mn vtail vmaster vss
rdatap datp dp 50
rdatan datn dn 50
xlatch dp dn clkn clkp mp mn vss vtail vmaster vss slicesteer_latch1
.ends master_stage

* load the slave with its gate lines, switch pair and cell current
* The line from the latch row is met1 at about 0.1 fF/um with its neighbours: 30 um
* to a weight-1 switch pair (3 fF), 80 um to a weight-8 pair (8 fF), as circuits/dac.spice
* has it. The core's own lines down to the switch fingers add what its extraction gives
* (about 10, 6, 6 and 4.4 fF on each gate of weights 8, 4, 2 and 1).
* The switches are the core's drawn fingers (finger wide, weight x 2 um in all),
* and the sink carries weight x 63.49 uA.
.subckt switch_load qp qn vtail vcell vss weight=8 finger=4 wire=18f
cwirep qp vss {wire}
cwiren qn vss {wire}
xswitchp outp qp common vss sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.15 m={2*weight/finger} ad={0.24*finger} as={0.21*finger} pd={1.5*finger+0.48} ps={finger+0.42}
xswitchn outn qn common vss sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.15 m={2*weight/finger} ad={0.24*finger} as={0.21*finger} pd={1.5*finger+0.48} ps={finger+0.42}
rloadp vcell outp 25
rloadn vcell outn 25
xsink common vtail vss vss sky130_fd_pr__nfet_01v8 w={6.349*weight} l=0.5 nf={weight} ad={0.92*(weight+1)} as={0.92*(weight+1)} pd={6.639*(weight+1)} ps={6.639*(weight+1)}
.ends switch_load

* supply each group on its own source
vmaster vdd_master 0 {vdd}
vslave vdd_slave 0 {vdd}
vclock vdd_clock 0 {vdd}
vcell vdd_cell 0 {vdd}

* bias every tail from one diode
ibias 0 vtail 50u
xbias vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drive the clock, rising at 1, 3, 5 ns
* Each clock line runs 200 um past the latches with twenty short taps, about 300 um
* of met2 at 0.1 fF/um.
vclockp clock_sourcep 0 pulse({vdd-0.5} {vdd-0.1} 0.95n 100p 100p 0.9n 2n)
vclockn clock_sourcen 0 pulse({vdd-0.1} {vdd-0.5} 0.95n 100p 100p 0.9n 2n)
rclockp clock_sourcep clock_inp 50
rclockn clock_sourcen clock_inn 50
xbuffer clock_inp clock_inn clkp clkn vtail vdd_clock 0 slicesteer_clock_buffer
cclockp clkp 0 30f
cclockn clkn 0 30f

* toggle the data 1 ns after each rising clock edge
vdatap datp 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
vdatan datn 0 pulse({vdd} 0 1.95n 100p 100p 1.9n 4n)

* place cells 0 to 6 (unary) and 7 to 9 (binary)
xmaster0 datp datn clkp clkn mp0 mn0 vtail vdd_master 0 master_stage
xslave0 mp0 mn0 clkp clkn qp0 qn0 rz vtail vdd_slave 0 slicesteer_latch8
xload0 qp0 qn0 vtail vdd_cell 0 switch_load weight=8 finger=4 wire=18f
xmaster1 datp datn clkp clkn mp1 mn1 vtail vdd_master 0 master_stage
xslave1 mp1 mn1 clkp clkn qp1 qn1 rz vtail vdd_slave 0 slicesteer_latch8
xload1 qp1 qn1 vtail vdd_cell 0 switch_load weight=8 finger=4 wire=18f
xmaster2 datp datn clkp clkn mp2 mn2 vtail vdd_master 0 master_stage
xslave2 mp2 mn2 clkp clkn qp2 qn2 rz vtail vdd_slave 0 slicesteer_latch8
xload2 qp2 qn2 vtail vdd_cell 0 switch_load weight=8 finger=4 wire=18f
xmaster3 datp datn clkp clkn mp3 mn3 vtail vdd_master 0 master_stage
xslave3 mp3 mn3 clkp clkn qp3 qn3 rz vtail vdd_slave 0 slicesteer_latch8
xload3 qp3 qn3 vtail vdd_cell 0 switch_load weight=8 finger=4 wire=18f
xmaster4 datp datn clkp clkn mp4 mn4 vtail vdd_master 0 master_stage
xslave4 mp4 mn4 clkp clkn qp4 qn4 rz vtail vdd_slave 0 slicesteer_latch8
xload4 qp4 qn4 vtail vdd_cell 0 switch_load weight=8 finger=4 wire=18f
xmaster5 datp datn clkp clkn mp5 mn5 vtail vdd_master 0 master_stage
xslave5 mp5 mn5 clkp clkn qp5 qn5 rz vtail vdd_slave 0 slicesteer_latch8
xload5 qp5 qn5 vtail vdd_cell 0 switch_load weight=8 finger=4 wire=18f
xmaster6 datp datn clkp clkn mp6 mn6 vtail vdd_master 0 master_stage
xslave6 mp6 mn6 clkp clkn qp6 qn6 rz vtail vdd_slave 0 slicesteer_latch8
xload6 qp6 qn6 vtail vdd_cell 0 switch_load weight=8 finger=4 wire=18f
xmaster7 datp datn clkp clkn mp7 mn7 vtail vdd_master 0 master_stage
xslave7 mp7 mn7 clkp clkn qp7 qn7 rz vtail vdd_slave 0 slicesteer_latch4
xload7 qp7 qn7 vtail vdd_cell 0 switch_load weight=4 finger=4 wire=11.5f
xmaster8 datp datn clkp clkn mp8 mn8 vtail vdd_master 0 master_stage
xslave8 mp8 mn8 clkp clkn qp8 qn8 rz vtail vdd_slave 0 slicesteer_latch2
xload8 qp8 qn8 vtail vdd_cell 0 switch_load weight=2 finger=2 wire=10f
xmaster9 datp datn clkp clkn mp9 mn9 vtail vdd_master 0 master_stage
xslave9 mp9 mn9 clkp clkn qp9 qn9 rz vtail vdd_slave 0 slicesteer_latch1
xload9 qp9 qn9 vtail vdd_cell 0 switch_load weight=1 finger=2 wire=7.4f

* hold the return-to-zero mode off
vrz rz 0 0

.control
* save only the probed nodes
save clkp clkn clock_inp clock_inn i(vmaster) i(vslave) i(vclock)
foreach cell 0 1 2 3 4 5 6 7 8 9
  save qp{$cell} qn{$cell} xslave{$cell}.ntail xmaster{$cell}.xlatch.ntail
end
tran 1p 12.5n 0 2p

* find the buffered clock crossings at 7 and 9 ns
let clock = v(clkp) - v(clkn)
let clock_in = v(clock_inp) - v(clock_inn)
meas tran clock_up when clock=0 rise=1 td=6.5n
meas tran clock_next when clock=0 rise=1 td=8.5n
meas tran clock_in_up when clock_in=0 rise=1 td=6.5n

* preset the per-cell results to failing values
* A measure that finds nothing leaves its entry there, so the figure fails instead of
* keeping another cell's value.
let delay_up = vector(10)*0 - 1
let delay_down = vector(10)*0 - 1
let tau_up = vector(10)*0 + 1
let tau_down = vector(10)*0 + 1
let rise_up = vector(10)*0 + 1
let rise_down = vector(10)*0 + 1
let swing_track = vector(10)*0
let swing_hold = vector(10)*0
let tail_slave = vector(10)*0
let tail_master = vector(10)*0

* measure every slave, rising after 7 ns and falling after 9 ns
foreach cell 0 1 2 3 4 5 6 7 8 9
  let out{$cell} = v(qp{$cell}) - v(qn{$cell})

  * read the settled levels, holding before each edge and transparent after it
  meas tran hold_low{$cell} find out{$cell} at=6.9n
  meas tran track_high{$cell} find out{$cell} at=7.9n
  meas tran hold_high{$cell} find out{$cell} at=8.9n
  meas tran track_low{$cell} find out{$cell} at=9.9n
  let swing_track[$cell] = (track_high{$cell} - track_low{$cell})/2
  let swing_hold[$cell] = (hold_high{$cell} - hold_low{$cell})/2

  * time the crossings from the buffered clock
  meas tran up{$cell} when out{$cell}=0 rise=1 td=6.5n
  meas tran down{$cell} when out{$cell}=0 fall=1 td=8.5n
  let delay_up[$cell] = up{$cell} - clock_up
  let delay_down[$cell] = down{$cell} - clock_next

  * fit an exponential from 50 to 90 % of each edge, and take its 10-90 % time
  let level = 0.5*hold_low{$cell} + 0.5*track_high{$cell}
  meas tran up_half{$cell} when out{$cell}=$&level rise=1 td=6.5n
  let level = 0.1*hold_low{$cell} + 0.9*track_high{$cell}
  meas tran up_late{$cell} when out{$cell}=$&level rise=1 td=6.5n
  let level = 0.9*hold_low{$cell} + 0.1*track_high{$cell}
  meas tran up_early{$cell} when out{$cell}=$&level rise=1 td=6.5n
  let level = 0.5*hold_high{$cell} + 0.5*track_low{$cell}
  meas tran down_half{$cell} when out{$cell}=$&level fall=1 td=8.5n
  let level = 0.1*hold_high{$cell} + 0.9*track_low{$cell}
  meas tran down_late{$cell} when out{$cell}=$&level fall=1 td=8.5n
  let level = 0.9*hold_high{$cell} + 0.1*track_low{$cell}
  meas tran down_early{$cell} when out{$cell}=$&level fall=1 td=8.5n
  let tau_up[$cell] = (up_late{$cell} - up_half{$cell})/ln(5)
  let tau_down[$cell] = (down_late{$cell} - down_half{$cell})/ln(5)
  let rise_up[$cell] = up_late{$cell} - up_early{$cell}
  let rise_down[$cell] = down_late{$cell} - down_early{$cell}

  * find the lowest tail node of either latch
  meas tran slave_tail{$cell} min v(xslave{$cell}.ntail) from=4n to=12n
  meas tran master_tail{$cell} min v(xmaster{$cell}.xlatch.ntail) from=4n to=12n
  let tail_slave[$cell] = slave_tail{$cell}
  let tail_master[$cell] = master_tail{$cell}
end

* average each group's supply current over four periods
meas tran slave_avg avg i(vslave) from=4n to=12n
meas tran master_avg avg i(vmaster) from=4n to=12n
meas tran clock_avg avg i(vclock) from=4n to=12n

* take the worst of both edges
let tau_cell = (tau_up + tau_down + abs(tau_up - tau_down))/2
let delay_max = vecmax(delay_up)
let delay_min = vecmin(delay_up)
if vecmax(delay_down) > delay_max
  let delay_max = vecmax(delay_down)
end
if vecmin(delay_down) < delay_min
  let delay_min = vecmin(delay_down)
end
let rise_ps = vecmax(rise_up)*1e12
if vecmax(rise_down)*1e12 > rise_ps
  let rise_ps = vecmax(rise_down)*1e12
end
let swing_v = vecmin(swing_track)
if vecmin(swing_hold) < swing_v
  let swing_v = vecmin(swing_hold)
end
let tail_min_v = vecmin(tail_slave)
if vecmin(tail_master) < tail_min_v
  let tail_min_v = vecmin(tail_master)
end

* print the figures
let tau_ps_w8 = vecmax(tau_cell[0,6])*1e12
let tau_ps_w4 = tau_cell[7]*1e12
let tau_ps_w2 = tau_cell[8]*1e12
let tau_ps_w1 = tau_cell[9]*1e12
let tau_ps = vecmax(tau_cell)*1e12
let skew_ps = (delay_max - delay_min)*1e12
let delay_ps = delay_max*1e12
let clock_delay_ps = (clock_up - clock_in_up)*1e12
let slave_ma = -slave_avg*1e3
let master_ma = -master_avg*1e3
let clock_buffer_ma = -clock_avg*1e3
print tau_ps_w8 tau_ps_w4 tau_ps_w2 tau_ps_w1 tau_ps rise_ps
print skew_ps delay_ps clock_delay_ps swing_v tail_min_v
print slave_ma master_ma clock_buffer_ma
.endc

.end
