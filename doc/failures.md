# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that stands in the sources. Figures are from `signoff sim` runs on the schematic. Where sizes are compared, the run's netlist was rerun in ngspice with one device group changed.

## Core and amplifier

- **Trim nets merged.** The trim DAC had nets D2 and d2, which ngspice reads as one node, so two bit outputs were shorted. We renamed the nets with whole words.
- **Bias stuck at zero current.** With cascoded bias feeds, the amplifier's bias generator had a stable state with every device off. The bias now starts from a res_high_po resistor (1.1 MΩ) from VDDA into a diode-connected NMOS, which has no zero-current state.
- **Second-stage sink inside the loop.** The output-stage sink M12 was first mirrored from GATE. That made a positive feedback path around Cc, and the loop bench showed −27° of phase margin and the wake bench an oscillation. M12 now takes its gate from the resistor-fed NMOS bias.
- **Start-up kick fought the amplifier.** The kick first pulled GATE low directly. At power-up the second stage held GATE high with M11 fully on, and the pair formed a relaxation oscillator. The kick now lifts node A, so the amplifier itself sees the core too low and pulls GATE down, and a limiter (MLIM, gate on GATE) keeps M11 from pulling up while the core is off.
- **Limiter deadlock.** A first limiter biased from VBP settled at the M12 current with the core off. Driving MLIM from GATE removed that state.
- **DAC nonlinearity at midscale.** Bits made by scaling W, or by more fingers, gave a step of 2.5 mV at the 31 to 32 transition. The bits are now repeated unit devices (mult 1 to 32 of one 0.5/4 unit), so the steps agree to the unit's matching.
- **LSB too large.** The first replica step gave an LSB near 0.7 mV. Rt was reduced to 2.46 kΩ, which gives 0.385 mV at tt 27 C and 0.545 mV at ff 125 C.
- **Replica drain in triode at ff.** At ff 125 C the replica MR2 left saturation and the unit current lost its gm tracking. RCM was raised to 420 kΩ and MND2/MNM2 widened to 8/4.
- **Floating body on RCM.** The body pin of the RCM resistor had no label, so xschem gave it a net of its own and the operating point failed at some corners. The body is now on VSS.
- **Headroom at ss −40 C 1.62 V.** The amplifier load M7 and M8 sat 28 mV below VDSsat at ss −40 C and 1.62 V, because their VSD is VDDA − VCASP − VSG of the lvt cascode above them. Widening the load to 3.2/2 and the cascodes to 3.2/1 gave 54 mV, but it moved the nominal search to a wrong code (see the next entry). The load is now 6.4/4 with 6.4/1 lvt cascodes, M3 and M4 are 12/8, and RCM is 1230 squares. The headroom bench gives 51 mV (M3 and M4) as the smallest VSD − VDSsat.
- **Amplifier output loaded by the latch.** The latch carried 2 pF of MIM on INP, which balanced its kick in the latch bench. In the wake it loaded AOUT. During the search AOUT could not cross GATE within the two integrate clocks, so it kept the previous bit's level and the decisions repeated (code 63 or 0 with a raw offset of a few mV). At the end of the leave phase the same 2 pF shared its charge with C_hold and pulled GATE by 0.12 V, so VREF fell to 0.3 V to 0.4 V. The capacitors are gone. The widened load above had only exposed this, and it is kept.
- **Latch memory.** With the split-tail switches at 0.42/1, the tail set the current and the input pair only acted as a resistor. The latch threshold bench found over 190 mV of hysteresis at tt. The switches are now 1/0.15, which leaves under 4.4 mV of hysteresis and a threshold 26.0 mV above INN at tt with a 10 kΩ source (latch_threshold bench).
- **Raw offset beyond the trim range.** Twenty mismatch seeds of the closed loop at code 32 gave a raw offset sigma of 6.7 mV at tt, against a trim range of ±12 mV. Scaling one device group at a time showed the lvt input pair at 5.5 mV and the load at 2.6 mV. M1 and M2 are now 20/2, the load 6.4/4 and M3 and M4 12/8, which gives 3.45 mV sigma and −8.3 mV to 6.1 mV over the same seeds.
- **Cc park kicked GATE.** Parking Cc on X1 assumed that N1 sits at X1 in closed loop. After the load was resized, N1 sat 20 mV below X1, and parking stepped GATE by up to 15 mV, which moved the core during the search and ended one seed at code 0. M11 is now 8/2, which brings N1 to within 1 mV of X1 at tt, and the Cc plate floats during the search instead of parking on X1.
- **Replica offset against its step.** The replica pair had 2.7 mV of offset sigma at 20/2 against a 3 mV step, so in some seeds the unit current nearly vanished and the search ran to code 0 with SAT. The replica is now 60/6 with a 6 mV step. The larger replica gave less gm per unit of step than expected (an LSB of 0.22 mV with a 64-unit diode), so the diode is 44 units. The LSB is 0.32 mV near mid-code at tt, and the DAC steps 0.41 mV at the low end and 0.27 mV at the high end, which is not understood yet.

