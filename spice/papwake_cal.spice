* The engine runs in Icarus through d_cosim, so the deck must set
* .param cal_vvp="$ROOT/build/rtl/papwake_cal_cosim.vvp" and vdd_logic,
* and `make rtl` must have built the .vvp and the kit buffer copy below.
* A missing .vvp only warns in ngspice and leaves every output low, so a
* deck must check that READY rises.

.include ../build/rtl/papwake_cal_cells.spice

.subckt papwake_cal VDD_LOGIC VSS CLK RST_N EN CMP PWR_EN_B HOLD SHORT PARK EQ STROBE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY SAT

* INPUT BRIDGES
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(CMP VSS)]
+ [clk_d rst_n_d en_d cmp_d] cal_in
.model cal_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
+ rise_delay=10p fall_delay=10p

* ENGINE
* The delay stands for the clock-to-output time of the output registers.
acal [clk_d rst_n_d en_d cmp_d]
+ [pwr_en_b_d hold_d short_d park_d eq_d strobe_d
+  trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d sat_d] cal_engine
.model cal_engine d_cosim simulation="ivlng" sim_args=[{cal_vvp}] delay=300p

* OUTPUT BUFFERS
aout [pwr_en_b_d hold_d short_d park_d eq_d strobe_d
+     trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d sat_d]
+    [%vd(pwr_en_b_a VSS) %vd(hold_a VSS) %vd(short_a VSS) %vd(park_a VSS) %vd(eq_a VSS)
+     %vd(strobe_a VSS) %vd(trim0_a VSS) %vd(trim1_a VSS) %vd(trim2_a VSS) %vd(trim3_a VSS)
+     %vd(trim4_a VSS) %vd(trim5_a VSS) %vd(ready_a VSS) %vd(sat_a VSS)] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

xout_pwr_en_b pwr_en_b_a VSS VSS VDD_LOGIC VDD_LOGIC PWR_EN_B sky130_fd_sc_hd__buf_2
xout_hold     hold_a     VSS VSS VDD_LOGIC VDD_LOGIC HOLD     sky130_fd_sc_hd__buf_2
xout_short    short_a    VSS VSS VDD_LOGIC VDD_LOGIC SHORT    sky130_fd_sc_hd__buf_2
xout_park     park_a     VSS VSS VDD_LOGIC VDD_LOGIC PARK     sky130_fd_sc_hd__buf_2
xout_eq       eq_a       VSS VSS VDD_LOGIC VDD_LOGIC EQ       sky130_fd_sc_hd__buf_2
xout_strobe   strobe_a   VSS VSS VDD_LOGIC VDD_LOGIC STROBE   sky130_fd_sc_hd__buf_2
xout_trim0    trim0_a    VSS VSS VDD_LOGIC VDD_LOGIC TRIM0    sky130_fd_sc_hd__buf_2
xout_trim1    trim1_a    VSS VSS VDD_LOGIC VDD_LOGIC TRIM1    sky130_fd_sc_hd__buf_2
xout_trim2    trim2_a    VSS VSS VDD_LOGIC VDD_LOGIC TRIM2    sky130_fd_sc_hd__buf_2
xout_trim3    trim3_a    VSS VSS VDD_LOGIC VDD_LOGIC TRIM3    sky130_fd_sc_hd__buf_2
xout_trim4    trim4_a    VSS VSS VDD_LOGIC VDD_LOGIC TRIM4    sky130_fd_sc_hd__buf_2
xout_trim5    trim5_a    VSS VSS VDD_LOGIC VDD_LOGIC TRIM5    sky130_fd_sc_hd__buf_2
xout_ready    ready_a    VSS VSS VDD_LOGIC VDD_LOGIC READY    sky130_fd_sc_hd__buf_2
xout_sat      sat_a      VSS VSS VDD_LOGIC VDD_LOGIC SAT      sky130_fd_sc_hd__buf_2

.ends papwake_cal
