* slicesteer logic delays, generated
* Written by python3 -m slicesteer.logic_delays write from the timing logs of
* flow/run.sh, so do not edit it. Write it again after a change to the
* logic or its flow, since flow/run.sh fails once the routed clock-to-output
* of d and db leaves these delays plus 0.05 ns.
*
*   Liberty corner   routed clk to d/db (ns)   d_cosim delay (ns)
*                    fastest   slowest         fast    slow
*   ss_n40C_1v60     1.2399    1.6011          1.18    1.56
*   ss_100C_1v60     1.2684    1.5078          1.21    1.46
*   ff_n40C_1v95     0.4673    0.5821          0.41    0.54
*   tt_025C_1v80     0.6873    0.8390          0.63    0.79
*   ff_100C_1v95     0.5016    0.5898          0.45    0.54

.param logic_fast_ss_n40C_1v60 = 1.18e-9
.param logic_slow_ss_n40C_1v60 = 1.56e-9
.param logic_fast_ss_100C_1v60 = 1.21e-9
.param logic_slow_ss_100C_1v60 = 1.46e-9
.param logic_fast_ff_n40C_1v95 = 0.41e-9
.param logic_slow_ff_n40C_1v95 = 0.54e-9
.param logic_fast_tt_025C_1v80 = 0.63e-9
.param logic_slow_tt_025C_1v80 = 0.79e-9
.param logic_fast_ff_100C_1v95 = 0.45e-9
.param logic_slow_ff_100C_1v95 = 0.54e-9