## Bias cell

- **Unit copies that missed their ratio.** Copies made by scaling the width of a pfet_01v8 missed their ratios, because the current per micron of width varies about four times between W = 0.42 and W = 6.4 um. Every copy on PG is now the same 1/2 unit, and the VBP diode is sized to its consumers' density.
- **Model out of range.** An nfet_01v8 at 0.42/20 stopped ngspice at ss with a negative Pclm. The VCASN diode uses W = 0.5.
- **Start-up sense on leakage.** At -40 C the leakage the first sense relied on is below gmin, so DC solutions landed in a dead state. The sense now uses VCASP - VCASN, which conducts while the cell is off, against a copy on VBP.
- **Dead state after a PG kick.** Pulling PG low rails the cell's amplifier output, and on release the whole cell died. The kick now lifts the amplifier output instead.
- **Low-current state at ss.** With both PNPs off, VA = VB through R2 alone and the loop rested there. The B-side R2 was made 10 % low so that the amplifier always pushes the current up.
- **Starved state at ff 125 C, 1.6 V.** The input pair lost its drain headroom at low current and the sense released. MSW went from L = 4 to L = 1.
- **Supply sensitivity at ff.** MN0's drain sits on PG, which follows VDDA, so the cell's current moved about 0.6 %/V at ff. A cascode on VCASN (MN0C) removed it.
- **Input pair in triode at ff 125 C** with the taps at 0.75 of VBE. The taps moved to 0.85 and the load was widened to W = 2.
- **VCASP too high.** A narrow lvt diode under a resistor drop left the core mirrors only 0.19 V of VSD. VCASP now comes from a weak 0.42/17 lvt diode.
- **Loop phase of the cell.** Node B is slower than node A, so the difference that the cell's amplifier sees lost phase. 0.4 pF on node A fixed it.
- **Bench artefacts.** Trapezoidal integration rang in the load currents of the bias bench, so the deck uses gear. Two shared ammeter nodes misread M3 and MRT and were split.

## Core mirrors and curvature

- **A smaller R5 made the curvature worse.** Q3's emitter resistance feeds the R5 current back into VE3 - VA, so at 30 to 45 kohm the compensating term turned concave. Q3 is now four units at four times Q1's current, with R5 = 100 kohm.
- **The Q3 mirror drifted apart from the units over temperature.** A degenerated MQ of another length tracks the units differently, which bent VE3 - VA. MQ now runs at the units' degeneration voltage, with W set so that VE3 = VA at 27 C.
- **Offset gain of 29 with full curvature compensation.** R5 = 100 kohm and the taps at 0.55 of VBE bring it to 20.9.
- **The degenerated mirrors broke the old trim step source.** MST copied MIRROR at W/L 0.8 with no source resistor, so its current about doubled with the new mirrors, the LSB grew to 0.46 mV at tt, and the trim replica left saturation at ss. The step now comes from papwake_bias.
- **Linear offset correction in the group bench.** Taking G times a raw offset of several millivolts out of VREF ignored the bend of VREF against the offset and was wrong by up to 4 mV. The bench now searches the code first, so that the linear step spans one LSB only.
- **ngspice vectors lost between analyses.** Vectors made with let vanish after the next op in .control, so the benches carry values through set variables.
- **Tap dividers over budget.** At 2.85 um the R2 halves gave 2.28 mV of VREF sigma over the 20 seeds, because the sensitivity is about 8 V per unit of dk/k, not 5 V. At 5.73 um (four times the area) it is 1.19 mV.

## Bias cell over mismatch

