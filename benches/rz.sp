* slicesteer return-to-zero mode on a running ramp

* A ramp of the 64 codes, one code a period, repeats every 128 ns. Data change
* 1 ns after a rising clock edge, so code k is retimed at 12.5 + 2k ns. rz rises
* at 41 ns (clock high), falls at 72 ns (clock low), rises at 100 ns (clock low)
* and falls at 245 ns (clock high), so the third stretch holds more than a whole
* ramp in return-to-zero mode.
.include dac_fixture.inc

* mode pin, changed at four points of the ramp
vrz rz_source 0 pwl(0 0 40.95n 0 41.05n {vdd} 71.95n {vdd} 72.05n 0 99.95n 0 100.05n {vdd} 244.95n {vdd} 245.05n 0)

* cell data through 50 ohm with 100 ps edges
* bit 0 toggles every code; the thermometer bits rise at their own codes and fall at the wrap
vd0 d0_source 0 pulse(0 {vdd} 27.45n 100p 100p 111.9n 128n)
vdb0 db0_source 0 pulse({vdd} 0 27.45n 100p 100p 111.9n 128n)
vd1 d1_source 0 pulse(0 {vdd} 43.45n 100p 100p 95.9n 128n)
vdb1 db1_source 0 pulse({vdd} 0 43.45n 100p 100p 95.9n 128n)
vd2 d2_source 0 pulse(0 {vdd} 59.45n 100p 100p 79.9n 128n)
vdb2 db2_source 0 pulse({vdd} 0 59.45n 100p 100p 79.9n 128n)
vd3 d3_source 0 pulse(0 {vdd} 75.45n 100p 100p 63.9n 128n)
vdb3 db3_source 0 pulse({vdd} 0 75.45n 100p 100p 63.9n 128n)
vd4 d4_source 0 pulse(0 {vdd} 91.45n 100p 100p 47.9n 128n)
vdb4 db4_source 0 pulse({vdd} 0 91.45n 100p 100p 47.9n 128n)
vd5 d5_source 0 pulse(0 {vdd} 107.45n 100p 100p 31.9n 128n)
vdb5 db5_source 0 pulse({vdd} 0 107.45n 100p 100p 31.9n 128n)
vd6 d6_source 0 pulse(0 {vdd} 123.45n 100p 100p 15.9n 128n)
vdb6 db6_source 0 pulse({vdd} 0 123.45n 100p 100p 15.9n 128n)
vd7 d7_source 0 pulse(0 {vdd} 19.45n 100p 100p 7.9n 16n)
vdb7 db7_source 0 pulse({vdd} 0 19.45n 100p 100p 7.9n 16n)
vd8 d8_source 0 pulse(0 {vdd} 15.45n 100p 100p 3.9n 8n)
vdb8 db8_source 0 pulse({vdd} 0 15.45n 100p 100p 3.9n 8n)
vd9 d9_source 0 pulse(0 {vdd} 13.45n 100p 100p 1.9n 4n)
vdb9 db9_source 0 pulse({vdd} 0 13.45n 100p 100p 1.9n 4n)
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
save outp outn rz
* The zero halves need a 25 ps step limit: 12.5 ps moved the worst zero half
* by 5 mLSB, and 50 ps left it 13 mLSB low.
tran 25p 266.5n
set wr_singlescale
set wr_vecnames
wrdata rz.txt v(outp) v(outn) v(rz)
.endc
.end
