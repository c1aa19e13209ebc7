* Papwake analog half, hand-written: header, shifters, core, start-up and latch.
* The top level and the benches all include this one subcircuit.

.subckt papwake_analog VDD VDD_LOGIC VSS PWR_EN_B_L HOLD_L SHORT_L PARK_L EQ_L STROBE_L
+ TRIM0_L TRIM1_L TRIM2_L TRIM3_L TRIM4_L TRIM5_L VREF CMP GATE MIRROR

* POWER SWITCH
* The header shifter sits on VDD, which stays on while VDDA is switched.
xls_pwr VDD_LOGIC VDD VSS PWR_EN_B_L EN_B papwake_lvlshift
xheader VDD VDDA VDD_LOGIC EN_B papwake_header

* CONTROL SHIFTERS ONTO VDDA
xls_hold   VDD_LOGIC VDDA VSS HOLD_L   HOLD   papwake_lvlshift
xls_short  VDD_LOGIC VDDA VSS SHORT_L  SHORT  papwake_lvlshift
xls_park   VDD_LOGIC VDDA VSS PARK_L   PARK   papwake_lvlshift
xls_eq     VDD_LOGIC VDDA VSS EQ_L     EQ     papwake_lvlshift
xls_strobe VDD_LOGIC VDDA VSS STROBE_L STROBE papwake_lvlshift
xls_trim0  VDD_LOGIC VDDA VSS TRIM0_L  TRIM0  papwake_lvlshift
xls_trim1  VDD_LOGIC VDDA VSS TRIM1_L  TRIM1  papwake_lvlshift
xls_trim2  VDD_LOGIC VDDA VSS TRIM2_L  TRIM2  papwake_lvlshift
xls_trim3  VDD_LOGIC VDDA VSS TRIM3_L  TRIM3  papwake_lvlshift
xls_trim4  VDD_LOGIC VDDA VSS TRIM4_L  TRIM4  papwake_lvlshift
xls_trim5  VDD_LOGIC VDDA VSS TRIM5_L  TRIM5  papwake_lvlshift

* CORE, START-UP AND LATCH
* GATE and MIRROR are tied above this level; the loop bench opens them apart.
xcore VDDA VSS VREF GATE MIRROR AOUT A HOLD SHORT PARK EQ
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 papwake_core
xstartup VDDA VSS VREF A HOLD papwake_startup
* The latch compares AOUT with its own level at the end of the bit's EQ
* (papwake_refsample), so each call asks which way the first stage has moved
* AOUT since EQ, not whether AOUT has yet come down to GATE.
xrefs VDDA VSS AOUT EQ REFS papwake_refsample
xlatch VDDA VSS AOUT REFS STROBE DECISION papwake_latch

* DECISION BACK TO THE LOGIC
xls_cmp VDDA VDD_LOGIC VSS DECISION CMP papwake_lvlshift

.ends
