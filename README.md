# coqladder

coqladder is an 8-bit voltage-mode R-2R reference DAC for IHP SG13G2. It sets the output voltage of a buck converter under dynamic voltage scaling, with a gain-1 range (0 to 1.2 V) and a gain-2 range (0 to 2.4 V) selected by a pin. It runs from 2.7 to 3.6 V over -40 to 125 C and takes its 1.2 V reference from outside. A DVS ramp in its register steps the output one LSB at a time at a programmed rate. The datasheet is [doc/datasheet.md](doc/datasheet.md).

Accuracy comes from ratios, not from absolute values. The ladder is built from identical rppd unit strips (2 um by 200 um, about 26 kOhm), and 2R is always two units in series. Each leg is switched between VREF and VSS by a pair of hv NMOS switches built from identical unit fingers whose count halves from each leg to the next lower one, so every leg stays an exact multiple of the unit with the switches included, and the on-resistance and its drift cancel in the ratio. A folded-cascode, Miller-compensated buffer with a PMOS input pair copies the ladder output onto an internal node BUF. A divider of the same unit strips stays connected from BUF to VSS, and two tap switches into the buffer's inverting input pick BUF (gain 1) or its midpoint (gain 2), so no switch carries divider current and the gain is a ratio of units alone.

An hv transmission gate (out_switch) passes BUF to VOUT. It sits outside the loop and carries no DC current into the capacitive load, so INL, slope ratio and drift are those of BUF. On each step of the DVS ramp the register opens it one clock before the step and closes it five clocks after, so VOUT holds its value on the load while the ladder's carry glitch and the range swap pass on BUF; a RATE 0 load applies with the switch closed. In reset and while DVDD is absent the switch is open and a park device holds VOUT at VSS.

The switch gates swing between VSS and a drive rail VDRV, which drv_clamp regulates to 3.1 V from VDD. Every hv gate then stays below the 3.3 V that the process specification allows, and at 2.7 V the clamp is in dropout so that the switches keep their full drive. The clamp takes its set point from VREF, so the switches stay off until VREF is present.

A supply supervisor runs from VDD alone and keeps VOUT at 0 V until supply and reference are right. It releases when VDD rises past 2.62 V (VDD against VREF on a divider of rppd units, 68 mV of hysteresis), when VDD is above a floor of about 2.3 to 2.45 V that needs no reference, and when VREF is above 0.31 of VDD. The floor is a Brokaw bandgap cell of SiGe HBTs on the same divider, so its level rests on ratios of resistor units and holds at every resistor corner. A fault opens the output switch at once, and after about 0.3 us it parks: the register's code is held at 0 through the shifters, a park device on its own rail holds VOUT at VSS, BUF is pulled down and the buffer's current is cut, so VOUT stays at 0 V even without the drive rail. When the fault clears the supervisor waits a bias-timed delay, closes the switch on BUF and VOUT both at 0 V, loads the code and raises READY once VOUT has settled, 5 to 8 us after the supply is back. The supervisor's logic runs from a park rail of one diode under VDD, under 3.0 V at VDD 3.6 V.

## Block diagram

