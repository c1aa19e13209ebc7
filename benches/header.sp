* papwake_header testbench

.param shifter_res = 10k
.param island_current = 40u
.param peak_current = 60u
.param island_cap = 10p
.param supply_split = 0.36

* DROP AT 60 UA
* VDD_LOGIC sits 0.36 V below VDD, the widest split the two supplies allow, which
* leaves the pull-up at its strongest while the shifter holds EN_B low.
vdd_drop vdd_drop 0 {vdd}
vlogic_drop logic_drop 0 {vdd - supply_split}
xdrop vdd_drop vdda_drop logic_drop enb_drop papwake_header
vsense_drop enb_drop enb_drop_driver 0
rshifter_drop enb_drop_driver 0 {shifter_res}
iload_drop vdda_drop 0 {peak_current}
cload_drop vdda_drop 0 {island_cap}

* OFF LEAKAGE
vdd_off vdd_off 0 {vdd}
vdrive_off drive_off 0 {vdd}
vlogic_off logic_off 0 {vdd_logic}
xoff vdd_off vdda_off logic_off enb_off papwake_header
rshifter_off drive_off enb_off {shifter_res}
rload_off vdda_off 0 {vdd/island_current}
cload_off vdda_off 0 {island_cap}

* TURN-ON
vdd_on vdd_on 0 {vdd}
vdrive_on drive_on 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vlogic_on logic_on 0 {vdd_logic}
xon vdd_on vdda_on logic_on enb_on papwake_header
rshifter_on drive_on enb_on {shifter_res}
rload_on vdda_on 0 {vdd/island_current}
cload_on vdda_on 0 {island_cap}

* LOGIC SUPPLY ABSENT
* The shifter's input NMOS are off and its output node starts latched low, so the
* stand-in below is the only pull-down left on EN_B.
vdd_pull vdd_pull 0 {vdd}
xpull vdd_pull vdda_pull 0 enb_pull papwake_header
xshifter_pull enb_pull 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rload_pull vdda_pull 0 {vdd/island_current}
cload_pull vdda_pull 0 {island_cap}
.ic v(enb_pull)=0

.control
set num_threads=1
tran 2n 6u

* MEASUREMENTS
let drop = v(vdd_drop) - v(vdda_drop)
meas tran drop_v avg drop from=5u to=6u
meas tran pullup_on_a avg i(vsense_drop) from=5u to=6u
meas tran off_a avg i(vdd_off) from=5u to=6u

let half = v(vdd_on)[0]/2
let settled = 0.99*v(vdd_on)[0]
meas tran enb_fall when v(enb_on)=$&half fall=1
meas tran vdda_up when v(vdda_on)=$&settled rise=1
meas tran inrush_a min i(vdd_on) from=1u to=2u

let high = 0.9*v(vdd_pull)[0]
meas tran pullup_rise when v(enb_pull)=$&high rise=1
meas tran pullup_v avg v(enb_pull) from=5u to=6u
meas tran nologic_a avg i(vdd_pull) from=5u to=6u

* FIGURES
let header_drop_mv = drop_v*1e3
let header_off_na = -off_a*1e9
let header_on_us = (vdda_up - enb_fall)*1e6
let header_inrush_ma = -inrush_a*1e3
let header_pullup_v = pullup_v
let header_pullup_us = pullup_rise*1e6
let header_pullup_on_na = pullup_on_a*1e9
let header_nologic_na = -nologic_a*1e9
print header_drop_mv header_off_na header_on_us header_inrush_ma header_pullup_v header_pullup_us header_pullup_on_na header_nologic_na
.endc

.end