- **A cell that stuck or spread over mismatch.** The first papwake_bias copied its currents with 1/2 units and sensed start-up on VCASP - VCASN. Over six tt seeds of the bias bench one seed stayed at 0.13 uA, and the copies spread by 12 to 16 %; in the wake at tt four of six seeds read a raw offset near 43 mV because VBN settled at 0.54 V instead of 0.675 V. Every copy is now a 1/16 lvt unit of its own (1 % per unit over mismatch against 5 % at 1/2), the cell's amplifier is an NMOS pair on nodes A and B under lvt cascodes, and a state detector compares A with E2 and kicks PG, VCASP, node A and VBN only while the PNPs are off. Twenty tt seeds of the bias bench now start, with I_step from 1.20 to 1.31 uA and I_step·Rt within 0.9 to 3.2 % from -40 to 125 C. The schematic is typed out by xschem/papwake_bias_gen.py.
- **A DC sweep that lands off.** In one of the twenty seeds (20) the bias bench's sweep of VDDA from 1.6 V starts from a DC solution with the cell off, and its supply figures read -500 %/V. The same seed starts in the transient from every node at zero, so the sweep's first point, not the cell, is at fault; the figure is kept as printed.

## Amplifier over corners and mismatch

- **Run switches of Cc nearly off at ss.** With N1 at 0.74 V at ss -40 C and 1.62 V, the minimum standard switches between N1 and Cc barely conducted, and their resistance in series with Cc put a zero near 100 kHz: 28 deg of margin and unity at 1.1 MHz at ss, against 62 deg at tt. They are now lvt at 2 um, and RZ is 160 kohm: 66 to 74 deg at tt, ss and ff.
- **Limiter on GATE loaded GATE.** MLIM's gate sits on GATE, so GATE moved M11's current through its source: 3.7 to 4.8 uS on GATE, which held the second stage's gain to about 5 in closed loop. MLIM is now 96/2.
- **EQ through NMOS alone failed at ff.** EQ tied N1 to AOUT through NMOS switches. At ff 125 C N1 and AOUT sit near 1.4 V, above what an NMOS with its gate at VDDA passes, and the decision threshold read 571 uV at the input. The switches are now transmission gates with PMOS dummies and local inverters.
- **The EQ level against GATE.** EQ starts every bit with AOUT at the second stage's diode level, and the two integrate clocks must carry AOUT past GATE. With an lvt M11 8/2 that gap is 0.5 to 0.6 V, and the threshold bench read 66 uV at tt and 197 uV at ss; over 20 ss seeds two calibrated offsets ended above 0.4 mV (0.44 mV worst). A standard M11 narrows the gap but moves N1 away from the first stage's own balance point X1T: at 8/2 N1 sat at 0.31 V at ss and PSRR fell to 31.5 dB, and at 24/2 (threshold 59 uV at tt and 60 uV at ss, PSRR 47 dB) two of 20 ss seeds ended the search at code 0 with SAT and a third at 1.46 mV. L 1 variants read 260 to 270 uV at tt from the second stage's lower gain. M11 is lvt 8/2 again, and the tail and the replica tail carry twice the bias unit's current, so gm1 undoes the gap twice as fast: the twenty ss seeds then ended at 0.36 mV or less before the power phase was lengthened.
- **Headroom at twice the tail current.** Doubling the tails left the tail cascodes MTC and MRTC at 18 and -13 mV at ss, and narrowing them alone gave 22 and -10 mV. The input pair is now 40/2 and the replica pair 120/6, which keep their VSG, the cascodes 3.2/1, and the replica's diode and mirror 32/16, which lowers RD2 under MR2 at ff: smallest margin 21.8 mV at ss (MRTC), 42.8 mV at ff (M7) and 79 mV at tt (headroom bench).
- **Fold headroom and PSRR.** The lvt load and the self-biased cascode (RCS) raised X1 at ss, where the standard load had left it at 0.27 V and held PSRR at 26 dB. M5 and M6 at 8/2 gave 3 dB more at ss than 4/1.
- **GATE still moving at HOLD.** At ss the bias cell starts about 1.5 us after VDDA, the core then overshoots (VREF up to 1.25 V) and GATE was still moving by 3 to 20 mV/us when HOLD rose after the 16-clock power phase; in one seed it moved 255 mV/us. The power phase is now 24 clocks (6 us), and READY comes 17.25 to 17.5 us after EN.

