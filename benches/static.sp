* slicesteer static linearity

* Every code from 0 to 63 is held for one clock period. Data change 1 ns after
* a rising clock edge, in the middle of the masters' window, so code k is
* retimed at 12.5 + 2k ns and its level is read just before the next edge.
.include dac_fixture.inc

* return-to-zero mode off
vrz rz_source 0 0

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

* unit source probe: a copy of the unit on vbn, for its vdsat at this corner
eprobe probe_gate 0 xdac.vbn 0 1
vprobe probe_drain 0 0.6
xprobe probe_drain probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save outp outn @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]
save xdac.xcore.src0 xdac.xcore.src1 xdac.xcore.src2 xdac.xcore.src3 xdac.xcore.src4
save xdac.xcore.src5 xdac.xcore.src6 xdac.xcore.src7 xdac.xcore.src8 xdac.xcore.src9
* Levels are read settled, so a 100 ps step limit does: 50 ps moved INL and
* DNL by 0.1 mLSB and full scale by 0.2 uA.
tran 100p 141n
let vdsat = @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]

* least unit drain margin over the ten cells
* The first 5 ns are lifted out of the minimum by 10 V, while the bias starts.
let settled = time ge 5n
let margins = vector(10)
foreach cell 0 1 2 3 4 5 6 7 8 9
  let margin = vecmin(v(xdac.xcore.src{$cell}) + 10 * (1 - settled)) - vecmax(vdsat)
  echo "* cell $cell unit drain margin $&margin V"
  let margins[$cell] = margin
end
let unit_vds_margin_v = vecmin(margins)
print unit_vds_margin_v
set wr_singlescale
set wr_vecnames
wrdata static.txt v(outp) v(outn)
.endc
.end
