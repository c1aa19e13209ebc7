# Papwake

Papwake is a duty-cycled 0.8 V bandgap reference in SKY130 for the power-management island of an accelerator. It is switched off between bursts, and an enable from sleep brings VREF back, with the error amplifier's offset calibrated, within 20 us, as does a re-enable about 1.6 us after a disable. The core is a Banba cell on sky130_fd_pr__pnp_05v5 (Q2 of eight units) with a VT·ln(T/T0) curvature branch through two matched R5 resistors. A two-stage Miller amplifier holds the taps equal, and a 6-bit current trim in its first-stage load cancels its offset. A StrongARM latch and a successive-approximation engine in SystemVerilog run that calibration on every wake.

```
 VDD ──► papwake_header ──► VDDA ──┬──► papwake_startup ── kick into node A
            ▲                      │
            │ EN_B (shifter on VDD)└──► papwake_core ─────────────────► VREF (2 pF)
            │                           mirrors, PNP array, resistors,
            │                           amplifier, trim DAC, switches
            │                              ▲                    │ AOUT
            │   hold short park eq strobe  │                    ▼
            │   trim[5:0] ─── 11 shifters ─┘   papwake_refsample ─► papwake_latch
            │                                  (AOUT at EQ's end)         │
 EN, CLK ──► papwake_cal (RTL on VDD_LOGIC) ◄──── shifter ────────────────┘
 RST_N       └──► READY, SAT
```

## Results

The extracted column is from the whole sign-off run (`signoff run signoff/papwake.toml`) of the circuits and benches committed as aaff9c4, whose latch compares AOUT with REFS, and CI of 73bd07f printed the same figures: papwake_core simulated from its capacitance-only extraction, the latch, its reference sample, start-up, header and shifters from their schematics. It took 29.2 minutes on 8 cores; earlier whole runs took 27.4 and 31.2 minutes, with even the latch benches, which do not hold the core, 11 % apart, so the machine's speed varies between runs. CI prints the time and figures of its own run. The schematic column is from CI of dc1dd03, which simulated papwake_core's schematic with the latch on GATE, and whose wake bench started from a re-enable about 1.6 us after a disable (the start that benches/wake_gap.sp keeps). `wake` runs the nominal wake and 20 fixed mismatch seeds at each corner; a change of the netlist moves every later mismatch draw, so the seeds of the two columns are different samples. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 125 C).

| Row | Limit | Extracted | Schematic | Worst where (extracted) | Bench | Status |
|---|---|---|---|---|---|---|
| function_typ, VREF | 0.792 to 0.808 V | 0.7962 V | 0.8039 V | tt | wake | met |
| function_corners, VREF | 0.784 to 0.816 V | 0.7946 V to 0.8046 V | 0.8026 V to 0.8042 V | ss | wake | met |
| wake_time | ≤ 20 us | 17.38 us | 17.38 us | every corner | wake | met |
| idd_on | ≤ 60 uA | 42.4 uA | 42.9 uA | tt | wake | met |
| idd_off | ≤ 500 nA | 0.85 nA | 0.87 nA | ff 125 C | pdn | met |
| drift | ≤ 50 ppm/C | 12.9 ppm/C (10.6 at tt, 11.2 at ff) | 11.6 ppm/C | ss | drift | met |
| loop_stability | ≥ 45° | 58.0° (61.1 at tt, 64.3 at ss) | 64.0° | ff | loop | met |
| startup | 0.776 to 0.824 V | 0.7946 V | 0.7940 V | ss | startup | met |
| vos_cal | ≤ 0.4 mV | 0.316 mV, 60 of 60 seeds within | 0.436 mV, 58 of 60 within | ss seed 15 | wake | met |
| vref_mismatch | 0.788 to 0.812 V | 0.7943 V to 0.8058 V, 20 of 20 within | 0.7973 V to 0.8115 V, 20 of 20 within | tt seed 19 | wake | met |
| psrr | ≥ 40 dB | 55.0 dB (56.7 at ss, 55.9 at ff) | 64.9 dB | tt | psrr | met |
| core_vref (papwake_core alone) | 0.784 to 0.816 V | 0.7946 V at ss, 0.7961 V at tt (CI of a4ef8a1) | | ss | core | met |
| model_agreement | ≤ 1.5 mV | no model yet | | | | open |
| logic_bench, logic_reset | 0 | 0, 0 | | Icarus | logic | met |
| flow_violations | 0 | 0 | | sky130hd flow | flow | met |
| flow setup, hold slack | ≥ 0 ns | 9.28 ns, 0.136 ns | | slow and fast corners | flow | met |
| drift_stretch | ≤ 15 ppm/C | 10.6 ppm/C | 10.0 ppm/C | tt | drift | met |
| vos_cal_stretch | ≤ 0.2 mV | 0.316 mV, 16 of 60 seeds above | 0.436 mV, 17 of 60 above | ss seed 15 | wake | missed |
| gap_vos_cal (own row) | ≤ 0.4 mV | 0.205 mV at tt, 0.160 mV at ss, 0.260 mV at ff | | ff | wake_gap | met |
| gap_wake_time (own row) | ≤ 20 us | 17.38 us | | every corner | wake_gap | met |
| latch_rail_calls (own row) | 0 wrong | 0 of 224 calls in every sample at tt, ss and ff | | 2 samples of 32 latches a corner | latch_mismatch | met |
| latch_step_calls (own row) | 0 wrong | 0 of 128 calls in every sample at tt, ss and ff | | 2 samples of 32 latches a corner | latch_mismatch | met |

