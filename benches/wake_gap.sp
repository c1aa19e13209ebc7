* Papwake re-enable about 1.6 us after a disable from running
* KLU takes a fifth off the extracted core's transient; this deck has no .noise.
.option num_threads=1 klu
* At the operating point the engine's outputs are still 0, so the header is
* on and the analog half solves as if running. The engine's reset turns the
* header off at the start, and EN at 1 us turns it on again at the engine's
* second clock after that (about 1.6 us), with VDDA and the bias nodes part
* discharged. A first guess near the running solution lets the operating
* point converge: when the wake bench started this way, its ss samples 14
* (with a 0.75/2 latch pair) and 10 failed gmin and source stepping without it.
.nodeset v(xdut.xana.vdda)=1.62 v(vref)=0.8
.include $ROOT/spice/papwake.spice
.include $ROOT/spice/papwake_cal.spice
.param cal_vvp="$ROOT/build/rtl/papwake_cal_cosim.vvp"

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdd_logic 0 {vdd_logic}

* RESET
* The engine's reset turns the header off at the start.
vrst rst_src 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})

.include $ROOT/benches/wake_common.sp
.end