## Benches over mismatch

- **Settling index past the end.** In one tt seed VREF was still outside its 0.5 % band at the last point, so the wake bench read time[last + 1] and ngspice stopped ("upper limit 13551 should be 13550"). A VREF that never settles now reads the run's end as its settling time, which fails the wake row.
- **Drift sweep on another DC solution.** With papwake_bias in the core, drift.py's DC sweep of temperature read 130.9 ppm/C at tt: from 70 C VREF sat 16 mV low, and with 1 C steps it fell to near zero at 30 C, because each point starts from the last one and the cell's high-impedance nodes let Newton slide onto other DC solutions. Each temperature is now its own operating point, which gives 10.0, 11.6 and 10.2 ppm/C at tt, ss and ff, every point on the running state.
- **Paths with capitals.** ngspice lowercases the d_cosim argument that names the engine's .vvp, so a copy of the project under a folder with capitals ran the wake with no engine ("mismatched XSPICE/co-simulator input counts: 4/0"). Hand runs now use lower-case folders.
- **DAC step bench too slow.** benches/dac_step.sp solves an operating point at every code, and at tt it had not finished after the 10-minute patience at -40, 27 or 125 C. The LSB is read from the threshold bench (half_lsb_uv) instead, and dac_step is not run by any row.

## Open

- **Latch reset current at ff.** The 1/0.15 tail switches leak 0.41 uA through the reset devices at ff 125 C (latch bench). It counts only while the reference is on.


## Core layout

