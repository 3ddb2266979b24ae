* slicesteer function

* The logic shifts codes 0 to 63 into its self-test memory through sdi on
* edges 1 to 384 and replays them from edge 385, one code a clock. Code k
* leaves the logic at edge 387 + k and is retimed by the DAC at 780.5 + 2k ns,
* and its level is read just before the next retiming edge.
.include dac_fixture.inc

* return-to-zero mode off
vrz rz_source 0 0
.csparam supply={vdd}
.csparam half={vdd/2}

* logic clock from the same timing, CMOS levels
vclk clk_source 0 pulse(0 {vdd} 0.45n 100p 100p 0.9n 2n)
rclk clk_source clk 50

* reset, released in the low phase at 6 ns, so edge 1 of the logic is at 6.5 ns
vreset reset_source 0 pwl(0 0 5.95n 0 6.05n {vdd})
rreset reset_source rst_n 50

* logic in Icarus, its outputs through 50 ohm with 100 ps edges
.include logic_cosim_replay.inc

.control
set num_threads=1
save outp outn d9 xdac.ckp xdac.ckn
* Levels are read settled, so a 50 ps step limit does: 10 ps gave the same
* figures to 0.1 mLSB in three times the run time. 100 ps moved the error by
* 1.1 mLSB at slow_hot and saved only a fifth of the time.
tran 50p 909.5n
* masters' window: data edge against the buffered clock's rising edges around it
meas tran data_edge when v(d9)=$&half cross=6
let early = data_edge - 2.2n
meas tran edge_before when v(xdac.ckp)=v(xdac.ckn) rise=1 td=$&early
meas tran edge_after when v(xdac.ckp)=v(xdac.ckn) rise=1 td=$&data_edge
let setup_margin_ns = (edge_after - data_edge) * 1e9
let hold_margin_ns = (data_edge - edge_before) * 1e9
print setup_margin_ns hold_margin_ns
set wr_singlescale
set wr_vecnames
wrdata function.txt v(outp) v(outn)
.endc
.end
