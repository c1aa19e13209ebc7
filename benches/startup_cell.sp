* papwake_startup testbench
* KICK sources current into the core's node A, which sits near one VBE (0.65 V);
* each instance's KICK is held there by a source whose current is the kick.

.param vref_res = 160k
.param vref_cap = 2p
.param hold_res = 10k
.param node_a = 0.65

vdda vdda 0 {vdd}

* THRESHOLD SWEEP
* VREF ramps at 1 mV/us each way, slow enough that the release reads the trip
* rather than the sense stage's own delay.
vsweep sweep 0 pwl(0 0 10u 0 1010u 1.0 2010u 0)
rsweep sweep vref_sweep {vref_res}
csweep vref_sweep 0 {vref_cap}
vkick_sweep kick_sweep 0 {node_a}
vhold_sweep hold_sweep 0 0
rhold_sweep hold_sweep hold_sweep_pin {hold_res}
xsweep vdda 0 vref_sweep kick_sweep hold_sweep_pin papwake_startup

* TURN-OFF DELAY
vstep step 0 pwl(0 0 5u 0 5.01u 0.8)
rstep step vref_step {vref_res}
cstep vref_step 0 {vref_cap}
vkick_step kick_step 0 {node_a}
vhold_step hold_step 0 0
rhold_step hold_step hold_step_pin {hold_res}
xstep vdda 0 vref_step kick_step hold_step_pin papwake_startup

* RUNNING AT VREF 0.8 V
vsupply_run supply_run 0 {vdd}
vvref_run vref_run_source 0 0.8
rvref_run vref_run_source vref_run {vref_res}
cvref_run vref_run 0 {vref_cap}
vkick_run kick_run 0 {node_a}
vhold_run hold_run 0 0
rhold_run hold_run hold_run_pin {hold_res}
xrun supply_run 0 vref_run kick_run hold_run_pin papwake_startup

* HOLD HIGH AT VREF 0
vsupply_hold supply_hold 0 {vdd}
rvref_hold 0 vref_hold {vref_res}
cvref_hold vref_hold 0 {vref_cap}
vkick_hold kick_hold 0 {node_a}
vhold_hold hold_hold 0 {vdd}
rhold_hold hold_hold hold_hold_pin {hold_res}
xhold supply_hold 0 vref_hold kick_hold hold_hold_pin papwake_startup

.control
set num_threads=1
tran 50n 2010u

* THRESHOLD AND KICK
* The kick counts as off below 1 % of its value at VREF 0.
let kick = i(vkick_sweep)
meas tran kick_full find kick at=5u
let kick_off = 0.01*kick_full
meas tran t_off when kick=$&kick_off fall=1
meas tran t_on when kick=$&kick_off rise=1
meas tran vref_off find v(vref_sweep) at=t_off
meas tran vref_on find v(vref_sweep) at=t_on

* TURN-OFF DELAY
let kick_step = i(vkick_step)
meas tran kick_step_full find kick_step at=4u
let kick_step_off = 0.01*kick_step_full
meas tran t_cross when v(vref_step)=$&vref_off rise=1
meas tran t_quiet when kick_step=$&kick_step_off fall=1

* STANDING CURRENT
meas tran idd_run avg i(vsupply_run) from=2000u to=2010u

let startup_threshold_v = vref_off
let startup_release_v = vref_on
let startup_kick_ua = kick_full*1e6
let startup_idd_ua = -idd_run*1e6
let startup_off_ns = (t_quiet - t_cross)*1e9
print startup_threshold_v startup_release_v startup_kick_ua startup_idd_ua startup_off_ns

* LEAKAGE INTO NODE A
* The leakage figures are the largest from -40 to 125 C at this corner's process and
* supply. Print the transient figures first, because the DC sweep replaces the plot.
dc temp -40 125 5
let leak = i(vkick_run)
let leak_hold = i(vkick_hold)
meas dc leak_max max leak
meas dc leak_hold_max max leak_hold
let startup_leak_na = leak_max*1e9
let startup_hold_leak_na = leak_hold_max*1e9
print startup_leak_na startup_hold_leak_na
.endc

.end
