* The part, its load and its stimulus in a wake, and the wake's measurements,
* shared by wake.sp and wake_gap.sp. Each deck gives the supplies, vdd and
* vdd_logic, and the reset's source, rst_src. VDD_LOGIC is read at the last
* point, because the wake from sleep ramps it up after the operating point.

* STIMULUS
* Enable and reset reach the part through kit buffers on VDD_LOGIC. The
* clock drives CLK from its source, with 1 ns edges: CLK feeds only the
* engine's input bridge, and a kit buffer's fast edges at every clock doubled
* the time points of the extracted ss wake (13,825 against 7,616) for the
* same code, VREF and calibrated offset.
.param t_en=1u
vclk clk 0 pulse(0 {vdd_logic} 0.125u 1n 1n 124n 250n)
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd_logic})
xdrv_en en_src 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
xdrv_rst rst_src 0 0 vdd_logic vdd_logic rst_n sky130_fd_sc_hd__buf_2

* DEVICE AND LOAD
xdut vdd vdd_logic 0 en clk rst_n vref ready sat papwake
cload vref 0 2p

.control
save v(vref) v(xdut.gate) v(ready) v(sat) v(en) i(vdd) v(vdd) v(vdd_logic) v(xdut.xana.hold) v(xdut.xana.xcore.ta) v(xdut.xana.xcore.tb) v(xdut.xana.trim0) v(xdut.xana.trim1) v(xdut.xana.trim2) v(xdut.xana.trim3) v(xdut.xana.trim4) v(xdut.xana.trim5)
* A 25 ns step bounds the quiet stretches only; the edges take their own
* steps. Against 5 ns it left the code, VREF and the calibrated offset of
* the extracted ss wake and its sample 6 unchanged; it took a fifth of the
* time points off the schematic tt wake (not counted on the extracted one).
tran 25n 25u

* Windows close just before the last point, because a meas that reaches the
* run's end fails at some corners.
let t_end = 24.99u

* timing
let vhalf = v(vdd_logic)[length(time) - 1]/2
let vlevel = v(vdd)[0]/2
meas tran t_en_rise when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran t_hold_rise when v(xdut.xana.hold)=$&vlevel rise=1
meas tran t_hold_fall when v(xdut.xana.hold)=$&vlevel fall=1
let ready_us = (t_ready - t_en_rise)*1e6
print ready_us

* final value and settling
meas tran vref_v avg v(vref) from=24u to=$&t_end
let err = abs(v(vref) - vref_v)
let outside = err gt (0.005*vref_v)
let index = vector(length(time))
let last_out = vecmax(outside*index)
* A VREF still outside the band at the last point has not settled: the run's
* end is then taken, which is past every limit on the wake time.
let last_index = length(time) - 1
let next_in = last_out + 1 - (last_out ge last_index)
let t_settle = time[next_in]
let settle_us = (t_settle - t_en_rise)*1e6
let wake_us = (settle_us gt ready_us)*settle_us + (settle_us le ready_us)*ready_us
print settle_us wake_us vref_v

* GATE's slope as HOLD rises
* C_hold keeps whatever GATE holds then for the whole search, so a GATE still
* moving is held wrong. The slope is taken over the last clock before HOLD,
* clear of the switch's own edge.
let t_raw0 = t_hold_rise - 0.3u
let t_raw1 = t_hold_rise - 0.05u
meas tran gate_before find v(xdut.gate) at=$&t_raw0
meas tran gate_at_hold find v(xdut.gate) at=$&t_raw1
let gate_slope_mv_us = (gate_at_hold - gate_before)*1e3/0.25
print gate_at_hold gate_slope_mv_us

* offsets before and after calibration
let tap_diff = v(xdut.xana.xcore.tb) - v(xdut.xana.xcore.ta)
meas tran vos_raw avg tap_diff from=$&t_raw0 to=$&t_raw1
meas tran vos_cal avg tap_diff from=24u to=$&t_end
let vos_raw_mv = abs(vos_raw)*1e3
let vos_cal_mv = abs(vos_cal)*1e3
print vos_raw_mv vos_cal_mv

* code, lowest VREF after leaving and supply current
meas tran code_b0 find v(xdut.xana.trim0) at=$&t_end
meas tran code_b1 find v(xdut.xana.trim1) at=$&t_end
meas tran code_b2 find v(xdut.xana.trim2) at=$&t_end
meas tran code_b3 find v(xdut.xana.trim3) at=$&t_end
meas tran code_b4 find v(xdut.xana.trim4) at=$&t_end
meas tran code_b5 find v(xdut.xana.trim5) at=$&t_end
let code = (code_b0 gt vlevel) + 2*(code_b1 gt vlevel) + 4*(code_b2 gt vlevel) + 8*(code_b3 gt vlevel) + 16*(code_b4 gt vlevel) + 32*(code_b5 gt vlevel)
meas tran vref_low_v min v(vref) from=$&t_hold_fall to=$&t_end
meas tran idd avg i(vdd) from=23u to=$&t_end
let idd_on_ua = -idd*1e6
meas tran sat_v find v(sat) at=$&t_end
let sat_level = sat_v gt vhalf
print code vref_low_v idd_on_ua sat_level
.endc
