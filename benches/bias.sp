* slicesteer bias start-up

* Two copies of the DAC with the clock and data held still. The supply of
* xsupply ramps from 0 V to vdd in 1 us with the reference present; the
* reference of xreference switches on at 1 us with a 10 ns edge while its
* supply is up.
.include ../circuits/dac.spice

* step control
* The start-up device lets go of vbp within a nanosecond, which leaves a cusp
* at the peak of its overshoot. The default time-step control steps over it
* (2.2 % at a 5 ns step limit against 8.8 % resolved), so the truncation
* error is held tight here instead of the step: 2.5 ns moves the overshoot
* by 0.003 %.
.options trtol=1 reltol=1e-4

.param vdd=1.8

* supplies: each DAC, the loads and the reference on their own
vsupply supply 0 pwl(0 0 1u {vdd})
vdd vdd 0 {vdd}
vload load 0 {vdd}
vref refsupply 0 {vdd}

* references, 50 uA
* The source of xsupply stops at its own supply, as a real one does, because
* the unpowered DAC sinks nothing at iref and an ideal source would drive it to kilovolts.
bsupply refsupply iref_supply i = 50u * tanh(max(v(refsupply) - v(iref_supply), 0) / 0.05)
ireference refsupply iref_reference pwl(0 0 1u 0 1.01u 50u)

* clock held with clkp high and data at code 0, scaled with the ramp on xsupply
eclkp_supply clkp_supply 0 supply 0 {(vdd - 0.1) / vdd}
eclkn_supply clkn_supply 0 supply 0 {(vdd - 0.5) / vdd}
vclkp_reference clkp_reference 0 {vdd - 0.1}
vclkn_reference clkn_reference 0 {vdd - 0.5}

* loads
rloadp_supply load outp_supply 25
rloadn_supply load outn_supply 25
cloadp_supply outp_supply 0 1p
cloadn_supply outn_supply 0 1p
rloadp_reference load outp_reference 25
rloadn_reference load outn_reference 25
cloadp_reference outp_reference 0 1p
cloadn_reference outn_reference 0 1p

xsupply 0 0 0 0 0 0 0 0 0 0 supply supply supply supply supply supply supply supply supply supply
+ clkp_supply clkn_supply 0 iref_supply outp_supply outn_supply supply 0 slicesteer_dac
xreference 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ clkp_reference clkn_reference 0 iref_reference outp_reference outn_reference vdd 0 slicesteer_dac

.control
set num_threads=1
save supply vdd xsupply.vbn xsupply.vbp xsupply.vtail xreference.vbn xreference.vbp xreference.vtail
tran 5n 6u

* vbp is read as the pmos gate drive below its own supply, which is what sets the local bias currents
let supply_vbn = v(xsupply.vbn)
let supply_vbp = v(supply) - v(xsupply.vbp)
let supply_vtail = v(xsupply.vtail)
let reference_vbn = v(xreference.vbn)
let reference_vbp = v(vdd) - v(xreference.vbp)
let reference_vtail = v(xreference.vtail)
set wr_singlescale
set wr_vecnames
wrdata bias.txt supply_vbn supply_vbp supply_vtail reference_vbn reference_vbp reference_vtail
.endc
.end
