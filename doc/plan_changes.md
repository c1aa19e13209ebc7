# Papwake: changes to the plan (revision of the calibration path and timing)

This note lists only what differs from the revised plan. Everything else stands as planned: Banba core on pnp_05v5 (N = 8) with a VT ln(T/T0) curvature branch (R5 into node A and node B), two-stage Miller amplifier (folded cascode, lvt PMOS pair, first-stage output N1, load diode node X1, second stage M11 (PMOS, gate N1) and M12 (NMOS sink from VBN) driving AOUT), S_hold between AOUT and GATE with C_hold, S_short tying both amplifier inputs to tap A during calibration, Cc parked (floating on its first-stage side) during the search, 6-bit current trim in the first-stage fold nodes with a half unit on during the search, StrongARM latch comparing AOUT with its own level sampled at the end of each EQ (section 1), SystemVerilog SAR engine at 4 MHz, papwake_bias (own Banba core, start-up that switches off) feeding the amplifier, the trim replica and I_step.

## 1. The level EQ sets and the latch's reference (R10)

The plan offered three ways to make EQ's level equal the level the latch threshold stands for. The design uses a fourth:

- During each bit's EQ clock, N1 is tied to AOUT through a transmission gate in series with a second one gated by HOLD (open once HOLD falls on leaving). The second stage is thus diode-connected, and N1 settles within a few ns at the level where M11 carries M12's current with AOUT = N1, whatever rail the previous bit reached. NMOS and PMOS dummies on X1 cancel the switches' charge on N1.
- During the same EQ clock a switch (papwake_refsample: an lvt nfet beside a standard pfet) ties AOUT to REFS, a 50 fF capacitor to VDDA. When EQ opens, both switches open together: REFS holds AOUT's diode level, and the first stage integrates its input (offset + trim, inputs shorted) on N1 for two clocks. The latch then compares AOUT with REFS, so each call asks which way AOUT has moved since EQ.
- The latch first compared AOUT with the held GATE. AOUT's diode level is not GATE: it sits 0.5 to 0.6 V above GATE at tt, ss and ff (GATE is 0.24 V at ss -40 C 1.62 V, 0.54 V at tt, 0.90 V at ff 125 C 1.98 V; AOUT's diode level 0.76, 1.11 and 1.50 V). The integrate clocks had to carry AOUT down across that gap, and AOUT, a high-impedance node with its wiring, lags N1, so the decision threshold referred to the input was 43 to 190 uV on the schematic core and larger on the extracted one, where the calibrated offsets leaned half an LSB positive and 8 of 60 seeds missed 0.4 mV.
- With REFS the remaining threshold is (N1_eq - N1_cl)/A1: N1's diode level sits gap/A2 (about 6 mV) below its closed-loop level, where the first stage's finite output resistance gives it a small current at zero input. M11 stays lvt 8/2 so that N1 stays near the first stage's own balance point X1T at every corner, and the first-stage tail carries twice the bias unit's current.
- REFS lies 0.48 V (ff, 1.98 V, 125 C) to 0.86 V (ss, 1.62 V, -40 C) below VDDA, so the latch's PMOS input pair sees that range instead of GATE's 1.05 to 1.40 V. Charge-sharing of REFS onto AOUT at the start of each EQ is absorbed by the diode-connected second stage within the clock; during LEAVE, EQ is on while S_hold closes, so REFS's capacitor adds 50 fF to the charge that AOUT brings to GATE.
- Threshold referred to the input on the extracted core, without mismatch: -41 uV at tt, -80 uV at ss and +12 uV at ff, each within 3 uV (the stimulus step). With the latch on GATE the calibrated offsets of the extracted core leaned about +0.25 mV. The tt and ss figures are over the plan's 20 uV budget, and they are negative, as (N1_eq - N1_cl)/A1 predicts.

## 2. The power phase (R18)

The power phase is 24 clocks (6 us) instead of 16, because at ss the bias cell starts about 1.5 us after VDDA and the core overshoots (VREF up to 1.25 V) before settling. READY now rises 17.25 to 17.5 us after EN (sync 2, power 24, enter 2, search 24, leave 3, settle 14 clocks), against the 20 us limit.

## 3. papwake_bias start-up

The bias cell's start-up is a state detector comparing node A with E2 (the R1 drop): while both PNPs are off it drives a kick (PG pulled down 2.6 uA, every PMOS cascode opened, node A and VBN charged by small units); once A - E2 passes about 0.9 VT the kick turns off and a hysteresis device lowers the threshold. Nothing of it follows GATE.

## 4. Drift measurement

The drift bench solves each temperature from -40 to 125 C as its own operating point instead of a DC sweep of temperature, because the sweep slid onto other DC solutions of the circuit (VREF 16 mV low from 70 C, or near zero).
