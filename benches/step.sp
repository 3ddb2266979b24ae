* slicesteer full-scale step

* Codes 0 and 63 alternate, each held for five clock periods. The data change
* at 11.5 + 10k ns, in the middle of the masters' window, and are retimed at
* 12.5 + 10k ns.
.include dac_fixture.inc

* return-to-zero mode off
vrz rz_source 0 0

* cell data through 50 ohm with 100 ps edges, all cells together
vd0 d0_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb0 db0_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd1 d1_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb1 db1_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd2 d2_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb2 db2_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd3 d3_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb3 db3_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd4 d4_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb4 db4_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd5 d5_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb5 db5_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd6 d6_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb6 db6_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd7 d7_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb7 db7_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd8 d8_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb8 db8_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
vd9 d9_source 0 pulse(0 {vdd} 11.45n 100p 100p 9.9n 20n)
vdb9 db9_source 0 pulse({vdd} 0 11.45n 100p 100p 9.9n 20n)
rd0 d0_source d0 50
rdb0 db0_source db0 50
rd1 d1_source d1 50
rdb1 db1_source db1 50
rd2 d2_source d2 50
rdb2 db2_source db2 50
rd3 d3_source d3 50
rdb3 db3_source db3 50
rd4 d4_source d4 50
rdb4 db4_source db4 50
rd5 d5_source d5 50
rdb5 db5_source db5 50
rd6 d6_source d6 50
rdb6 db6_source db6 50
rd7 d7_source d7 50
rdb7 db7_source db7 50
rd8 d8_source d8 50
rdb8 db8_source db8 50
rd9 d9_source d9 50
rdb9 db9_source db9 50

.control
set num_threads=1
save outp outn xdac.xcore.cs0 xdac.xcore.src0
* A 10 ps step limit does: 5 ps moved the clock kick by 4 mLSB, the
* feedthrough by 6 mLSB and the settling by 0.1 ps at slow_cold.
tran 10p 53n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(outp) v(outn) v(xdac.xcore.cs0) v(xdac.xcore.src0)
.endc
.end
