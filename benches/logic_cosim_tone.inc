* slicesteer logic driven by the tone source

* Keep the image path on the model line. The sign-off run links $ROOT paths
* there into its own folder, since ngspice lowers the case of sim_args.
.model slicesteer_logic_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tone.vvp"] delay={logic_delay})
.include logic_cosim.inc

* Drive the cells on the slowest arc, which sets the masters' setup margin
.param logic_delay = {logic_slow}
