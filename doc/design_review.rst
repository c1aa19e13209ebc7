Design review
=============

The plan was reviewed before any design work, and a second review of the plan added five cases (C1 to C5). A review of the first cut's netlists and whole sign-off run, with runs at crossings of the specification's ranges, added R10 to R19. Each finding is kept here with its failing case, its severity, the fix or the reason for none, and the run that covers it. Figures are from the schematic. In rows R1 to R9 and C1 to C5, "signoff run" means the first cut's whole ``signoff run signoff/papwake.toml``, and "wake C" means ``signoff sim signoff/papwake.toml wake --corner C --samples 0`` of the first cut; those figures are kept as they were recorded. Rows R10 to R19 give this revision's figures, each with the command that made it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - PSRR near 18 dB when Cc is referred to VSS.
     - high
     - Folded cascode referred to VDDA, PMOS second stage, Cc and C_hold to VDDA.
     - signoff run, psrr: 25.5 dB (ss), 30.4 dB (tt), 32.0 dB (ff). Still open, because the amplifier sinks are resistor-biased and N1 follows VDDA by only 0.85. Listed in signoff/pending.
   * - R2
     - A tail-proportional trim step grows with temperature while the offset does not.
     - high
     - Unit current from a replica of the input pair driven by a fixed step (papwake_trim).
     - Drift over the 20 seeds with the 27 C code is not run yet. vos_cal at ss and ff is in signoff run (see R3).
   * - R3
     - A one-sided search leaves up to 1 LSB of residue.
     - high
     - Half-unit cell on during the search only.
     - signoff run, vos_cal: median 0.19 mV (tt), 0.79 mV (ss), 0.30 mV (ff) over 20 seeds, 26 of 60 above 0.4 mV. The half unit works (tt without mismatch 0.16 mV). The ss excess comes from EQ, which sets N1 to X1 while the closed loop holds N1 18 mV above X1 at ss. Listed in signoff/pending.
   * - R4
     - Leaving with AOUT at a rail starves the amplifier and READY can come before VREF is in band.
     - medium
     - Three-clock leave with EQ on while S_hold closes. Cc now floats during the search instead of parking on X1, because parking kicked GATE by up to 15 mV once N1 and X1 differed.
     - wake tt, ss, ff: lowest VREF after leaving 0.794 V, 0.693 V and 0.778 V. VREF last enters its 0.5 % band at 11.41 us, 12.89 us and 13.86 us, READY rises at 15.38 us at each corner.
   * - R5
     - VREF budget left out the tap dividers.
     - high
     - R2 halves of 2.7 um by 1080 um each.
     - signoff run, vref_mismatch: 0.739 V to 0.838 V over 20 seeds at tt, 11 outside. The mirrors are not yet sized for matching. Listed in signoff/pending.
   * - R6
     - Without VDD_LOGIC the header shifter keeps its power-up state.
     - medium
     - Weak high-Vt pull-up on the header gate, gate on VDD_LOGIC. SAT holds READY low when all six decisions agree.
     - ``signoff sim ... pdn_nologic --corner ff`` (125 C, 1.98 V, VDD_LOGIC at 0 V): 0.34 nA with the shifter started off and 0.62 nA started on. The wake with VDD at 1.98 V and VDD_LOGIC at 1.62 V and the stuck-decision logic case are not run yet.
   * - R7
     - Sign-off run time has no margin.
     - medium
     - No planted fault aims at a mismatch row. Wake ends by 25 us.
     - One wake at ss takes 60.1 s on one thread. The whole signoff run takes 9.5 minutes on 8 cores. No fault is built yet (signoff/pending).
   * - R8
     - A fixed latch threshold misplaces the null.
     - medium
     - Latch compares AOUT with the held GATE, PMOS input pair.
     - ``signoff sim ... latch_threshold``: threshold 26.0 mV above GATE at tt (GATE 0.605 V), 18.0 mV at ss (0.331 V), 41.0 mV at ff (0.924 V), hysteresis under 4.4 mV. A_cal is not measured yet. Because the search integrates N1 for two clocks, AOUT moves by hundreds of mV per LSB, so these thresholds are small against it.
   * - R9
     - No room for the mirror cascodes at ss −40 C 1.62 V.
     - high
     - Wide-swing cascodes, W3p40L3p40 PNP, 10 mV header budget.
     - ``signoff sim ... headroom`` at ss (−40 C, 1.62 V): smallest VSD − VDSsat 51.1 mV (M3 and M4 of the amplifier), core mirrors 97 mV. 61.4 mV at tt and 72.4 mV at ff.
   * - C1
     - One R5 into node A adds to the bow of VBE instead of cancelling it.
     - high
     - Matched R5 into node A and node B, so the current drawn is (VBE1 − VBE3)/R5 from both.
     - signoff run, drift: 33.8 ppm/C (tt), 23.9 ppm/C (ss), 39.5 ppm/C (ff). ``signoff sim ... drift --corner tt`` with both R5 lengthened 1000 times gives 163 ppm/C, so R5 now sets part of the first-order slope as well. Its curvature share is not separated yet.
   * - C2
     - The trim step follows the core current, which the uncalibrated offset moves during the search.
     - medium
     - None yet. The step current (MST) is still a copy of the core current.
     - Open, listed in signoff/pending (trim_step_core_current). The offset budget does not carry this term yet.
   * - C3
     - The start-up kick can pull GATE while S_hold is open.
     - high
     - HOLD is a port of papwake_startup and blocks the kick. The kick goes into node A, not GATE.
     - ``signoff sim ... startup_cell`` at tt: with HOLD high and VREF at 0 V the kick device passes 8.4 pA (leak_hold_max), against a 2.82 uA kick below the 0.612 V threshold.
   * - C4
     - Breaking the loop at AOUT also measures the Miller loop.
     - high
     - The loop bench opens the line between GATE and the mirror gates (the MIRROR port), with Cc and C_hold on the amplifier's side.
     - signoff run, loop: 88.1° (ff), 90.1° (tt), 91.6° (ss).
   * - C5
     - The wake row never sees VREF settle from an uncalibrated offset.
     - medium
     - wake_us is the later of READY and the last entry of VREF into its 0.5 % band, for every seed.
     - signoff run, wake_time: 15.38 us at each corner. A seed that ends with SAT has no READY, and its run fails.
   * - R10
     - EQ returned N1 to X1 while the latch threshold stood for N1's closed-loop level (18 mV above X1 at ss, 28 mV below at ff); vos_cal median 0.79 mV at ss.
     - high
     - EQ ties N1 to AOUT (the second stage diode-connected through transmission gates, with dummies), so every bit starts at the level where the second stage balances M12. M11 is lvt 8/2, which keeps N1 near X1T, the first stage's own balance point, and the tail carries twice the bias unit's current, so gm1 undoes the gap between AOUT's diode level and GATE within the two integrate clocks. The alternatives that were run are in doc/failures.md (standard M11 at 8/2, 16/1, 8/1 and 24/2). The latch now compares AOUT with REFS, AOUT's level at the end of each EQ, instead of GATE (Latch reference, below); the figures in the next column are from before that change.
     - ``signoff sim signoff/papwake.toml threshold --corner C``: decision threshold referred to the input 43 uV (tt), 152 uV (ss), 53 uV (ff), and at tt 153 uV at −40 C, 47 uV at 125 C, 179 uV at 1.62 V and 44 uV at 1.98 V (``--at``). The plan's 20 uV budget is not met: the threshold grows where GATE sits low (cold, low supply), because AOUT's diode level is then further above GATE. ``signoff sim signoff/papwake.toml wake --corner tt,ss,ff`` (20 seeds each): vos_cal at most 0.311 mV (tt), 0.342 mV (ss), 0.356 mV (ff), all 60 within 0.4 mV; without mismatch 0.180, 0.163 and 0.266 mV. A wake whose first bit rails the first stage (wake_offset, tt, 120 nA drawn from F1): first-bit swing of N1 455 mV, raw 2.98 mV, calibrated 0.118 mV.
   * - R11
     - The trim step copied the core current, which carries the raw offset's error during the search (tt seeds 6 and 10 ended at 1.30 and 0.81 mV).
     - high
     - I_step, the replica tail and the amplifier's bias come from papwake_bias, whose units run from PG under VCASP cascodes, free of GATE and VDDA. The old step source MST is gone.
     - ``signoff sim signoff/papwake.toml bias --corner tt --samples 20``: I_step 1.20 to 1.31 uA; I_step·Rt varies by 0.89 to 3.19 % from −40 to 125 C (median 1.3 %; 3 of 20 seeds above 2 %). LSB, twice half_lsb_uv of ``signoff sim signoff/papwake.toml threshold --corner tt --at temp=-40,125`` and ``--at vdd=1.62,1.98``: 0.377 mV at −40 C, 0.388 mV at 27 C and 0.424 mV at 125 C (1.8 V); 0.393 mV at 1.62 V and 0.388 mV at 1.98 V (27 C). Residue with GATE held against the loop closed (wake_offset, tt, raw 2.98 mV): I_step·Rt 5.7500 mV during the search and 5.7502 mV after the loop closes (−0.004 %), calibrated offset 0.118 mV. The largest raw offset among the 20 tt seeds is 3.27 mV (seed 11), which ended at 0.032 mV; wake_offset stands in for that seed with a comparable raw offset.
   * - R12
     - DAC units copied with m share one mismatch draw; end steps 0.41 and 0.27 mV against 0.32 mV unexplained.
     - medium
     - xschem/gen_trim.py types out every DAC unit (1/8), the half unit and the 32 replica diode units as separate instances.
     - ``signoff sim signoff/papwake.toml threshold --corner tt --at code=0,1,62,63 --at i_span=7e-7``: the decision flips at −460.64, −446.15, 439.66 and 454.23 nA drawn from F1, so the end steps are 14.49 and 14.57 nA against 14.72 nA for one LSB at mid-range (twice the half unit), 0.384 and 0.387 mV against 0.388 mV. The first cut's end steps (0.41 and 0.27 mV) were read with the loop closed at each code, where the code's own offset moves the core current and, through MST, the step copied from it; that cut is not rerun here. ``benches/dac_step.sp`` (every code) did not finish within its 10-minute patience at tt, so the step at every code boundary over the seeds is not run.
   * - R13
     - The mirror ratio set VREF's spread (0.739 V to 0.838 V over 20 tt seeds).
     - high
     - Mirrors of four 40/4 units each, with 230 kΩ source degeneration and 100/1 lvt cascodes (papwake_core_gen.py), sized by ``benches/pmos_match.py`` for matching per unit of gate area.
     - ``signoff sim signoff/papwake.toml wake --corner tt,ss,ff``: VREF 0.7948 V to 0.8098 V over the 20 tt seeds (the row's range is 0.788 to 0.812 V), σ 3.8 mV with the calibration residue in; 0.7913 V to 0.8107 V over all 60. σ by group in the table below (1.57 mV with every device, offset taken out).
   * - R14
     - Q3 at 1.9 times Q1's density and R5 with a PTAT share gave an offset gain of 31.
     - high
     - Q3 is four units at four times Q1's current, so its density equals Q1's at 27 C; R5 = 100 kΩ (curvature only), R1 renulled to 35.15 kΩ, taps at 0.55 of VBE.
     - ``signoff sim signoff/papwake.toml core_op --corner tt``: offset gain 20.70 between codes 31 and 32 and 20.88 between 32 and 33 (budget 22); VE3 − VA = −0.09 mV with the loop closed at code 32.
   * - R15
     - At tt VREF fell monotonically (slope −17 to −44 uV/C), so most of 33.8 ppm/C was slope.
     - medium
     - R1 renulled at tt with R5 in place.
     - ``signoff sim signoff/papwake.toml drift --corner tt,ss,ff``: 9.97, 11.57 and 10.23 ppm/C with R5 (VREF 0.80266 V at −40 C, 0.80391 V at 27 C, 0.80325 V at 125 C at tt, so the bow peaks inside the range). With R5 opened and R1 and R4 renulled (``python3 xschem/papwake_core_gen.py --open-r5`` in a copy of the tree, then the same drift run at tt): 22.48 ppm/C (0.79942, 0.80231 and 0.79983 V). The curvature branch takes 12.5 ppm/C off at tt. Each temperature is solved as its own operating point (see doc/failures.md).
   * - R16
     - PSRR 25.5 to 32.0 dB; the loop used 88 to 92 degrees of margin and only 26 dB of gain at 10 kHz.
     - high
     - papwake_bias for every amplifier bias; an lvt load with a self-biased cascode (RCS) that keeps X1 up at ss; lvt run switches for Cc (the standard ones were nearly off at ss and put a zero near 100 kHz); MLIM widened to 96/2; Cc 1.8 pF and RZ 160 kΩ for the doubled gm1.
     - ``signoff sim signoff/papwake.toml loop psrr --corner tt,ss,ff``: PSRR at 10 kHz 60.8, 64.0 and 61.2 dB; loop gain at 10 kHz 32.4, 31.8 and 32.5 dB, unity 437, 429 and 421 kHz, phase margin 65.6, 68.5 and 62.9 degrees. At the eight crossings (``signoff sim benches/crossings.toml wake startup psrr loop --corner ss_cold_high,ss_hot_high,ff_hot_low,ff_cold_low,tt_logic_low,tt_logic_high,ss_passives_low,ff_passives_high --samples 0``): PSRR 57.2 to 68.5 dB, phase margin 62.9 to 68.5 degrees.
   * - R17
     - A bias copied from the core current would put M12 back in the loop as a negative conductance on GATE.
     - high
     - papwake_bias is a cell of its own (its own Banba core on PNPs), and its start-up is a state detector that kicks only while both PNPs are off, so nothing of it follows GATE.
     - The loop bench prints GATE's own conductance, the lowest real part of its driver-side admittance up to 1 kHz: 1200, 1232 and 1901 nS at tt, ss and ff, all positive, so the opened loop has no right-half-plane pole. At the eight crossings 1039 to 1861 nS. Startup at every corner is in signoff run (startup row).
   * - R18
     - GATE could not slew within the 4 us power phase once the mirrors matched.
     - high
     - The mirrors' gate capacitance is counted on GATE (7.7 pF, core_power bench). At ss the bias cell starts about 1.5 us after VDDA and the core overshoots, and GATE still moved by 3 to 20 mV/us (255 mV/us in one seed) when HOLD rose after 16 clocks, so the power phase is now 24 clocks (rtl/papwake_cal.sv, POWER_LAST = 23). No VREF-sensing kick on GATE.
     - ``signoff sim signoff/papwake.toml wake --corner tt,ss,ff``: GATE's slope over the last clock before HOLD 0.004, 0.038 and 0.007 mV/us without mismatch, at most 0.10 mV/us over the 60 seeds; wake time 17.38 us at every corner and seed (READY, with VREF in its 0.5 % band from 14.9 to 15.1 us). At the eight crossings: wake 17.38 us, GATE's slope at HOLD at most 0.045 mV/us, vos_cal 0.162 to 0.262 mV, VREF 0.7947 to 0.8041 V, start-up to 0.794 to 0.796 V.
   * - R19
     - The analog half was typed out five times.
     - low
     - spice/papwake_analog.spice, included by the top level and by the psrr, loop, startup, pdn_nologic, threshold and dac_step decks and drift.py.
     - After the change, psrr 30.4 dB, loop 90.1° and drift 33.84 ppm/C at tt, and VREF 0.79967 V in wake tt, as before it (first-cut circuit).

Review of the changed plan
--------------------------

The calibration path and the timing moved away from the plan (doc/plan_changes.md: EQ through the diode-connected second stage, lvt M11 and a doubled tail, a 24-clock power phase, the bias cell's detector start-up, drift solved point by point). A review that had only the specification and that note worked cases through it by hand and reported nine findings. Each is listed with what was run on it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 56

   * - Id
     - Failing case
     - Severity
     - Response and run
   * - F1
     - At ss −40 C 1.62 V the EQ transmission gates pass N1 near 0.75 V with both halves in weak inversion, so after a railed bit N1 could stall away from the diode level.
     - high
     - Partly confirmed. In ``threshold --corner ss`` AOUT at the end of EQ spread from 0.737 to 0.753 V over the bisection's runs, whose earlier bits differ. With every EQ switch and dummy made lvt (a copy of the tree, same bench) the spread fell to 0.7514 to 0.7527 V, but the threshold moved only from 152 to 155 uV at ss and from 179 to 181 uV at tt 1.62 V, so the stall costs a few microvolts. The standard switches stay.
   * - F2
     - The threshold is one-sided and uses most of the 0.4 mV row; the stretch row is missed.
     - high
     - The ss corner is ss −40 C 1.62 V, where the threshold is 152 uV. Over the 60 seeds vos_cal is at most 0.356 mV (wake runs), so the row holds with 0.044 mV to spare, and the 0.2 mV stretch row is missed (13 of 60). The suggested capacitive coupling of AOUT into the latch is not built; the threshold budget is listed in signoff/pending.
   * - F3
     - The DC sweep's state 16 mV low from 70 C may be a real second operating point that a hot wake can reach.
     - high
     - Not removed. Every wake at 125 C (ff, 20 seeds, and the crossings ss_hot_high, ff_hot_low, ff_passives_high) settled at 0.7913 to 0.8057 V with 0.356 mV or less of calibrated offset, and the drift runs' 34 operating points per corner, solved one by one from −40 to 125 C, all landed on the running state (VREF within 1.7 mV of each other at each corner), so no run has reached the low state. The device that carries it is not found yet, and a wake transient at 70 C is not run; listed in signoff/pending.
   * - F4
     - Drift is not run per seed with each seed's own code, and the trim step's temperature law against the offset's is not shown.
     - medium
     - The drift row is specified at the nominal design; per-seed drift with the 27 C code held exceeds 50 ppm/C in many samples (README, Results). I_step·Rt varies 0.9 to 3.2 % from −40 to 125 C over 20 bias seeds, and the LSB 0.377 to 0.424 mV (−40 to 125 C, tt).
   * - F5
     - Doubling gm1 doubles the unity frequency and costs margin.
     - medium
     - Cc went from 1.25 to 1.8 pF with the doubled tail: margin 62.9 to 68.5 degrees at tt, ss, ff and the eight crossings (loop bench), idd_on 42.9 uA at tt.
   * - F6
     - An NMOS-input latch cannot fire with GATE at 0.24 V.
     - medium
     - No fault: the latch has a PMOS input pair (R8), and the 20 ss seeds, with GATE 0.24 V, calibrate.
   * - F7
     - The power phase is set by an overshoot, with no settle time given at ss.
     - low
     - With 24 clocks GATE's slope over the last clock before HOLD is at most 0.10 mV/us over the 60 seeds and 0.045 mV/us at the crossings. Enabling the core's start-up from the bias detector is not done.
   * - F8
     - The parked Cc plate can go above VDDA when AOUT rails and leak through a PMOS park junction at 125 C.
     - low
     - Not run separately; the ff seeds at 125 C calibrate within 0.356 mV and settle by 15.1 us.
   * - F9
     - EN falling while the clock stops could leave the engine mid-search.
     - low
     - The logic bench drops EN at 22 points of the sequence with the clock running; a stopped clock is not covered.

VREF spread by device group
---------------------------

``signoff sim signoff/papwake.toml core_groups --corner tt --samples 20`` closes the loop, searches the code for each seed and takes the amplifier's offset out with the measured gain, then repeats with mismatch left in one device group at a time. The σ over the 20 seeds, against the plan's budget:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - σ(VREF)
     - Budget
   * - Mirrors
     - MA, MB, MO units, their source resistors and cascodes
     - 1.09 mV
     - 1.5 mV
   * - Q3 mirror
     - MQ, RSQ, MQC
     - 0.11 mV
     - (in the mirrors' 1.5 mV)
   * - Tap dividers
     - R2 halves
     - 1.24 mV
     - 1.2 mV
   * - Resistors
     - R1, R4, R5A, R5B
     - 0.37 mV
     - 1 mV
   * - PNPs
     - Q1, Q2 units, Q3 units
     - 0.57 mV
     - 0.5 mV
   * - Rest
     - amplifier, bias, trim, latch (offset taken out)
     - 0.004 mV
     - 
   * - All devices
     - 
     - 1.57 mV
     - 2.3 mV

The dividers and the PNPs sit 3 % and 14 % over their own budgets in this 20-seed estimate, and the total is within its budget. The gain from the tap offset to VREF was 20.58 to 20.80 over the seeds.

Core layout
-----------

papwake_core is drawn by layout/papwake_core.tcl, which sources the scripts of its three blocks (layout/papwake_bias.tcl, papwake_amp.tcl and papwake_trim.tcl) and the shared procedures in layout/lib.tcl. Every device comes from the kit's Magic generators, and every wire is placed by the scripts' own arithmetic. ``make layout`` writes build/layout/papwake_core.gds in about 35 s.

From the bottom up:

- The divider row holds the four R2 halves at 5.73 um, 68 fingers interleaved by an even spread of the four names, with a dummy at each end. Each resistor runs in series on a met2 track of its own above and below the row, and its ends go to met2 buses.
- The core row holds R4, R5A, R5B and R1 at 2.85 um, and the degeneration row beside it holds the twelve RS units and RSQ at 1.41 um, interleaved the same way. Every resistor has about one finger for every 160 um, so the heads add the same share to each and the ratios hold.
- The PNP array is 7 by 5 units at a 7.1 um pitch: Q1's unit in the middle of the eight Q2 units, the four Q3 units at the corners of that block and 22 dummies round it, inside a substrate ring. Four met2 lines cross every row of units, one per emitter net.
- The twelve 40/4 mirror units sit in one row in the order A B O O B A A B O O B A, each in a well tied to its own source, with MQ at the end. The cascodes share one VDDA well above them, MQC over MQ.
- The switches and inverters sit under the routing channel, whose met2 tracks carry every net that joins two groups. Sensitive groups sit between supply shields (see doc/failures.md).
- The bias, amplifier and trim cells sit upside down above the channel, and each pin drops to its track on met4. C_hold is four 15.8 um units beside them.

In the blocks, the input pair is drawn ABBA with dummies, the trim DAC's 96 units form one common-centroid array inside 44 dummies, MR1 and MR2 are ABBA over BAAB, the bias cell's unit sources alternate A, B, N and S with the A and B units on one centroid, and its R2 halves are interleaved finger by finger.

``signoff run signoff/papwake_core.toml --only drc,lvs`` passes: KLayout's and Magic's rules find nothing, and LVS matches the schematic (series fingers and dummies merged). The planted layout fault (tests/faults/pnp_unit_on_node_a.patch, one Q2 unit on node A) fails LVS (``--only faults``).

Extracted against schematic at tt. The schematic column comes from ``signoff sim signoff/papwake.toml BENCH --corner tt --schematic``, the extracted one from the whole sign-off run of cbc133b with papwake_core's layout key in signoff/papwake.toml (the core bench from ``signoff sim signoff/papwake_core.toml core --corner tt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - VREF of the core alone at code 32 (the bench's first, operating-point form)
     - 0.79589 V
     - 0.79614 V
   * - PSRR at 10 kHz
     - 64.9 dB
     - 54.9 dB (56.7 dB at ss, 55.9 dB at ff)
   * - Loop phase margin
     - 66.6 deg
     - 61.0 deg (64.3 deg at ss, 57.9 deg at ff)
   * - Wake: VREF, wake time, calibrated offset, enabled current
     - 0.8039 V, 17.38 us, 0.180 mV, 42.9 uA
     - 0.8041 V, 17.38 us, 0.178 mV, 42.6 uA
   * - Drift, box method, code from a calibration at 27 C
     - 9.97 ppm/C (71e2989)
     - 12.45 ppm/C (``drift --corner tt`` by hand; it timed out in the whole run)

The extracted core first failed the calibration at ss over the mismatch seeds. The cause was the wake bench's start, a re-enable about 1.6 us after a disable, in which the bias cell's start-up waited until HOLD (doc/failures.md, Re-enable from a part-discharged bias cell). The wake bench now starts from sleep, and signoff/papwake.toml simulates the extracted core: in its whole run every ss seed calibrates within 0.4 mV, while 8 ff and 2 tt seeds did not (CI of e420458), and 6 ff and 2 tt seeds after AOUT's port moved to the end of its track (doc/failures.md, AOUT's long track; signoff/pending, vos_cal). The re-enable stays as benches/wake_gap.sp, whose ss wake still ends at code 0 (signoff/pending, gap_vos_cal).

Latch at the level of GATE
--------------------------

The latch compared AOUT with GATE until its reference became REFS (Latch reference, below), and GATE sits 1.35 to 1.40 V below VDDA at ss, 1.22 to 1.27 V at tt and 1.05 to 1.09 V at ff (``gate_at_hold`` of every wake in the CI run of a4ef8a1). The latch bench (benches/latch.sp) holds INN at 0.45 V, 0.9 V and 0.53 V below VDDA, so it never reached GATE's level at ss.

- Case: ss sample 7 of the wake, run from its sign-off deck with the latch's nodes written out. The call at code 32 is right (AOUT at 1.59 V); at code 16 AOUT is at 0 V and GATE at 0.26 V, and the latch still calls AOUT higher, as at every later code: code 0 and SAT. Both 1.5/0.35 lvt input devices were in triode and passed the same current, so the cross-coupled pairs' mismatch decided.
- The latch alone at ss, −40 C and 1.62 V with INN at 0.22 V, one mismatch draw a run (a script outside the project that wrote and ran one deck a seed): with the 1.5/0.35 pair 6 of 60 draws called INP at 0 V high. With 0.75/2 and with 0.42/1 none of 30 did, and every call 100 mV off INN was right; 50 mV calls failed in 3 (0.75/2) and 5 (0.42/1) of 30. At tt (INN 0.53 V) and ff (0.93 V) both gave Q right within 40 ns in 12 draws. Shorter pairs (1.5/1, 1/1) and a shared tail left errors at 100 mV or at the rails, and weaker shared tails brought the rail errors back.
- 0.75/2 first: every ss seed of the wake within 0.4 mV (worst 0.272 mV), but ``signoff sim signoff/papwake.toml threshold --corner tt`` read a threshold of 207.7 uV (43 uV before) and tt seed 1 ended at code 37 and 0.447 mV, where code 38 gives 0.115 mV.
- Fix: M3 and M4 are 0.42/1. ``wake --corner ss``: 20 of 20 seeds within 0.4 mV, worst 0.260 mV (sample 3; sample 10 first failed its operating point, see doc/failures.md, and its deck run by hand with the bench's new first guess gave 0.113 mV); ``wake --corner tt``: 20 of 20, worst 0.368 mV (sample 2, as before the change); ``wake --corner ff``: 18 of 20, samples 2 and 19 at 0.436 and 0.404 mV as before the change (signoff/pending, vos_cal).
- Gate: benches/latch_mismatch.sp, with rows latch_rail_calls and latch_step_calls in signoff/papwake.toml (two mismatch samples of 32 latches at each corner, INN at 1.42 V and 1.02 V below VDDA; ``signoff sim signoff/papwake.toml latch_mismatch --corner tt,ss,ff``). Rail calls: 0 wrong of 224 in every sample. 100 mV calls: 0 at ss, 2 of 128 at tt and 4 and 2 at ff, all at the lower level, which lies below GATE's range at tt and ff; signoff/pending lists them.
- Threshold at tt (``signoff sim signoff/papwake.toml threshold --corner tt``, whose 10-minute patience ran out with other runs sharing the machine, so its deck was run by hand): 190.8 uV with 0.42/1 and 207.7 uV with 0.75/2. The same deck with the 1.5/0.35 pair reads 195.1 uV, so the latch's pair is not what moved the threshold from the 43 uV read on an earlier revision; that move is not traced yet (signoff/pending, threshold_budget).

Latch reference
---------------

With the extracted core the calibrated offsets leaned about half an LSB positive, and 8 of 60 seeds missed 0.4 mV in the whole run of 4615293. EQ leaves AOUT at the second stage's diode level, 0.5 to 0.6 V above GATE, and the latch compared AOUT with GATE, so every call waited on AOUT to come down across that gap. AOUT lags N1, the more so with its wiring.

- Case: tt sample 18 of the extracted wake, its sign-off deck run by hand with the amplifier's nodes written out. At code 34, where the closed loop gives +0.06 mV, N1 ends the bit 3.6 mV above its closed-loop level, but AOUT is still 58 mV above GATE at the strobe. The latch calls the code too high, and the search ends at code 33 and 0.454 mV.
- Fix: papwake_refsample samples AOUT on 50 fF (REFS) during each EQ clock, and the latch compares AOUT with REFS, so each call asks which way AOUT has moved since EQ (doc/plan_changes.md, section 1). The remaining threshold is (N1_eq − N1_cl)/A1, where N1's diode level sits about 6 mV below its closed-loop level.
- Threshold referred to the input on the extracted core without mismatch: −41 uV at tt, −80 uV at ss and +12 uV at ff, each within 3 uV. With the latch on GATE the threshold read 43 to 191 uV on the schematic core, and the extracted calibration leaned about +0.25 mV. A script outside the project ran the threshold bench's circuit (benches/threshold.sp, judged bit 3 at code 32) at eight fixed currents into F1 at a time, in three rounds from ±30 nA, and took the half LSB from the closed-loop taps at codes 32 and 33; the bench itself reads the half unit's current from a device of the schematic, which the extracted netlist does not name, so it cannot run on the extracted core (signoff/pending, threshold_budget). The first version of the switch (standard 0.42/0.15 devices, 100 fF) read −45, −91 and −10 uV within 16 uV the same way.
- Whole run of this revision (``signoff run signoff/papwake.toml``, 29.2 min): vos_cal at most 0.316 mV (ss sample 15), all 60 seeds within 0.4 mV, 16 above the 0.2 mV stretch; signed means −0.09, −0.13 and +0.01 mV at tt, ss and ff. The re-enable of benches/wake_gap.sp now calibrates at ss too (0.160 mV, 17.38 us), because the search's calls no longer depend on GATE, which still falls at 129 mV/us as HOLD rises there (doc/failures.md, Re-enable from a part-discharged bias cell). Every other row holds as before: drift 10.6, 12.9 and 11.2 ppm/C, PSRR 55.0 to 56.7 dB, phase margin 58.0 to 64.3 degrees.

The change was reviewed as the plan was: a review that had only the specification, the plan and doc/plan_changes.md worked cases through it by hand and reported five findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 56

   * - Id
     - Failing case
     - Severity
     - Response and run
   * - G1
     - In LEAVE's second clock S_hold closes as HOLD falls, which opens the HOLD-gated half of N1's diode tie, while Cc stays parked until the third clock. For 250 ns N1 has only its own capacitance, and the loop through the core has no compensation. A 12 mV raw offset at ss, worked by hand with a two-node model, rings GATE by 60 to 180 mV.
     - high
     - The sequence is the one before the change; REFS does not alter it. The dip is real: VREF's lowest point after leaving (``vref_low_v`` of the wake bench) is 0.708, 0.698 and 0.755 V in the nominal wakes at tt, ss and ff, and 0.611 V at worst over the seeds (ss sample 19), against 0.616 V before the change. VREF is back in its 0.5 % band by 17.38 us in every wake. The suggested order, Cc back on N1 as HOLD falls, is not tried. No row fails on the dip, so it is not in signoff/pending.
   * - G2
     - The thresholds (−45 uV at tt, −91 uV at ss, from the first version of the switch) exceed the plan's 20 uV budget, so the worst-case offset budget at ss (0.411 mV) and the VREF budget at tt (12.1 mV) no longer close by hand, and about a fifth of seeds would miss the 0.2 mV stretch.
     - medium
     - The thresholds were measured again with the final switch and latch (above). Every seed of the whole run is within 0.4 mV, and 16 of 60 miss the 0.2 mV stretch. The half unit is not resized; the budget stays open (signoff/pending, threshold_budget).
   * - G3
     - REFS is still on AOUT when S_hold closes in LEAVE, so its 50 fF adds to the charge that AOUT brings to GATE (about 8 mV on GATE at ss).
     - low
     - Seen in the nominal wakes: the lowest VREF after leaving fell from 0.749, 0.738 and 0.759 V (tt, ss, ff, before the change) to 0.708, 0.698 and 0.755 V. The settle phase absorbs it. Not changed; a switch that opens with HOLD would remove it.
   * - G4
     - The latch's kickback reaches REFS (50 fF) and AOUT (its wiring) unequally, about 6 uV at the input by hand.
     - low
     - It is part of the measured threshold. Not changed.
   * - G5
     - The dummies on X1 cancel the EQ switches' charge on N1 only if they switch in phase with them, because the mirror inverts it.
     - low
     - They do: MEQD and MEQDP take EQ and EQ_B, the same gates as MEQN and MEQNP, at about half their width (xschem/papwake_amp.sch). Not changed.

The review also asked that the latch's input pair be lvt, since REFS gives it a VSG of only 0.48 to 0.86 V, and that the trim replica's tail follow the doubled first-stage tail. Both hold. The pair is now lvt 1/1, because the 0.42/1 pair took 45 to 53 ns at ss with AOUT at VDDA (doc/failures.md, Latch slow at its new reference).

Corrections
-----------

The gain from the tap offset to VREF is about 31 in this circuit, not 13 to 17. With the loop closed at tt (headroom bench, codes 31, 32 and 33), the tap difference is +0.161 mV, −0.160 mV and −0.476 mV, and VREF is 0.7997 V, 0.7898 V and 0.7800 V. This gain turns the ±½ LSB residue into about ±5 mV of VREF.
