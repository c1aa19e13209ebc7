* Papwake power-down current from VDD with VDD_LOGIC absent
.option num_threads=1
.param header_start=1

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdd_logic 0 0

* ANALOG PART AS IN THE TOP LEVEL
* The engine sits on the dead logic supply, so every input from it is at 0 V.
xls_pwr vdd_logic vdd 0 0 en_b papwake_lvlshift
xheader vdd vdda vdd_logic en_b papwake_header
xls_hold vdd_logic vdda 0 0 hold papwake_lvlshift
xls_short vdd_logic vdda 0 0 short papwake_lvlshift
xls_park vdd_logic vdda 0 0 park papwake_lvlshift
xls_eq vdd_logic vdda 0 0 eq papwake_lvlshift
xls_strobe vdd_logic vdda 0 0 strobe papwake_lvlshift
xcore vdda 0 vref gate gate aout a hold short park eq 0 0 0 0 0 0 papwake_core
xstartup vdda 0 vref a hold papwake_startup
xlatch vdda 0 aout gate strobe decision papwake_latch
xls_cmp vdda vdd_logic 0 decision cmp papwake_lvlshift
cload vref 0 2p

* HEADER SHIFTER START
* The cross-coupled shifter keeps whatever state it powers up in, so each
* run forces one state at time zero and the pull-up must win either way.
.ic v(en_b)={header_start*vdd} v(xls_pwr.outb)={(1-header_start)*vdd}

.control
save i(vdd) v(vdda) v(en_b)
tran 10n 6u
meas tran idd_high avg i(vdd) from=4u to=6u
meas tran vdda_high avg v(vdda) from=4u to=6u
let idd_started_off_na = -idd_high*1e9
print idd_started_off_na vdda_high
alterparam header_start=0
reset
tran 10n 6u
meas tran idd_low avg i(vdd) from=4u to=6u
meas tran vdda_low avg v(vdda) from=4u to=6u
let idd_started_on_na = -idd_low*1e9
print idd_started_on_na vdda_low
.endc
.end