```
                 DVDD domain                    VDRV domain
CODE[7:0] ─┐                  ┌────────────────┐    ┌──────────┐  LADDER
RANGE ─────┤ dac_ctrl         │ level_shifter  │    │ r2r_core │
RATE[3:0] ─┤ (register, DVS ──┤ x11, break-    ├────┤ 25 units ├────────────┐
LOAD, CLK ─┤  ramp, hold and  │ before-make    │    │ 8 switch │  VREF ──── │
RST_N ─────┤  park)           └─▲──────▲─────┬─┘    │ pairs +  │      ┌─────▼──────┐ BUF ┌────────────┐
BUSY ◄─────┘                    │      │     │      │ term. sw.│      │ buffer_amp ├──┬──┤ out_switch ├── VOUT
                  dvdd_monitor ─┘ HOLD │     │      └──────────┘      └─────▲──────┘  │  │ gate, park │
                  drv_clamp ───────────┘VDRV └── TRACK_ON, TRACK_OFF, PARK_ON ───────────►└────────────┘
                  (3.1 V from VDD, VREF)                                    │         │
                  bias_ref ── IBIAS (cut by RUN) ──────────────────────►    │         │
                  (beta multiplier, start-up)            gain_divider ──────┘ ◄───────┘
                      │ VN, VP                           (tap select: RANGE_ON, BYPASS_ON)
                  supervisor (VDD alone: VDD_OK, VREF_OK, floor, delays, park rail VPARK)
                      ├── TRIP, CODE_HOLD ──► dvdd_monitor (track hold; code hold and park)
                      ├── RUN ──► bias_ref;  PARK ──► park devices on BUF and VOUT
                      └── READY ──► ready_shifter ── SUP_READY ──► dac_ctrl ── READY ◄
```

| Block | Source | Contents |
|---|---|---|
| r2r_core | xschem/r2r_core.sch, drawn in layout/r2r_core.tcl | 8 legs of two units, 7 series units, 8 binary-scaled switch pairs of unit fingers (one pair a leg), a terminating 2R leg through an always-on copy of the LSB ground switch (XMTERM), two dummy strips |
| gain_divider | xschem/gain_divider.sch | two halves of 8 units (two strings of 4 in parallel) from BUF to VSS, and two tap switches that pick BUF or the midpoint |
| buffer_amp | xschem/buffer_amp.sch | folded-cascode first stage with a PMOS input pair, NMOS common-source output stage, Miller MIM capacitor with an rppd nulling resistor, gate clamp, and a replica of the output NMOS that cuts the pull-up's current when the output sinks near VSS |
| out_switch | xschem/out_switch.sch | hv transmission gate from BUF to VOUT with gate resistors and charge-cancelling dummies, and the park device from VOUT to VSS |
| bias_ref | xschem/bias_ref.sch | beta multiplier with an rppd resistor and a start-up device that turns off once the core runs; an NMOS cut (RUN) in the buffer's reference current |
| supervisor | xschem/supervisor.sch | VDD_OK and VREF_OK comparators on a 52-unit rppd divider, a VDD floor (Brokaw bandgap cell of npn13G2v HBTs), the park rail, the park filter and three bias-timed delays (switch, code, READY), and the park devices on BUF and VOUT |
| ready_shifter | xschem/ready_shifter.sch | the supervisor's ready from the park rail to DVDD: an hv NMOS follower and two inverters; low with VDD or DVDD absent |
| drv_clamp | xschem/drv_clamp.sch | drive rail: PMOS pass device, error amplifier against VREF, rhigh divider and MOS decoupling |
| level_shifter | xschem/level_shifter.sch | DVDD to VDRV cross-coupled shifter with a break-before-make driver and a HOLD override; eleven instances: eight legs, the range, the output switch and the park |
| dvdd_monitor | xschem/dvdd_monitor.sch | holds every shifter at code 0 and gain 1 while DVDD is below about 0.8 V or the supervisor holds the code, and the track shifter alone on the supervisor's TRIP |
| dac_ctrl | rtl/dac_ctrl.sv | CODE, RANGE and RATE register with the DVS ramp and BUSY, READY from the supervisor's SUP_READY, the output switch's hold (HOLD_CYCLES = 5) and the park, asynchronous reset with synchronous release; taken through the kit's OpenROAD flow in flow/ |
| coqladder | spice/coqladder.spice | hand-written levels above the leaves: `coqladder_analog`, `coqladder_core` and `coqladder` |

## Layout