- **Supply rejection lost to the channel.** The first drawn core read 40.2 dB of PSRR at 10 kHz at tt (`signoff sim signoff/papwake.toml psrr --corner tt`), against 64.9 dB on its schematic. A search that removed halves of the extracted capacitors found 26 fF from VCASP onto INP: their tracks ran side by side the length of the channel, and VCASP follows VDDA while TA, the other input, saw no such coupling. The amplifier's inputs, the folding nodes, the low biases and the logic levels now sit between VSS shields, GATE and MIRROR between VDDA shields, and each track spans only its own taps: 45.9 dB. The next capacitor was 17 fF from SHORT_B onto INP along 120 um of parallel met3 from the switch group, which now sits just under the channel: 54.0 dB at tt, 55.6 dB at ss and 55.1 dB at ff.
- **Hold capacitor clipped.** The kit's MIM generator draws at most 30 um a side, so C_hold at 31.6 um came out 30 um square, and its bottom-plate tap landed beside the plate; LVS found the plate on a net of its own. C_hold is now four 15.8 um units in the schematic and in the layout.
- **Extracted wake three times slower.** With 100 um resistor fingers the extracted core held 464 fingers and 3,570 capacitors, and a 6 us stretch of the wake took 131 s against 56 s on the schematic. Extraction models every finger with the kit's width-specific resistor, whose value follows its own voltage. About one finger per 160 um (276 fingers, 2,522 capacitors) and KLU in the wake deck bring that stretch to 68 s.
- **Ring corners and pins.** pw::ring first ran its side strips over the corners, where two contacts landed 50 nm apart, and pw::pin labelled a pin without painting its metal, which left one block's VSS pin floating in LVS. Both are mended in layout/lib.tcl.
- **Calibration on the extracted core.** With papwake_core's layout key in signoff/papwake.toml, the whole sign-off run of cbc133b failed the calibration rows. A hand trace of the ss nominal wake (the run's deck with node voltages written out) shows GATE slewing at about 0.1 V/us through the whole power phase, and the bias cell's start-up detector firing at 7.5 us, as HOLD rises: VCASP falls from 0.67 V to 0.28 V and VREF climbs to 1.25 V, so the search ends at code 0. Every ss wake passed in the last whole run on the schematic core with its estimated wire loads (CI of 4069ae2). Without them (CI of a541f01) the schematic core fails the same way in three ss seeds (code 0 and SAT) and ends a fourth at 9.44 mV, and two ff seeds end at 0.436 and 0.404 mV, so the lighter loads expose a weakness that the schematic had too. On the schematic that weakness was the latch (Latch, below): with the new input pair every ss seed is within 0.4 mV. The extracted ss wake, whose hand trace showed the start-up detector firing, has not been run again since, so the reference configuration still simulates the schematic core. A later trace (below, Re-enable from a part-discharged bias cell) found the cause in the wake bench's start.
- **Re-enable from a part-discharged bias cell.** The wake bench used to start from the operating point with the header on, then the engine's reset turned the header off and EN turned it on again about 1.6 us later: a re-enable after a short disable, not a wake from sleep. A trace of the extracted ss nominal wake in that bench (`signoff sim signoff/papwake.toml wake --corner ss` with the layout key, its deck run by hand with bias nodes written out) shows VDDA down to 0.72 V when the header returns. The bias cell's node A, held by its 0.4 pF CA, is still at 0.48 V while E2 has fallen, so the detector reads A - E2 = 68 mV, above its 0.9 VT threshold, and calls the cell running while its current is starved (PG at 0.8 V). Only when A has discharged (A - E2 negative at 4.5 us) does X rise, slowly, because the detector's tail comes from the starved cell, and the kick comes at 7.5 us, as HOLD rises, with VREF at 0.83 V and GATE at 0.04 V: the search ends at code 0 with SAT. The capacitor CS that should pull X up at a supply rise lifted X by only 0.4 V with the 0.9 V step; the extraction puts 72 fF of wiring on X beside CS (20 fF of it to VSS), and the schematic's re-enable was not traced. In that bench 11 of the 21 extracted ss wakes missed. From sleep (VDD_LOGIC off at the operating point, so the header's pull-up holds it off) the same nominal wake and samples 2, 4, 6 and 8, four of those misses, calibrate to 0.16, 0.36, 0.03, 0.38 and 0.15 mV. benches/wake.sp now starts from sleep, and the re-enable stays as benches/wake_gap.sp with rows of its own (gap_vos_cal, gap_wake_time), whose ss miss was listed in signoff/pending until the latch moved to REFS. Attempt 1, not kept: the detector's sense units moved from A to B, so that it reads I2 R1, the cell's current (schematic and layout changed, DRC and LVS clean). With the extracted core at ss it made things worse: the start-up bench reached only 0.540 V, the wake from sleep ended with VREF at 0.398 V, and the re-enable still missed (8.82 mV, wake time 24.0 us); tt and ff passed (`signoff sim signoff/papwake.toml wake_gap startup --corner tt,ss,ff --samples 0` and `wake --corner ss,ff --samples 0`). Not traced further. A discharge of node A while the header is off is the next way to try. With the latch on REFS (Latch referred to GATE, below) the ss re-enable calibrates (0.160 mV, code 31, 17.38 us in the whole run of that revision), because the search's calls no longer depend on GATE, but GATE still falls at 129 mV/us as HOLD rises, so the bias cell's late kick is still there. It is not mended, and since no row fails on it, it is not in signoff/pending.
- **Core bench on the wrong DC state.** The core-alone bench first solved an operating point from nodesets taken at tt. At ss it found a state with VREF at 0.208 V. It now starts the core in a transient with a 2 uA pulse into node A in place of the start-up cell: 0.7946 V at ss.
- **Phase margin after extraction.** The loop's margin falls from 66.6 deg on the schematic (`signoff sim signoff/papwake.toml loop --corner tt --schematic`) to 61.0, 64.3 and 57.9 deg at tt, ss and ff with the extracted core (whole run of cbc133b). It stays above the 45 deg row and is not mended.
- **AOUT's long track.** With the extracted core the calibrated residues lean about half an LSB positive, and 10 of 60 seeds missed 0.4 mV (CI of e420458). The ports sat at the channel's left end, so AOUT's track ran 363 um, most of it only to reach its port, beside TRIM5 (86 fF of wiring on AOUT, 14.3 fF of it to TRIM5). The sign-off decks of ff samples 19 and 1, run by hand with capacitors edited out of the extracted netlist: sample 19 ends at code 39 (0.666 mV) as extracted, at 40 (0.236 mV) without the AOUT-TRIM5 capacitor, and at 39 with that capacitor moved to VSS, so AOUT's load, not TRIM5's edges, moves the call (each decision waits on AOUT's integration from the equalised level); sample 1 (code 31, 0.635 mV) moves only with every coupling capacitor removed (code 32, -0.003 mV). Fix, a first attempt at the lean: AOUT's port sits just past its last tap, where the latch joins it, which leaves 62 fF on AOUT (5.5 fF to TRIM5); DRC and LVS pass. In `signoff sim signoff/papwake.toml wake --corner ff` ff samples 19 and 9 come within (0.236 and 0.193 mV) and the other six ff misses stay as they were, so AOUT's load is part of the lean, not all of it. The whole run of this revision has 8 of 60 out (signoff/pending, vos_cal).
- **Latch referred to GATE.** Attempt 2 at the lean, which mended it. The latch compared AOUT with GATE, but EQ leaves AOUT at the second stage's diode level, 0.5 to 0.6 V above GATE (1.11 against 0.54 V at tt, 0.76 against 0.24 V at ss, 1.50 against 0.90 V at ff), and AOUT, a high-impedance node with its wiring, lags N1 on its way down. A trace of tt sample 18 of the extracted wake (its sign-off deck run by hand with the amplifier's nodes written out) shows it: at code 34, where the closed loop gives +0.06 mV, N1 ended the bit 3.6 mV above its closed-loop level, yet AOUT was still 58 mV above GATE, so the latch called the code too high and the search ended at code 33 and 0.454 mV. The latch now compares AOUT with REFS, AOUT's level sampled on 50 fF at the end of each EQ (xschem/papwake_refsample.sch), so each call asks which way AOUT has moved since EQ. The same decks by hand with a first version of the sample switch: tt sample 18 went to 0.062 mV, tt sample 17 from 0.402 to 0.003 mV, ff samples 1 to 4 from 0.635, 0.423, 0.504 and 0.434 mV to 0.003, 0.087, 0.032 and 0.077 mV. The first switch, a standard 0.42/0.15 pair on 100 fF, was too slow at ss: with AOUT's EQ level at 0.76 V and VDDA at 1.62 V, -40 C, both devices are near off (about 0.8 Mohm), and REFS ended each EQ about 100 mV above AOUT; the switch is now 1 um wide with an lvt nfet (13 kohm there). Two slips on the way, both caught in a whole run: an lvt pfet in the switch leaks 0.1 uA while off at ff 125 C, so REFS followed AOUT within 0.2 us and the ff nominal wake and samples 1 and 3 ended at code 63 (19.9, 23.7 and 13.6 mV); the switch's pfet is now standard and 0.35 long, and the same three decks by hand end at 0.260, 0.003 and 0.032 mV. And drift.py's cell list lacked the new cell, so its ngspice stopped on an unknown subcircuit.
- **Latch slow at its new reference.** With INN at REFS the latch's 0.42/1 input pair runs at a VSG of 0.48 to 0.86 V instead of 1.05 to 1.40 V. In benches/latch_mismatch.sp, whose INN now follows a diode-connected lvt 8/2 at 5 uA standing for M11 (within 15 mV of REFS at every corner) with its levels 0.1 V either side, ss sample 2 missed 50 ns in 4 rail calls and 1 step call, all at the upper level with AOUT at or near VDDA, where the latch took 45 to 53 ns. The pair is now 1/1: 12 to 13 ns at ss, 9 to 10 ns at tt and 11 ns at ff, with no wrong call in the two samples at each corner (`signoff sim signoff/papwake.toml latch_mismatch --corner C`).

