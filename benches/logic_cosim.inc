* slicesteer logic co-simulation

* Decks include logic_cosim_tone.inc or logic_cosim_replay.inc, which define
* the d_cosim model slicesteer_logic_vvp on their image in build/rtl, include
* this file and pick the arc. The deck provides the parameter vdd and the
* nodes clk, rst_n, d0 to d9 and db0 to db9.
*
* Build the images first (make rtl). Without its image ngspice hangs after a
* warning of mismatched co-simulator output counts. Every d and db is 0 V at
* the operating point, and db rises to vdd one delay after the first clk edge.

* Output delay by supply and temperature
* logic_delays.inc holds, for each Liberty corner, the fastest and slowest
* clock-to-output of d and db in the routed logic (flow/run.sh, timed with the
* Liberty corner alone, no derate, 100 ps clock slew, 20 fF on each pin), less
* 50 ps, because the bridges' 100 ps ramps reach 50% half-way. The tree is two
* levels of clock inverters, a clkinv_16 root and clkinv_4 or clkinv_8 leaves,
* and each pin is driven by its dfrtp register, through an inverter for db.
* The tone deck takes the slowest arc and the replay deck the fastest.
*
* A run takes the Liberty corner of its supply and temperature:
*
*   vdd (V)          temperature (C)   Liberty corner
*   1.50 to 1.70     below 30          ss_n40C_1v60
*   1.50 to 1.70     30 and above      ss_100C_1v60
*   1.70 to 1.875    any               tt_025C_1v80
*   1.875 to 2.05    below 30          ff_n40C_1v95
*   1.875 to 2.05    30 and above      ff_100C_1v95
*
* The transistor corner does not enter, because the deck sees only vdd and
* .temp, and the kit has no Liberty of ss at a high supply or ff at a low one.
.include logic_delays.inc

* ngspice does not see temper in a .param, so logic_temperature starts out of
* range and the control block below sets it from .temp and loads the circuit
* again. A run whose supply or temperature has no corner stops there.
.param logic_temperature = -1000
.param logic_supply = {vdd < 1.5 ? 0 : (vdd < 1.7 ? 1 : (vdd < 1.875 ? 2 : (vdd <= 2.05 ? 3 : 0)))}
.param logic_cold = {logic_temperature >= -60 && logic_temperature < 30}
.param logic_hot = {logic_temperature >= 30 && logic_temperature <= 150}
.param logic_known = {logic_supply > 0 && (logic_cold || logic_hot)}
.param logic_fast = {logic_supply == 1 ? (logic_cold ? logic_fast_ss_n40C_1v60 : logic_fast_ss_100C_1v60)
+ : (logic_supply == 2 ? logic_fast_tt_025C_1v80 : (logic_cold ? logic_fast_ff_n40C_1v95 : logic_fast_ff_100C_1v95))}
.param logic_slow = {logic_supply == 1 ? (logic_cold ? logic_slow_ss_n40C_1v60 : logic_slow_ss_100C_1v60)
+ : (logic_supply == 2 ? logic_slow_tt_025C_1v80 : (logic_cold ? logic_slow_ff_n40C_1v95 : logic_slow_ff_100C_1v95))}
.csparam logic_known = {logic_known}
.csparam logic_vdd = {vdd}
.csparam logic_delay_ns = {logic_delay * 1e9}

.control
set num_threads=1
alterparam logic_temperature = $temp
reset
if logic_known = 0
  echo Error: no Liberty corner of the logic for vdd = $&logic_vdd V at $temp C
  quit 1
end
print logic_delay_ns
.endc

* Sense the clock and reset, drive the cells
* The clock and reset switch at vdd/2 with no band between the thresholds,
* because an X between 0 and 1 would clock the flops twice.
.model slicesteer_logic_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model slicesteer_logic_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12)

* Run the logic behind its bridges
* The bit order of d_cosim is that of the Verilog ports, MSB first in each.
.subckt slicesteer_logic_cosim clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
asense [clk rst_n] [clk_bit rst_bit] slicesteer_logic_sense
alogic [clk_bit rst_bit]
+ [d_bit9 d_bit8 d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0
+ db_bit9 db_bit8 db_bit7 db_bit6 db_bit5 db_bit4 db_bit3 db_bit2 db_bit1 db_bit0]
+ null slicesteer_logic_vvp
adrive [d_bit0 d_bit1 d_bit2 d_bit3 d_bit4 d_bit5 d_bit6 d_bit7 d_bit8 d_bit9
+ db_bit0 db_bit1 db_bit2 db_bit3 db_bit4 db_bit5 db_bit6 db_bit7 db_bit8 db_bit9]
+ [d_out0 d_out1 d_out2 d_out3 d_out4 d_out5 d_out6 d_out7 d_out8 d_out9
+ db_out0 db_out1 db_out2 db_out3 db_out4 db_out5 db_out6 db_out7 db_out8 db_out9]
+ slicesteer_logic_drive

* Load clk and rst_n with the logic's inputs
cclock clk 0 55f $ root clkinv_16 pin and wire, routed
creset rst_n 0 5f $ reset buffer pin and wire

* Add the drivers' source impedance
rd0 d_out0 d0 50
rd1 d_out1 d1 50
rd2 d_out2 d2 50
rd3 d_out3 d3 50
rd4 d_out4 d4 50
rd5 d_out5 d5 50
rd6 d_out6 d6 50
rd7 d_out7 d7 50
rd8 d_out8 d8 50
rd9 d_out9 d9 50
rdb0 db_out0 db0 50
rdb1 db_out1 db1 50
rdb2 db_out2 db2 50
rdb3 db_out3 db3 50
rdb4 db_out4 db4 50
rdb5 db_out5 db5 50
rdb6 db_out6 db6 50
rdb7 db_out7 db7 50
rdb8 db_out8 db8 50
rdb9 db_out9 db9 50
.ends slicesteer_logic_cosim

xlogic clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 slicesteer_logic_cosim