The drift rows are for the design without mismatch. With mismatch, a part that keeps its 27 C code drifts more, and many samples exceed 50 ppm/C, because the amplifier's offset drifts with temperature and reaches VREF multiplied by the offset gain. Each wake recalibrates the offset at the temperature of that wake.

The latch rows judge the latch's schematic, with INN 0.1 V either side of a replica of REFS; the schematic column's latch compared AOUT with GATE, so its latch rows are left blank. The calibrated offsets of the extracted core lean slightly negative (signed mean −0.09, −0.13 and +0.01 mV at tt, ss and ff), which the decision threshold in doc/design_review.rst (Latch reference) accounts for.

At crossings of the ranges outside CI (benches/crossings.toml: process against temperature and supply, VDD against VDD_LOGIC, passives against transistors) the wake, startup, psrr and loop rows hold as well; doc/design_review.rst gives the figures and the command.

The open rows and the parts not built yet are listed, with their reasons, in signoff/pending, which CI prints. The design review and its runs are in doc/design_review.rst, and the failures met on the way are in doc/failures.md.

## Layout

papwake_core, the cell that holds the mirrors, the PNP array, the resistors, the amplifier with its trim DAC, the bias cell, the switches and C_hold, is drawn in Magic by layout/papwake_core.tcl. It places the kit's devices through their generators and wires them by its own arithmetic: resistor rows whose fingers are interleaved, a common-centroid PNP array, the twelve mirror units interleaved in one row, and a routing channel whose sensitive tracks sit between supply shields. The bias, amplifier and trim cells are drawn by their own scripts and placed above the channel. DRC (KLayout's and Magic's rules) is clean and LVS matches in CI of a4ef8a1 (signoff/papwake_core.toml), whose core bench simulates the core from its capacitance-only extraction. Every bench of signoff/papwake.toml simulates the core from that extraction. doc/design_review.rst describes the floorplan and compares extracted with schematic figures.

![papwake_core](doc/papwake_core_layout.png)

The picture is made from the GDS by `make layout-png` (layout/render.py). The other cells (start-up, latch and its reference sample, header, shifters) are simulated from their schematics.

## Use

| Port | Direction | Function |
|---|---|---|
| VDD | supply | analog supply, 1.62 to 1.98 V |
| VDD_LOGIC | supply | engine supply, 1.62 to 1.98 V |
| VSS | ground | |
| EN | in | wake request, from sleep or about 1.6 us after a disable (wake and wake_gap benches at tt, ss and ff) |
| CLK | in | 4 MHz engine clock |
| RST_N | in | asynchronous reset, active low |
| VREF | out | 0.8 V, the core's unbuffered output, for a capacitive load of 2 pF that draws no DC current |
| READY | out | VREF calibrated and in band |
| SAT | out | every decision agreed, so the offset is beyond the trim range or VDDA is missing |

Raise EN only when VDD and VDD_LOGIC are within 1.62 to 1.98 V. A wake begun while VDD is still rising fails: it ends with SAT high, READY low and VREF far from 0.8 V, until EN falls and rises again.

## Set-up and commands

The project needs ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with its flow in $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3 with pytest (and KLayout's Python module for the layout picture), and `signoff`, the sign-off tool that judges every row, with the KLayout and Netgen that it calls. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is not a sign-off.

From a fresh clone:

```
make sim-typ     # the whole reference at 27 C and 1.8 V, from EN to settled VREF, with its figures
make layout lvs pex   # the core's GDS, its match and extraction, then the extracted core alone at tt
make test        # the project's own tests, then signoff run on both configurations
```

The OpenROAD flow's own `make lvs` fails as installed; the project's `make lvs` runs Magic and Netgen through `signoff extract`.

`make wake CORNER=ss TEMP=-40` replays one wake and calibration at a corner and temperature. `.ci/run` installs what CI needs and calls `make test`.

| Path | Contents |
|---|---|
| xschem/ | leaf cells (core, bias, amplifier, trim, latch, latch reference sample, start-up, header, shifter); papwake_core_gen.py, papwake_bias_gen.py and gen_trim.py type out the core's unit arrays, the bias cell and the trim DAC |
| spice/ | the hand-written top level and the engine's d_cosim wrapper |
| rtl/ | papwake_cal, the calibration engine |
| benches/ | ngspice decks, the drift command and the logic benches |
| flow/ | the OpenROAD flow script for the engine |
| layout/ | the Magic scripts that draw papwake_core and its bias, amplifier and trim cells, with shared procedures in lib.tcl |
| papwake/ | measurement code with its tests in tests/ |
| signoff/ | configurations (papwake.toml for the whole reference, papwake_core.toml for the drawn core), the locked limits and the pending list |

The core follows Xiao Changzhi and Li Yan, "Design of a low temperature drift bandgap reference source with a wide temperature range" (in Chinese), Electronic Components and Materials, 2025, 44(10): 1211-1219: section 1 for the Banba cell (equation 1) and section 2 for the third PNP branch whose VT·ln(T/T0) current through R5 cancels the curvature of VBE (equations 6 and 7). Its piecewise compensation and its trim of the output are not used here.