The ladder core is drawn by layout/r2r_core.tcl, a Magic script that places the kit's rppd and hv NMOS devices. The 27 strips lie side by side in one orientation in a common-centroid order, with a VSS dummy at each end and a P+ guard ring around them. Every leg's two units sit symmetrically about the centre, and the series units fill the middle. The switch rows lie beyond the strip ends, and VREF and VSS come in on Metal2 to TopMetal2 straps outside the resistor bodies. The script also reports the resistance of the straps, the leg links, and each unit end's stub and node track, which the linearity benches insert into the capacitance-only extraction, and it measures LU.b and the spacing beside its wide lines from its own placement. doc/design_notes.md gives the order and its gradient error.

![r2r_core layout](doc/r2r_core_layout.png)

The picture is made by `make layout-plot` (layout/plot_layout.py) from the built GDS.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | analog supply, and the drive rail through drv_clamp |
| DVDD | supply | 1.08 to 1.32 V | register and shifter inputs |
| VSS | ground | 0 V | one ground for both domains |
| VREF | input | 1.2 V | ladder reference, and the drive rail's set point |
| CODE[7:0] | input | DVDD | output code |
| RANGE | input | DVDD | 0 for gain 1, 1 for gain 2 |
| RATE[3:0] | input | DVDD | ramp rate, taken with CODE and RANGE: 0 applies the code at once, n > 0 steps the applied code one LSB every 8 x n CLK cycles towards the target |
| LOAD | input | DVDD | CODE, RANGE and RATE are taken at the rising CLK edge while LOAD is high |
| CLK | input | DVDD | register clock, 10 MHz at most |
| RST_N | input | DVDD | asynchronous reset to code 0, gain 1 and RATE 0, released on the second CLK edge |
| BUSY | output | DVDD | high while the applied code or range differs from the loaded target, and until the output switch has closed after a ramp's last step |
| READY | output | DVDD | high while supply and reference are valid, the register is out of reset and VOUT follows its code. It is the combinational AND of the supervisor's ready (the register's SUP_READY input) and the synchronised reset, so it needs no CLK edge |
| VOUT | output | 0 to 2.4 V | buffered output, 5 to 50 pF |

## Results

The figures come from a run of `.ci/run` on 2026-12-27 in a clean clone of commit 0a3f14c with an empty HOME, on 8 cores, with a copy of the specification's lock beside the clone, which exited 0 and took 35 min 36 s (11:03 to 11:39 UTC) and 228.2 CPU-minutes (user 225.7, sys 2.5). They are those of its `signoff run signoff/coqladder.toml`, which ends in SIGNOFF OPEN with the row on signoff/pending open, its `signoff run signoff/r2r_core.toml`, which ends in SIGNOFF PASS, and its `signoff run signoff/coqladder_crossings.toml`, which ends in SIGNOFF PASS; the first two compared their lock. r2r_core is simulated from its extracted layout with the layout script's strap and track network inserted, and every other block from its schematic with estimated wire loads. The runs cover the four corners of the specification (tt 3.3 V 27 C; ss 2.7 V 125 C; ss 2.7 V -40 C; ff 3.6 V -40 C), with 10 fixed-seed mismatch samples at each corner for the mismatch rows and at tt for the model's residual, and the crossing of ss devices at 125 C and 2.7 V with low-corner resistors and capacitors for the supervisor's floor. The datasheet's table of electrical characteristics gives every row with its minimum, tt and maximum value. The carry rows of the output switch on 5 pF run outside CI, by `make carry`, and the model yield by `make yield`; doc/design_notes.md (section Output switch) and doc/yield.md record those runs.

