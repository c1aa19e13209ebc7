* Papwake wake-up from sleep: enable, power, calibration and settling of the whole reference
* KLU takes a fifth off the extracted core's transient; this deck has no .noise.
.option num_threads=1 klu
* The wake starts from sleep. VDD_LOGIC is still off at the operating point,
* so the header's pull-up holds EN_B at VDD and VDDA rests where the header's
* leakage leaves it. The logic supply then comes up with the engine in reset,
* which keeps the header off until EN. A re-enable shortly after a disable
* is wake_gap.sp.
.include $ROOT/spice/papwake.spice
.include $ROOT/spice/papwake_cal.spice
.param cal_vvp="$ROOT/build/rtl/papwake_cal_cosim.vvp"

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdd_logic 0 pwl(0 0 0.1u 0 0.3u {vdd_logic})

* RESET
* Released once VDD_LOGIC is up.
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd_logic})

.include $ROOT/benches/wake_common.sp
.end