## Latch, shifters, header, start-up

- **Header too narrow.** The first header dropped more than the 10 mV budget at ss. It is now W = 120 um in 24 fingers.
- **Pull-up model out of range.** A high-threshold pull-up at L = 10 um fell outside the kit's bins and the model would not load. It is now 0.42/5.
- **Latch blind at a low GATE.** Over the ss seeds three wakes ended at code 0 with SAT and one at 9.44 mV (CI of a541f01). A trace of ss sample 7 (its run deck with the latch's nodes written out) showed the search right at code 32, where AOUT rose to 1.59 V, and then every later call wrong: with AOUT at 0 V against GATE at 0.26 V the latch still said AOUT was higher. GATE sits 1.35 to 1.40 V below VDDA at ss and 1.05 V at ff, so both lvt 1.5/0.35 input devices ran deep in triode, both sides drew the same current, and the mismatch of the cross-coupled pairs decided. The latch alone over 60 mismatch draws at ss -40 C with INN at 0.22 V called a 0 V input high in 6 of them (a script outside the project, one deck a draw). A 0.75/2 pair made every rail call right, but tt seed 1 then ended one code off, at 0.447 mV, and the threshold bench read 207.7 uV at tt against 195.1 uV for the old pair on the same revision. The pair is now 0.42/1, weak and long, so it stays in saturation and sets the current: no wrong rail or 100 mV call in 30 draws there, and every ss and tt seed of the wake calibrates (`signoff sim signoff/papwake.toml wake --corner ss` and `--corner tt`: worst 0.260 mV at ss, 0.368 mV at tt). benches/latch_mismatch.sp holds 32 latches a run at two levels of INN that bracket GATE and counts wrong calls at the rails and at 100 mV. Rail calls are right in every sample; at the lower level (1.42 V below VDDA) some latches misjudge 100 mV at tt and ff, where GATE never sits that low (listed as latch_step_calls). The old latch bench held INN from 0.45 V up to 0.53 V below VDDA and never reached GATE's level at ss.
- **Latch kickback and race.** The StrongARM's kickback moved the held GATE, and the SR latch could race at a small input. A 2 pF MIM on the input side and a split tail fixed both, and the bench runs at reltol 1e-4.

## Logic

- **Hold decode.** The first sequencer decoded HOLD from the registered phase, one clock late, so S_hold opened after S_short closed. HOLD is now registered from the next phase (`hold <= (phase_next == ENTER) || ...`), so it changes on the same edge as the phase.
- **Bit order through d_cosim.** The d_cosim input and output vectors map their bits in ascending order, so a [3:0]-style vector reached the netlist mirrored and the trim code reached the DAC reversed. The wrapper now declares its vectors as [0:3] and [0:13], in the order of the netlist's ports.
- **Icarus and $isunknown.** The test bench first used $isunknown, which this Icarus 13 returns as 1 on a known concatenation, so every clock reported an unknown output. The bench now compares the reduction XOR of the outputs with 1'bx.

## Benches

- **Whole run over 30 minutes.** With the extracted core the whole sign-off run took 65 minutes (cbc133b) and 54 minutes (the first run of the wake from sleep), against a 30-minute aim; 63 wakes dominate it. Three steps, each checked on the same decks: fewer, longer resistor fingers and KLU in the wake deck (Extracted wake three times slower, above); a 25 ns bound on the wake's step, which took a fifth of the time points off the schematic tt wake (16,613 to 12,901) for the same code, VREF and calibrated offset, and left the extracted ss wake and its sample 6 at the same figures (their points were not counted against 5 ns); and the clock driven onto CLK from its source rather than through a kit buffer. Half the time points sat on clock edges, about 30 at each of 200 edges, with the steps under 0.1 ns that the buffer's edges need; CLK feeds only the engine's input bridge, so the buffer carried nothing to the analog half. That halved the extracted ss wake (13,825 to 7,616 points; 230 s of analysis with one other run on the machine, 126 s with eight) with the code, VREF and offset unchanged, and the whole run took 27.4 minutes. Removing the buffer's four transistors also moved every later mismatch draw, so each seed is a new sample after it.
- **Measure window at the end of the run.** At ff the wake bench stopped with an ngspice measure error, because windows that end exactly at 25 us reach one point past the run's data. The windows now close at 24.99 us.
- **Wake operating point.** At the operating point the engine's outputs are still 0, so the header is on and the analog half solves as if running (the start that benches/wake_gap.sp keeps; benches/wake.sp now starts from sleep). With the latch's input pair changed, the mismatch draws moved and gmin and source stepping failed at ss sample 14 (0.75/2 pair) and ss sample 10 (0.42/1 pair). A first guess of VDDA at 1.62 V and VREF at 0.8 V (`.nodeset` in benches/wake.sp) lets both converge, to VDDA at 1.617 V as in the other seeds.
- **Hand runs without the kit's compatibility mode.** A run deck copied out of a sign-off run and simulated without its .spiceinit (ngbehavior=hsa) calibrated ss sample 7 to code 34, where the sign-off run ended at code 0. Hand traces now copy the .spiceinit with the deck.
- **Engine on a dead logic supply.** The first no-logic power-down deck used the whole top level, and ngspice stopped advancing with the engine's co-simulation on a 0 V supply. The deck now holds the analog part alone, with every engine output at 0 V, which is what a dead logic supply gives.
