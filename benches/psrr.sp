* Papwake supply rejection of VREF at 10 kHz, closed loop at code 32
.option num_threads=1

* SUPPLIES
vdd vdd 0 dc {vdd} ac 1
vdl vdd_logic 0 {vdd_logic}

* ANALOG PART, ENABLED, CLOSED LOOP
* The control inputs are tied to the rails they would sit at after settling.
xheader vdd vdda vdd_logic 0 papwake_header
xcore vdda 0 vref gate gate aout a 0 0 0 0 0 0 0 0 0 vdda papwake_core
xstartup vdda 0 vref a 0 papwake_startup
xlatch vdda 0 aout gate 0 decision papwake_latch
xls_cmp vdda vdd_logic 0 decision cmp papwake_lvlshift
cload vref 0 2p

.control
op
print v(vref)
ac dec 20 100 10meg
let rej = db(v(vref)/v(vdd))
meas ac psrr_gain find rej at=10k
let psrr_10k_db = -psrr_gain
print psrr_10k_db
.endc
.end
