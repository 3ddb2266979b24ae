* slicesteer tone

* The logic plays 27 cycles in 128 samples at 500 MS/s. Sample 0 leaves the
* logic at edge 11 (26.5 ns) and is retimed by the DAC at 28.5 ns; 128
* samples follow, after 8 warm-up samples.
.include dac_fixture.inc
.csparam supply={vdd}
.csparam half={vdd/2}

* logic clock from the same timing, CMOS levels
vclk clk_source 0 pulse(0 {vdd} 0.45n 100p 100p 0.9n 2n)
rclk clk_source clk 50

* reset, released in the low phase at 6 ns, so edge 1 of the logic is at 6.5 ns
vreset reset_source 0 pwl(0 0 5.95n 0 6.05n {vdd})
rreset reset_source rst_n 50

* logic in Icarus, its outputs through 50 ohm with 100 ps edges
.include logic_cosim_tone.inc

.control
set num_threads=1
save outp outn d9 xdac.ckp xdac.ckn vdd#branch
save @m.xdac.xslave0.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave0.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave1.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave1.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave2.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave2.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave3.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave3.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave4.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave4.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave5.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave5.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave6.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave6.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave7.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave7.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave8.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave8.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xslave9.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xslave9.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster0.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster0.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster1.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster1.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster2.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster2.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster3.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster3.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster4.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster4.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster5.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster5.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster6.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster6.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster7.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster7.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster8.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster8.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xmaster9.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmaster9.xkeephold.msky130_fd_pr__nfet_01v8[id]
save @m.xdac.xclock.xtail.msky130_fd_pr__nfet_01v8[id]
tran 10p 285n
* masters' window: data edge against the buffered clock's rising edges around it
meas tran data_edge when v(d9)=$&half cross=6
let early = data_edge - 2.2n
meas tran edge_before when v(xdac.ckp)=v(xdac.ckn) rise=1 td=$&early
meas tran edge_after when v(xdac.ckp)=v(xdac.ckn) rise=1 td=$&data_edge
let setup_margin_ns = (edge_after - data_edge) * 1e9
let hold_margin_ns = (data_edge - edge_before) * 1e9
print setup_margin_ns hold_margin_ns
meas tran supply_a avg vdd#branch from=28.5n to=284.5n
let power_mw = -supply_a * supply * 1000
print power_mw

* supply current of each group: latch and buffer tails with the hold pairs' keep-alive sinks, and the rest (bias, local bias, leakage)
meas tran slave0_tail avg @m.xdac.xslave0.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave0_keephold avg @m.xdac.xslave0.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave1_tail avg @m.xdac.xslave1.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave1_keephold avg @m.xdac.xslave1.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave2_tail avg @m.xdac.xslave2.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave2_keephold avg @m.xdac.xslave2.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave3_tail avg @m.xdac.xslave3.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave3_keephold avg @m.xdac.xslave3.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave4_tail avg @m.xdac.xslave4.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave4_keephold avg @m.xdac.xslave4.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave5_tail avg @m.xdac.xslave5.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave5_keephold avg @m.xdac.xslave5.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave6_tail avg @m.xdac.xslave6.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave6_keephold avg @m.xdac.xslave6.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave7_tail avg @m.xdac.xslave7.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave7_keephold avg @m.xdac.xslave7.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave8_tail avg @m.xdac.xslave8.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave8_keephold avg @m.xdac.xslave8.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave9_tail avg @m.xdac.xslave9.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran slave9_keephold avg @m.xdac.xslave9.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master0_tail avg @m.xdac.xmaster0.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master0_keephold avg @m.xdac.xmaster0.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master1_tail avg @m.xdac.xmaster1.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master1_keephold avg @m.xdac.xmaster1.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master2_tail avg @m.xdac.xmaster2.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master2_keephold avg @m.xdac.xmaster2.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master3_tail avg @m.xdac.xmaster3.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master3_keephold avg @m.xdac.xmaster3.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master4_tail avg @m.xdac.xmaster4.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master4_keephold avg @m.xdac.xmaster4.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master5_tail avg @m.xdac.xmaster5.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master5_keephold avg @m.xdac.xmaster5.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master6_tail avg @m.xdac.xmaster6.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master6_keephold avg @m.xdac.xmaster6.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master7_tail avg @m.xdac.xmaster7.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master7_keephold avg @m.xdac.xmaster7.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master8_tail avg @m.xdac.xmaster8.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master8_keephold avg @m.xdac.xmaster8.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master9_tail avg @m.xdac.xmaster9.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran master9_keephold avg @m.xdac.xmaster9.xkeephold.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
meas tran clock_tail avg @m.xdac.xclock.xtail.msky130_fd_pr__nfet_01v8[id] from=28.5n to=284.5n
let slave0_a = slave0_tail + slave0_keephold
let slave1_a = slave1_tail + slave1_keephold
let slave2_a = slave2_tail + slave2_keephold
let slave3_a = slave3_tail + slave3_keephold
let slave4_a = slave4_tail + slave4_keephold
let slave5_a = slave5_tail + slave5_keephold
let slave6_a = slave6_tail + slave6_keephold
let slave7_a = slave7_tail + slave7_keephold
let slave8_a = slave8_tail + slave8_keephold
let slave9_a = slave9_tail + slave9_keephold
let slave_ma = (slave0_a + slave1_a + slave2_a + slave3_a + slave4_a + slave5_a + slave6_a + slave7_a + slave8_a + slave9_a) * 1000
let master0_a = master0_tail + master0_keephold
let master1_a = master1_tail + master1_keephold
let master2_a = master2_tail + master2_keephold
let master3_a = master3_tail + master3_keephold
let master4_a = master4_tail + master4_keephold
let master5_a = master5_tail + master5_keephold
let master6_a = master6_tail + master6_keephold
let master7_a = master7_tail + master7_keephold
let master8_a = master8_tail + master8_keephold
let master9_a = master9_tail + master9_keephold
let master_ma = (master0_a + master1_a + master2_a + master3_a + master4_a + master5_a + master6_a + master7_a + master8_a + master9_a) * 1000
let clock_buffer_ma = clock_tail * 1000
let other_ma = -supply_a * 1000 - slave_ma - master_ma - clock_buffer_ma
print slave_ma master_ma clock_buffer_ma other_ma
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn)
.endc
.end