| Row | Limit | Worst over the corners |
|---|---|---|
| INL, codes 16 to 255, both ranges | 0.5 LSB | 0.024 LSB |
| INL, mismatch samples | 0.5 LSB | 0.101 LSB |
| DNL | 0.5 LSB | 0.010 LSB |
| DNL, mismatch samples | 0.5 LSB | 0.149 LSB |
| Monotonic, nominal and mismatch | 1 | 1 |
| Slope ratio, gain 2 over gain 1 | 1.994 to 2.006 | 2.00001 (1.9994 to 2.0008 in mismatch) |
| MSB switch on-resistance at ss_hot | 0.2% of R | 0.096% |
| Full-scale drift, -40 to 125 C | 30 ppm/C | 0.13 ppm/C |
| Settling, 64-code steps into 20 pF, from the clock edge | 2 us | 0.90 us |
| Settling, steps down to the bottom codes (64 to 0 in each range, 65 to 1 and 66 to 2 in gain 1) | 2 us | 1.16 us (ss_hot, gain-1 code 64 to 0) |
| Phase margin, 5 and 50 pF, codes 16 and 255, both ranges, output switch closed and open | 55 deg | 65.2 deg (ff_cold, 50 pF) |
| Supply current at tt | 360 uA | 261.1 uA |
| PSRR at 10 kHz (stretch) | 40 dB | 64.0 dB |
| Output noise, 10 Hz to 1 MHz, on the model (stretch) | 100 uV | 122.0 uV at ss_hot in gain 2, missed (97.6 uV at tt) |
| Model against transistors, peak INL at tt | 0.1 LSB | 0.00019 LSB |
| Model residual against the equal-unit model, 10 samples at tt | 0.5 | 0.082 |
| Model yield, 1000 draws at each corner (`make yield`, doc/yield.md) | | 100% at every corner, worst INL 0.168 LSB, worst DNL 0.319 LSB; margins (limit - mean) / sigma of 8.8 (DNL) to 25.7 |
| Noise check: rppd unit against 4kTR, hv switch against 4kT/Ron | 0.9 to 1.1, 0.5 to 2 | 0.99999 to 1.0, 1.0048 to 1.0124 |
| Whole circuit through the register, tt | 1 LSB | 0.040 LSB |
| Whole circuit through the register, every corner | 1 LSB | 0.059 LSB |
| Whole circuit at ss, -40 C, VDD 3.6 V, DVDD 1.08 V | 1 LSB | 0.051 LSB |
| Start-up, either supply order | 50 us | 6.93 us |
| VOUT above VSS until the park releases, VDD first | 4.7 mV | 0.75 mV |
| Start-up with VREF last | 50 us | 6.22 us |
| VOUT above its final value, VREF last | 0.5 LSB | 0.008 LSB |
| Largest gate-source voltage, function and start-up runs | 3.3 V | 3.225 V (ff_cold) |
| VDRV, highest over every run | 3.2 V | 3.123 V |
| VDRV, lowest where VDD is 3.3 V or more | 3.0 V | 3.042 V |
| VREF current averaged over 100 ns, start-up | 1 mA | 0.042 mA |
| DVS ramp, tracking just before each step | 1 LSB | 0.124 LSB |
| DVS ramp, settling after BUSY falls (at the switch's close) | 2 us | 0.065 us |
| DVS ramp, monotonic | 1 | 1: VOUT moves at most 0.17 LSB against the ramp (3.8 to 4.6 LSB before the output switch) |
| Output switch on-resistance, 0 to 2.4 V | 2 kOhm | 1454 ohm (ss_hot) |
| Carry steps on 5 pF, against each step (`make carry`, tt and ss_hot) | 0.5 LSB | 0.349 LSB |
| Pedestal on 5 pF, gain-1 codes 16 to 0 and gain-2 code 255 included (`make carry`) | 0.25 LSB | 0.100 LSB |
| BUF at the switch's close, gain-2 code 128 to 127, ss_hot (`make carry`) | 0.25 LSB | 0.149 LSB |
| Logic bench failures, reset-test unknowns | 0 | 0 and 0 |
| dac_ctrl flow: setup and hold slack, violations | 0 ns, 0 | 47.4 ns, 0.125 ns, 0 |
| Supervisor rising level (slow ramp of the supervisor alone) | 2.65 V | 2.618 V |
| Supervisor falling level above BUF's lowest VDD at gain-2 code 255 | 0.05 V at least | 0.154 V |
| Supervisor VDD floor, without VREF, on a slow fall | 2.1 to 2.6 V | 2.311 to 2.345 V |
| Supervisor VDD floor on a slow rise, ss devices, 125 C, low-corner resistors and capacitors | 2.7 V | 2.432 V |
| READY with VDD held at 2.7 V at that crossing | 1 | 1 |
| Supervisor and park rail current at tt | 5 uA | 4.53 uA |
| Park rail at VDD 3.6 V | 3.3 V | 2.930 V (ff_cold) |
| VOUT above VSS until the output switch first closes: VDD first, DVDD first, VREF last, VDD with VREF | 4.7 mV | 1.05 mV |
| VOUT above its final value from the switch's first close, every supply order | 0.5 LSB | 0.008 LSB |
| VOUT against its code at READY's rise: VDD first, DVDD first, VREF last | 0.5 LSB | 0.011 LSB |
| VOUT against its final value at READY's rise, VDD with VREF rising together | 0.5 LSB | 0.431 LSB (ff_cold; 0.012 LSB or less at the other corners) |
| Brown-out (VDD to 2.0 V for 5 us, code 240 in gain 2): VOUT above its code | 0.5 LSB | 0.239 LSB (ff_cold) |
| Brown-out: back within 0.5 LSB after VDD is back | 10 us | 6.15 us (ss_cold) |
| Brown-out: READY low after VDD crosses the falling level | 1 us | 0.48 us (ss_hot) |
| Brown-out: VDD crossing the falling level to the output switch opening | 200 ns | 183 ns (ss_hot; 134 ns at ff_cold) |
| VDD spike (0.6 V for 40 ns): no park, READY high | 1 | 1 |
| VDD spike: VOUT against its code | 0.5 LSB | 13.2 LSB (ss_cold; 1.95 LSB at tt), missed |
| VREF lost for 10 us: VOUT above VSS from 2 us after the fall | 4.7 mV | 4.4 uV (ss_hot) |
| VREF lost: back within 0.5 LSB after VREF is back | 10 us | 5.96 us (ss_cold) |
| VDRV and largest gate-source voltage through the supply events | 3.2 V, 3.3 V | 3.115 V (tt) and 3.237 V (ff_cold) |
| Core alone, INL of the unloaded ladder | 0.5 LSB | 0.022 LSB |
| Worst strap and link path of a leg | 0.02% of R | 0.0136% (3.1 ohm) |

The drawn core's rows come from `signoff run signoff/r2r_core.toml` in the same CI run, which ends in SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match of 44 devices and 20 ports, the core bench at every corner, and its layout fault caught by LVS. The layout's make step also measures LU.b (8.0 um from a substrate tie, against 20 um) and the spacing beside its wide lines (0.020 um above the rule). The whole-circuit run ends in SIGNOFF OPEN: one row is missed and stands on signoff/pending with its figures (the VDD spike's error). Its five faults (a divider slip, a halved bias resistor that moves the model's noise and INL figures, a ramp that swaps at an odd code, a hold of zero cycles, and the supervisor's comparator on a tap one unit low) are each caught, as is the drawn core's layout fault: six in all. The noise stretch goal is missed at ss_hot in gain 2 and stays on signoff/pending as `model_noise`. The crossings configuration, which CI runs, holds the rows of the supervisor's floor at ss devices, 125 C and 2.7 V with low-corner resistors and capacitors; the other crossings of the specification's ranges run outside CI, and doc/design_review.rst records their last run.

### Simulation time

CI must stay within 150 CPU-minutes, so that it finishes on a two-core machine, and within 22 minutes on eight cores. It does not: the run above took 228.2 CPU-minutes and 35 min 36 s. Both breaches are open; signoff/pending does not hold them, since they are no row. The clean-clone run of commit 6b1f649 took 243.8 CPU-minutes and 36 min 56 s on this machine and that of commit de6cc2f, with the same benches, 200.3 CPU-minutes and 31 min 5 s, so a run's time varies by a fifth here. The run of commit f87adcb, before the supervisor, took 118.6 CPU-minutes and 17 min 3 s on another machine of this kind, which ran the same linearity runs some 1.5 to 1.8 times faster.

The supervisor adds about 160 devices and its transitions to each whole-circuit run, and each whole-circuit deck holds the trtol of 1 and the steps that its stops at some corner forced (doc/design_notes.md, sections Supply supervisor and CI over its budget with the supervisor in). The table gives the CPU-minutes of each bench, summed over its run folders from the first to the last file of each, with eight runs sharing the cores.

| Bench | Runs | CPU-minutes in all, run above | run of 6b1f649 | run of f87adcb |
|---|---|---|---|---|
| linearity | 44 | 52.1 | 52.7 | 29.3 |
| startup | 5 | 32.3 | 37.4 | 19.9 |
| supply_events | 4 | 25.7 | 29.9 | |
| ramp | 4 | 23.7 | 28.4 | 16.4 |
| settling | 4 | 22.5 | 16.3 | 9.8 |
| function | 5 | 18.9 | 22.3 | 14.1 |
| model | 14 | 17.8 | 16.5 | 9.3 |
| startup_joint | 4 | 10.1 | 8.1 | |
| startup_vref | 5 | 9.1 | 10.6 | 4.8 |
| flow | 1 | 3.2 | 3.2 | 2.2 |
| supply | 1 | 2.5 | 2.7 | 1.6 |
| supervisor with its headroom deck | 4 | 1.8 | 1.8 | |
| stability | 8 | 1.2 | 1.0 | 4.8 |
| drift, psrr, switches | 9 | 0.5 | 0.6 | 1.6 |
| out_switch_ron, noise_check, logic | 9 | 0.1 | under 0.05 | under 0.05 |
| the five faults' runs | | 9.4 | 13.5 | 3.7 |
| crossings (supervisor at ss_hot_bcs) and the drawn core's bench | 5 | 2.4 | 2.0 (core alone) | |

The settling deck grew from 47 to 76 us of transient with the steps down to the bottom codes (row settling_bottom_codes); its runs took 6.2 CPU-minutes more than in the run of 6b1f649.

The rest of this section is the earlier work order's, which brought CI from 160.2 to 118.6 CPU-minutes with the same figures. The CI run of commit f87adcb took 118.6 CPU-minutes and 17 min 3 s, against 160.2 CPU-minutes and 22 min 44 s for the clean-clone run of commit 1798c3a on this kind of machine. Two earlier clean-clone runs of the same benches here took 113.2 CPU-minutes and 17 min 6 s (commit 0b108f6, the rows in another order) and 107.9 CPU-minutes and 16 min 40 s (commit 53843b6, with the function deck at trtol 7), and a later one of commit 298df12, which changes only documents and how the linearity measure reads its files, took 114.7 CPU-minutes and 17 min 14 s with the same figures, so a run's CPU time varied by about 5% on that machine.

Every figure of both configurations' values.csv of the run of f87adcb lay within the tolerance of the change against the run of 1798c3a (`python3 benches/compare_values.py`, 506 and 8 comparisons, none outside). doc/design_notes.md (sections Where each deck spent its time at commit 1798c3a, and Cuts of the second CI work order) gives each deck's profile, each cut with the figures it held, and the tries that failed.

| Bench | Runs in all | CPU-minutes at tt, 1798c3a | at tt, 0b108f6 | in all, 1798c3a | in all, f87adcb |
|---|---|---|---|---|---|
| linearity | 44 | 4.68 | 4.06 | 39.2 | 29.3 |
| startup | 5 | 5.03 | 3.74 | 24.4 | 19.9 |
| ramp | 4 | 5.61 | 3.41 | 24.8 | 16.4 |
| function | 5 | 3.12 | 2.87 | 16.0 | 14.1 |
| settling | 4 | 2.70 | 2.02 | 11.6 | 9.8 |
| model | 14 | 13.46 | 6.51 | 19.4 | 9.3 |
| stability | 8 | 1.31 | 0.78 | 5.6 | 4.8 |
| startup_vref | 5 | 1.11 | 1.02 | 6.3 | 4.8 |
| supply | 1 | 1.70 | 1.34 | 1.9 | 1.6 |
| flow | 1 | | | 2.1 | 2.2 |
| drift | 4 | 0.18 | 0.19 | 1.0 | 1.0 |
| psrr | 4 | 0.09 | 0.08 | 0.5 | 0.5 |
| switches (ss_hot only) | 1 | | | under 0.2 | 0.1 |
| out_switch_ron, noise_check, logic | 9 | under 0.01 each | under 0.01 each | under 0.2 each | under 0.05 in all |
| the four faults' runs | | | | 9.1 | 3.7 |

The columns in all are the sums of each run's time, from the first to the last file of its run folder under build/signoff, with eight runs sharing the cores: for 1798c3a from its CI run (the sums kept with its values.csv), for f87adcb from its CI run. The later fault figure is the sum of the runs inside the faults' folders, without their builds. The baselines do not say how the earlier one was read, so the two fault figures may not compare. The columns at tt come from `signoff sim signoff/coqladder.toml BENCH --corner tt -j 4` on worktrees of 1798c3a and 0b108f6, whose benches are those of f87adcb, run side by side so that both shared the eight cores alike, and hold only the runs that CI makes at tt (for linearity and model the 10 mismatch samples as well). flow and logic run at no corner.

Most of the cut came from three findings. ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, so the whole-circuit decks stepped under a seven times tighter error bound than the analog decks: the settling, ramp, VREF-last and supply decks then set trtol back to 7 and the function deck to 2 (all are back at trtol 1 since the supervisor, above), which holds its gate-stress peak. Every cold operating point of the whole core fails its first Newton run and restarts dynamic gmin stepping from zero, at about 1000 iterations: the model bench now takes its element and buffer points from DC sweeps instead of 12 cold operating points, and the linearity, model and stability decks skip the first Newton run and step gmin by 2 instead of 10. The start-up deck steps at up to 20 ns instead of 10 ns through its idle stretches, and reads its start time by interpolation. signoff starts the runs in the order of the rows that need them, with the specification's rows first, so the project's rows now begin with those of its longest runs: the start-up run at ss_cold with VDD 3.6 V, the ramp, and the function run at the same point.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (its ihp-sg13g2 platform), Python 3 with numpy, pytest and the klayout module, and `signoff`, the sign-off tool. matplotlib is needed only for `make plots`. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met the run ends in SIGNOFF OPEN or SIGNOFF FAIL, and signoff/pending says why.

```
python3 -m pip install pytest numpy klayout matplotlib && make all
```

Run the main job, the whole circuit loaded through its register at the typical corner:

```
make function
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off of the drawn core (signoff/r2r_core.toml), of the whole circuit (signoff/coqladder.toml) and of the rows kept at crossings of the specification's ranges (signoff/coqladder_crossings.toml), and `.ci/run` does everything that CI does. `make yield` runs the model bench in 10 mismatch samples at each corner and writes the 1000-draw model yield to doc/yield.md. `make plots` makes the datasheet's curves from runs at tt under build/plots, and `make plots RUN=build/signoff/coqladder` draws them from the tt runs of a finished `signoff run` instead. `make carry` runs the carry rows of the output switch on 5 pF at tt and ss_hot (benches/design.toml), which are outside CI for their time; doc/design_notes.md records its run. `signoff sim benches/design.toml switch_edges --corner tt` shows the switch's open and close with the code held.
