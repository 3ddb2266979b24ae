* slicesteer DAC top

.include bias.spice
.include clock_buffer.spice
.include latch.spice
.include core.spice

.subckt slicesteer_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 clkp clkn rz iref outp outn vdd vss

* bias and clock
xbias iref vbn vbp vtail vdd vss slicesteer_bias
xclock clkp clkn ckp ckn vtail vdd vss slicesteer_clock_buffer
* clock line along the latch row, about 200 um
cckp ckp vss 30f
cckn ckn vss 30f

* masters, transparent while clkp is low, so their clock pins are swapped; rz tied low
xmaster0 d0 db0 ckn ckp mp0 mn0 vss vtail vdd vss slicesteer_latch1
xmaster1 d1 db1 ckn ckp mp1 mn1 vss vtail vdd vss slicesteer_latch1
xmaster2 d2 db2 ckn ckp mp2 mn2 vss vtail vdd vss slicesteer_latch1
xmaster3 d3 db3 ckn ckp mp3 mn3 vss vtail vdd vss slicesteer_latch1
xmaster4 d4 db4 ckn ckp mp4 mn4 vss vtail vdd vss slicesteer_latch1
xmaster5 d5 db5 ckn ckp mp5 mn5 vss vtail vdd vss slicesteer_latch1
xmaster6 d6 db6 ckn ckp mp6 mn6 vss vtail vdd vss slicesteer_latch1
xmaster7 d7 db7 ckn ckp mp7 mn7 vss vtail vdd vss slicesteer_latch1
xmaster8 d8 db8 ckn ckp mp8 mn8 vss vtail vdd vss slicesteer_latch1
xmaster9 d9 db9 ckn ckp mp9 mn9 vss vtail vdd vss slicesteer_latch1

* slaves, weighted, transparent while clkp is high, released by rz while it is low
xslave0 mp0 mn0 ckp ckn sp0 sn0 rz vtail vdd vss slicesteer_latch8
xslave1 mp1 mn1 ckp ckn sp1 sn1 rz vtail vdd vss slicesteer_latch8
xslave2 mp2 mn2 ckp ckn sp2 sn2 rz vtail vdd vss slicesteer_latch8
xslave3 mp3 mn3 ckp ckn sp3 sn3 rz vtail vdd vss slicesteer_latch8
xslave4 mp4 mn4 ckp ckn sp4 sn4 rz vtail vdd vss slicesteer_latch8
xslave5 mp5 mn5 ckp ckn sp5 sn5 rz vtail vdd vss slicesteer_latch8
xslave6 mp6 mn6 ckp ckn sp6 sn6 rz vtail vdd vss slicesteer_latch8
xslave7 mp7 mn7 ckp ckn sp7 sn7 rz vtail vdd vss slicesteer_latch4
xslave8 mp8 mn8 ckp ckn sp8 sn8 rz vtail vdd vss slicesteer_latch2
xslave9 mp9 mn9 ckp ckn sp9 sn9 rz vtail vdd vss slicesteer_latch1

* master to slave, short
cmp0 mp0 vss 2f
cmn0 mn0 vss 2f
cmp1 mp1 vss 2f
cmn1 mn1 vss 2f
cmp2 mp2 vss 2f
cmn2 mn2 vss 2f
cmp3 mp3 vss 2f
cmn3 mn3 vss 2f
cmp4 mp4 vss 2f
cmn4 mn4 vss 2f
cmp5 mp5 vss 2f
cmn5 mn5 vss 2f
cmp6 mp6 vss 2f
cmn6 mn6 vss 2f
cmp7 mp7 vss 2f
cmn7 mn7 vss 2f
cmp8 mp8 vss 2f
cmn8 mn8 vss 2f
cmp9 mp9 vss 2f
cmn9 mn9 vss 2f

* switch gate lines into the array
csp0 sp0 vss 8f
csn0 sn0 vss 8f
csp1 sp1 vss 8f
csn1 sn1 vss 8f
csp2 sp2 vss 8f
csn2 sn2 vss 8f
csp3 sp3 vss 8f
csn3 sn3 vss 8f
csp4 sp4 vss 8f
csn4 sn4 vss 8f
csp5 sp5 vss 8f
csn5 sn5 vss 8f
csp6 sp6 vss 8f
csn6 sn6 vss 8f
csp7 sp7 vss 5.5f
csn7 sn7 vss 5.5f
csp8 sp8 vss 4f
csn8 sn8 vss 4f
csp9 sp9 vss 3f
csn9 sn9 vss 3f

* core
xcore sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 outp outn vbn vbp vdd vss slicesteer_core
.ends slicesteer_dac
