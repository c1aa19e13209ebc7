Design review
=============

The plan was reviewed before any design work, and a second review of the plan added five cases. Each finding is kept here with its failing case, its severity, the fix or the reason for none, and the run that covers it. Figures are from the schematic. "signoff run" means one whole ``signoff run signoff/papwake.toml`` of this revision, and "wake C" means ``signoff sim signoff/papwake.toml wake --corner C --samples 0``.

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

Corrections
-----------

The gain from the tap offset to VREF is about 31 in this circuit, not 13 to 17. With the loop closed at tt (headroom bench, codes 31, 32 and 33), the tap difference is +0.161 mV, −0.160 mV and −0.476 mV, and VREF is 0.7997 V, 0.7898 V and 0.7800 V. This gain turns the ±½ LSB residue into about ±5 mV of VREF.
