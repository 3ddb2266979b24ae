* slicesteer logic driven by the replay source

* Keep the image path on the model line. The sign-off run links $ROOT paths
* there into its own folder, since ngspice lowers the case of sim_args.
.model slicesteer_logic_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/replay.vvp"] delay={logic_delay})
.include logic_cosim.inc

* Drive the cells on the fastest arc, which sets the masters' hold margin
.param logic_delay = {logic_fast}
