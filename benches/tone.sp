* slicesteer tone

* The logic plays 27 cycles in 128 samples at 500 MS/s. Sample 0 leaves the
* logic at edge 11 (26.5 ns) and is retimed by the DAC at 28.5 ns; 128
* samples follow, after 8 warm-up samples.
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
.include logic_cosim_tone.inc

.control
set num_threads=1
save outp outn d9 xdac.ckp xdac.ckn vdd#branch
* The output is resampled 32 times a period after it has settled, so a 20 ps
* step limit does: 10 ps moved the SFDR by 5 mdB, the gain drift by 0.002 %
* and the margins by 0.2 ps. The agreement bench runs this deck at 10 ps,
* because 20 ps moves the error spur that it reads by 0.8 dB.
tran 20p 285n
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
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn)
.endc
.end
