# coqladder datasheet

coqladder is an 8-bit voltage-mode R-2R reference DAC for IHP SG13G2. It sets the reference of a buck converter under dynamic voltage scaling, with a gain-1 range (0 to 1.2 V) and a gain-2 range (0 to 2.4 V) selected by a pin, and it can step its output one LSB at a time towards a new code at a programmed rate. It runs from a 2.7 to 3.6 V analog supply and a 1.2 V logic supply over -40 to 125 C, and takes its 1.2 V reference from outside.

Accuracy comes from ratios of identical rppd unit strips and of binary-scaled switch fingers, not from absolute values, so the converter needs no trim. The ladder core is drawn and extracted, and every figure below names the run that made it.

## Features

- 8 bits, two ranges: 4.69 mV LSB in gain 1 and 9.38 mV LSB in gain 2 at VREF = 1.2 V
- Untrimmed INL and DNL within 0.5 LSB over codes 16 to 255, monotonic, in both ranges, at every corner and in every mismatch sample of the sign-off
- Gain-2 to gain-1 slope ratio of 2.000 within 0.3%, set by a divider of the same unit strips with no switch in its current path
- Settling to 0.5 LSB within 2 us after a 64-code step into 20 pF, steps down to code 0 included, 55 degrees of phase margin or more into 5 to 50 pF with the output switch closed or open
- DVS ramp: one LSB every 8 x RATE clock cycles (0.8 to 12 us per step at 10 MHz), with a range change that swaps at a code both ranges share
- Output held through each ramp step by an hv transmission gate, so the ladder's carry glitch and the range swap stay off VOUT; VOUT parked at VSS in reset and while DVDD is absent
- Supply current at most 360 uA at tt, reference current excluded
- Switch gates held below the 3.3 V rating of the hv devices by a regulated 3.1 V drive rail
- The switches stay off until VREF is present, and every shifter holds code 0 and gain 1 while DVDD is low
- A supply supervisor from VDD alone: VOUT parked at 0 V until VDD, VREF and the drive rail are right, never above its code through a brown-out or a loss of the reference, and a READY output that needs no clock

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

The register takes CODE, RANGE and RATE on a load and applies a code and range to the shifters, at once or one LSB at a time. Each of the eight legs of the ladder is two unit strips, switched to VREF or VSS by a pair of hv NMOS switches whose finger count halves from each leg to the next lower one. A folded-cascode, Miller-compensated buffer with a PMOS input pair copies the ladder output onto an internal node BUF, and two tap switches of the feedback divider from BUF set the gain. An hv transmission gate, out_switch, passes BUF to VOUT outside the loop. The register opens it around each ramp step and keeps it open in reset, when a park device holds VOUT at VSS.

coqladder_analog, the analog macro below the register and the shifters, has the ports VDD, VSS, VREF, REF_ON0 to REF_ON7, GND_ON0 to GND_ON7, RANGE_ON, BYPASS_ON, TRACK_ON, TRACK_OFF, PARK_ON, VDRV, VOUT, RUN, VN, VP and BUF. TRACK_ON and TRACK_OFF are the output switch's gate pair at VDRV level (TRACK_ON high closes it), PARK_ON turns the park device on, RUN high lets the buffer's reference current flow, and VN, VP and BUF connect the supervisor. coqladder_core adds the shifters, the monitor and the supervisor, with the register's outputs QTRACK (high: track) and QPARK_N (low: park) at DVDD level and the supervisor's ready (READY, DVDD level) as its last port.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | analog supply, and the drive rail through drv_clamp |
| DVDD | supply | 1.08 to 1.32 V | register and shifter inputs |
| VSS | ground | 0 V | one ground for both domains |
| VREF | input | 1.2 V | ladder reference, and the drive rail's set point |
| CODE[7:0] | input | DVDD | target code |
| RANGE | input | DVDD | target range: 0 for gain 1, 1 for gain 2 |
| RATE[3:0] | input | DVDD | 0 applies the target at once, n > 0 steps one LSB every 8 x n CLK cycles |
| LOAD | input | DVDD | CODE, RANGE and RATE are taken at the rising CLK edge while LOAD is high |
| CLK | input | DVDD | register clock, 10 MHz at most |
| RST_N | input | DVDD | asynchronous reset to code 0, gain 1 and RATE 0, released on the second CLK edge |
| BUSY | output | DVDD | high while the applied code or range differs from the target, and until the output switch has closed after a ramp's last step |
| READY | output | DVDD | high while supply and reference are valid, the register is out of reset and VOUT follows its code; the AND of the supervisor's ready and the synchronised reset, with no CLK edge needed |
| VOUT | output | 0 to 2.4 V | buffered output, 5 to 50 pF |

## Absolute maximum ratings

| Parameter | Maximum | Source |
|---|---|---|
| VDD | 3.6 V | this design's own limit: the gate-stress rows hold every hv gate-source voltage below 3.3 V for VDD up to 3.6 V, and nothing above 3.6 V was simulated |
| hv device gate-source voltage, inside the macro | 3.3 V | SG13G2 Process Specification, sections 2.4 (HV NMOS, L of 0.6 um or more) and 2.5 (HV PMOS, L of 0.5 um or more) |
| hv NMOS drain-source voltage, inside the macro | 5.3 V (BVDSS, minimum) | SG13G2 Process Specification, section 2.4 |
| DVDD, CODE, RANGE, RATE, LOAD, CLK, RST_N | 1.65 V | SG13G2 Process Specification, sections 2.1 and 2.2 (LV MOS gate-source voltage at 125 C) |
| VREF | 1.24 V | this design's own limit: VDRV is about 2.58 x VREF, which stays below the 3.2 V bound on the drive rail up to 1.24 V |
| Junction temperature | 125 C | the specification's range; the kit's models were used from -40 to 125 C |

## Operating conditions

| Parameter | Min | Typ | Max | Source |
|---|---|---|---|---|
| VDD | 2.7 V | 3.3 V | 3.6 V | the specification |
| DVDD | 1.08 V | 1.2 V | 1.32 V | the register's supply, 1.2 V cells with 10% |
| VREF | | 1.2 V | | the specification; the switches do not conduct below about 0.9 V (drive rail about 2.58 x VREF), so the converter is specified at 1.2 V only |
| Temperature | -40 C | 27 C | 125 C | the specification |
| CLK | | | 10 MHz | the register's timing, closed at 10 MHz with a 5% derate |
| Load on VOUT | 5 pF | 20 pF | 50 pF | the specification |

VREF is fed through 2 ohms in every bench. VDRV lies within 3.0 to 3.2 V wherever VDD is 3.3 V or more. Below that the clamp is in dropout and VDRV follows VDD, which keeps the switches at full drive.

## Electrical characteristics

The corners are those of the sign-off: tt (3.3 V, 27 C), ss_hot (ss devices, 2.7 V, 125 C), ss_cold (ss devices, 2.7 V, -40 C) and ff_cold (ff devices, 3.6 V, -40 C), with DVDD at 1.2 V, 1.08 V and 1.32 V as the corners set it. signoff/coqladder_crossings.toml adds ss_hot_bcs: ss devices, 2.7 V, 125 C and DVDD 1.08 V, with the resistors, capacitors and HBTs at the kit's bcs corner (the low corner of the resistors and capacitors). Min and Max are the least and greatest value over the corners that a row names, and over the 10 fixed-seed mismatch samples at each corner where the row is judged in samples. The tt column gives the value at tt that lies nearest the limit: the greatest for a row with an upper limit, the least for a row with a lower limit, and the nearer to either end for a row with both. The verdict compares Min and Max with the limit. The Netlist column is signoff's label. In signoff/coqladder.toml, "schematic" marks runs in which r2r_core is simulated from its extracted layout with the strap network of the layout script inserted and every other block from its schematic, and "configured" marks the logic, the flow and the noise check, which bring their own netlists. In signoff/r2r_core.toml, "layout" marks the extracted core alone. The model rows come from the error and noise model, whose element values are measured in the same run.

<!-- electrical characteristics: generated by doc/make_tables.py, do not edit by hand -->

Values from the clean-clone CI run of commit 0a3f14c on 2026-12-27.

From `signoff run signoff/coqladder.toml`:

| Characteristic | Limit | Min | tt | Max | Verdict | Netlist | Runs |
|---|---|---|---|---|---|---|---|
| peak \|INL\|, endpoint fit over codes 16 to 255, each range (inl, LSB) | at most 0.5 LSB | 0.00818 | 0.00908 | 0.02356 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| peak \|INL\| in every fixed-seed mismatch sample at every corner, each range (inl_mismatch, LSB) | at most 0.5 LSB | 0.01099 | 0.08071 | 0.101 | met | schematic | 40 mismatch samples at ff_cold, ss_cold, ss_hot, tt |
| peak \|DNL\| over codes 16 to 255, each range (dnl, LSB) | at most 0.5 LSB | 0.007961 | 0.007967 | 0.01016 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| peak \|DNL\| in every fixed-seed mismatch sample at every corner, each range (dnl_mismatch, LSB) | at most 0.5 LSB | 0.01338 | 0.1372 | 0.1493 | met | schematic | 40 mismatch samples at ff_cold, ss_cold, ss_hot, tt |
| 1 when every code step from 16 to 255 raises the output, each range (monotonic, ratio) | at least 1 | 1 | 1 | 1 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| monotonic in every fixed-seed mismatch sample at every corner, each range (monotonic_mismatch, ratio) | at least 1 | 1 | 1 | 1 | met | schematic | 40 mismatch samples at ff_cold, ss_cold, ss_hot, tt |
| endpoint slope of the gain-2 range over that of the gain-1 range (slope_ratio, ratio) | 1.994 to 2.006 | 2 | 2 | 2 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| range slope ratio in every fixed-seed mismatch sample at every corner (slope_ratio_mismatch, ratio) | 1.994 to 2.006 | 1.999 | 2.001 | 2.001 | met | schematic | 40 mismatch samples at ff_cold, ss_cold, ss_hot, tt |
| larger of the MSB leg's reference-side and ground-side on-resistance, as a share of the unit resistor R (switch_resistance, %) | at most 0.2 % | 0.09643 |  | 0.09643 | met | schematic | ss_hot |
| \|change of full-scale output over the reference\| from -40 to 125 C, per degree, each range (fs_drift, ppm/C) | at most 30 ppm/C | 0.005509 | 0.01913 | 0.1289 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| time to stay within 0.5 LSB after a 64-code step into 20 pF, rising and falling, each range (settling, us) | at most 2 us | 0.2324 | 0.6534 | 0.9004 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| buffer loop phase margin, each range (phase_margin, deg) | at least 55 deg | 65.23 | 69.05 | 85.35 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest average supply current over the codes and ranges, reference current excluded (supply_current, uA) | at most 360 uA | 261.1 | 261.1 | 261.1 | met | schematic | tt |
| supply rejection at 10 kHz, each range (psrr, dB) | at least 40 dB (stretch) | 63.97 | 71.35 | 89.96 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| \|model peak INL - transistor peak INL\|, each range (model_agreement, LSB) | at most 0.1 LSB | 0.0001935 | 0.0001935 | 0.0001935 | met | schematic | tt |
| integrated output noise from 10 Hz to 1 MHz, estimated on the model from .noise, each range (noise, uV) | at most 100 uV (stretch) | 36.88 | 97.56 | 122 | goal missed | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest \|settled output - code x reference x gain / 256\| over a code sequence loaded through the logic, both ranges and a range change (function_typical, LSB) | at most 1 LSB | 0.04021 | 0.04021 | 0.04021 | met | schematic | tt |
| the same code sequence at every corner (function, LSB) | at most 1 LSB | 0.04021 | 0.04021 | 0.05856 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| from the later supply reaching 90% on a 10 us ramp, for either supply order, to the output staying within 0.5 LSB of its final value (startup, us) | at most 50 us | 3.233 | 5.364 | 6.934 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| failed checks of the self-checking RTL bench (logic_bench, ratio) | at most 0 | 0 | 0 | 0 | met | configured | tt |
| outputs that are unknown after reset (logic_reset, ratio) | at most 0 | 0 | 0 | 0 | met | configured | tt |
| worst setup slack of the routed logic at the slow and fast corners (flow_setup, ns) | at least 0 ns | 47.42 | 47.42 | 47.42 | met | configured | tt |
| worst hold slack of the routed logic at the slow and fast corners (flow_hold, ns) | at least 0 ns | 0.1246 | 0.1246 | 0.1246 | met | configured | tt |
| routing, antenna and design-rule violations left in the routed logic (flow_violations, ratio) | at most 0 | 0 | 0 | 0 | met | configured | tt |
| largest gate-source voltage of any device over both supply orders at ss, -40 C, VDD 3.6 V (startup_gate_stress_high_vdd, V) | at most 3.3 V | 3.18 |  | 3.18 | met | schematic | ss_cold |
| largest \|VOUT - code\| through a 40 ns drop of VDD by 0.6 V (10 ns edges), in LSB of gain 2 (spike_error, LSB) | at most 0.5 LSB | 1.946 | 1.946 | 13.19 | unmet | schematic | ff_cold, ss_cold, ss_hot, tt |
| 1 when the spike neither parks VOUT nor drops READY (spike_held, ratio) | at least 1 | 1 | 1 | 1 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| from VDD falling through the supervisor's falling level to the output switch opening (brownout_open, ns) | at most 200 ns | 133.7 | 148 | 182.5 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| from VDD falling through the supervisor's falling level to READY falling (brownout_ready, us) | at most 1 us | 0.2091 | 0.2791 | 0.4765 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest VOUT above its code through the dip to 2.0 V and the recovery, in LSB of gain 2 (brownout_overshoot, LSB) | at most 0.5 LSB | 5.856e-05 | 0.0859 | 0.2393 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| from VDD back at its level to VOUT staying within 0.5 LSB of its code (brownout_recovery, us) | at most 10 us | 4.408 | 4.778 | 6.15 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest \|VOUT - code\| from READY's rise after the dip to the reference loss, in LSB of gain 2 (brownout_ready_error, LSB) | at most 0.5 LSB | 0.00644 | 0.01402 | 0.01657 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest VOUT above its code through the loss of VREF and its return, in LSB of gain 2 (vref_loss_overshoot, LSB) | at most 0.5 LSB | 5.546e-05 | 0.004488 | 0.00755 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest VOUT above VSS from 2 us after VREF starts to fall until it is back (vref_loss_parked, V) | at most 0.0047 V | 5.448e-07 | 5.448e-07 | 4.37e-06 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| from VREF back at 1.2 V to VOUT staying within 0.5 LSB of its code (vref_loss_recovery, us) | at most 10 us | 4.204 | 5.115 | 5.957 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest drive rail through the spike, the dip and the reference loss (supply_events_vdrv_max, V) | at most 3.2 V | 2.698 | 3.115 | 3.115 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest gate-source voltage of any device through the spike, the dip and the reference loss (supply_events_gate_stress, V) | at most 3.3 V | 2.789 | 3.223 | 3.237 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest \|VOUT - applied code x VREF x gain / 256\| just before each ramp step and at the end of each ramp's settling window, in LSB of the range applied, each ramp (ramp_track, LSB) | at most 1 LSB | 0.09071 | 0.1094 | 0.1235 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| from BUSY falling to VOUT staying within 0.5 LSB of its settled value at the final code, each ramp (ramp_settle, us) | at most 2 us | 0.03602 | 0.04566 | 0.06523 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| 1 when VOUT never moves against the ramp's direction by more than 0.5 LSB of the range applied, carry and range swap included, from BUSY rising to the end of settling (ramp_monotonic, ratio) | at least 1 | 1 | 1 | 1 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest VOUT above VSS until the output switch first closes, VDD first and DVDD first with a code loaded (0.5 LSB of gain 2) (startup_supervised_parked, V) | at most 0.0047 V | 0.0003621 | 0.0006937 | 0.0007547 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest VOUT above its final value from the output switch's first close on, both orders (startup_overshoot, LSB) | at most 0.5 LSB | 0 | 0.004376 | 0.008154 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| \|VOUT - applied code's output\| when READY rises, both orders (startup_ready_error, LSB) | at most 0.5 LSB | 3.188e-06 | 0.004373 | 0.01088 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest VOUT above VSS until the output switch first closes, VREF last (0.5 LSB of gain 2) (startup_vref_supervised_parked, V) | at most 0.0047 V | 0.0008393 | 0.0008926 | 0.001046 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| \|VOUT - final value\| when READY rises, VREF last (startup_vref_ready_error, LSB) | at most 0.5 LSB | 0.001173 | 0.004053 | 0.00832 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest VOUT above VSS until the output switch first closes, VDD and VREF rising together (startup_joint_parked, V) | at most 0.0047 V | 0.0007475 | 0.0007845 | 0.0009622 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest VOUT above its final value from the output switch's first close on, VDD and VREF rising together (startup_joint_overshoot, LSB) | at most 0.5 LSB | 0.0002987 | 0.002738 | 0.002738 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| \|VOUT - final value\| when READY rises, VDD and VREF rising together (startup_joint_ready_error, LSB) | at most 0.5 LSB | 0.001067 | 0.007467 | 0.4313 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest gate-source voltage of any device, VDD and VREF rising together (startup_joint_gate_stress, V) | at most 3.3 V | 2.776 | 3.116 | 3.116 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| time to stay within 0.5 LSB after a step down into 20 pF, from the clock edge: 64 to 0 in each range, 66 to 2 and 65 to 1 in gain 1 (settling_bottom_codes, us) | at most 2 us | 0.3206 | 0.8109 | 1.159 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| VDD at which the supervisor releases on a slow rise; the supply's low end, 2.7 V, must find READY high (supervisor_rising, V) | at most 2.65 V | 2.616 | 2.617 | 2.618 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| falling level less the lowest VDD at which BUF holds gain-2 code 255 within 0.5 LSB (supervisor_level_margin, V) | at least 0.05 V | 0.1535 | 0.1542 | 0.1555 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| VDD floor that needs no VREF, on a slow fall (supervisor_floor, V) | 2.1 to 2.6 V | 2.311 | 2.338 | 2.345 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| supply current of the supervisor and its park rail (supervisor_current, uA) | at most 5 uA | 4.526 | 4.526 | 4.526 | met | schematic | tt |
| park rail at VDD 3.6 V: every gate on it stays within the 3.3 V rating (park_rail, V) | at most 3.3 V | 2.93 |  | 2.93 | met | schematic | ff_cold |
| the function bench's code sequence with the shifters at their least overdrive against the strongest pull-ups (function_low_dvdd, LSB) | at most 1 LSB | 0.05067 |  | 0.05067 | met | schematic | ss_cold |
| highest on-resistance of the output switch in track, BUF from 0 to 2.4 V, gates on the clamp's rail at the corner's supply (out_switch_ron, ohm) | at most 2000 ohm | 498.2 | 688.6 | 1454 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest VOUT above VSS from power-up until the park releases on the second clock edge after reset, VDD first (0.5 LSB of gain 2) (parked_output, V) | at most 0.0047 V | 0.0006378 | 0.0006937 | 0.0007547 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| from VREF reaching 90% on a 10 us ramp after both supplies, code 240 in gain 2 loaded, to the output staying within 0.5 LSB of its final value (startup_vref, us) | at most 50 us | 2.824 | 5.202 | 6.221 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest output above its final value over the whole run with the reference last, in LSB of gain 2 (startup_vref_overshoot, LSB) | at most 0.5 LSB | 0.001217 | 0.004658 | 0.008197 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest gate-source voltage of any device over the start-up with the reference last (startup_vref_gate_stress, V) | at most 3.3 V | 2.776 | 3.187 | 3.189 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest gate-source voltage of any device over the start-up with the reference last at ss, -40 C, VDD 3.6 V (startup_vref_gate_stress_high_vdd, V) | at most 3.3 V | 3.18 |  | 3.18 | met | schematic | ss_cold |
| highest drive rail over the function run, supply ramp and every code load included (function_vdrv_max, V) | at most 3.2 V | 2.698 | 3.115 | 3.115 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest drive rail over the function run at ss, -40 C, VDD 3.6 V (function_vdrv_max_high_vdd, V) | at most 3.2 V | 3.107 |  | 3.107 | met | schematic | ss_cold |
| lowest drive rail once the supplies are up, through the 0 to 255 load and every later one (function_vdrv_min, V) | at least 3 V | 3.042 | 3.051 | 3.051 | met | schematic | ff_cold, tt |
| lowest drive rail once the supplies are up, at ss, -40 C, VDD 3.6 V (function_vdrv_min_high_vdd, V) | at least 3 V | 3.043 |  | 3.043 | met | schematic | ss_cold |
| highest drive rail over both supply orders and the power cycle between them (startup_vdrv_max, V) | at most 3.2 V | 2.699 | 3.123 | 3.123 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| highest drive rail over both supply orders at ss, -40 C, VDD 3.6 V (startup_vdrv_max_high_vdd, V) | at most 3.2 V | 3.115 |  | 3.115 | met | schematic | ss_cold |
| lowest drive rail after the later supply is up, in either supply order (startup_vdrv_min, V) | at least 3 V | 3.043 | 3.047 | 3.047 | met | schematic | ff_cold, tt |
| lowest drive rail after the later supply is up, at ss, -40 C, VDD 3.6 V (startup_vdrv_min_high_vdd, V) | at least 3 V | 3.049 |  | 3.049 | met | schematic | ss_cold |
| largest gate-source voltage of any device over the function run (function_gate_stress, V) | at most 3.3 V | 2.773 | 3.205 | 3.225 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest gate-source voltage of any device over the function run at ss, -40 C, VDD 3.6 V (function_gate_stress_high_vdd, V) | at most 3.3 V | 3.188 |  | 3.188 | met | schematic | ss_cold |
| largest gate-source voltage of any device over both supply orders and the power cycle (startup_gate_stress, V) | at most 3.3 V | 2.779 | 3.205 | 3.225 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| largest reference current averaged over 100 ns, in either supply order and the power cycle (startup_vref_current, mA) | at most 1 mA | 0.01842 | 0.03845 | 0.0419 | met | schematic | ff_cold, ss_cold, ss_hot, tt |
| integrated noise of one rppd unit strip over 4kTR, 10 Hz to 1 MHz (noise_check_rppd, ratio) | 0.9 to 1.1 | 1 | 1 | 1 | met | configured | ff_cold, ss_cold, ss_hot, tt |
| integrated noise of one fully-on hv switch finger over 4kT Ron (Ron = 1/gds), at 1.2 V and at ground (noise_check_switch, ratio) | 0.5 to 2 | 1.005 | 1.006 | 1.012 | met | configured | ff_cold, ss_cold, ss_hot, tt |
| rms of model INL less transistor INL over codes 16 to 255, over the same for the model with every unit at the mean, each range (model_residual, ratio) | at most 0.5 | 0.007791 | 0.08217 | 0.08217 | met | schematic | 10 mismatch samples at tt |

From `signoff run signoff/r2r_core.toml`:

| Characteristic | Limit | Min | tt | Max | Verdict | Netlist | Runs |
|---|---|---|---|---|---|---|---|
| peak \|INL\| of the extracted core's unloaded output, endpoint fit over codes 16 to 255 (core_inl, LSB) | at most 0.5 LSB | 0.008174 | 0.008697 | 0.0218 | met | layout | ff_cold, ss_cold, ss_hot, tt |
| largest strap and link resistance in any leg's path, reference or ground side, as a share of the unit resistor R (strap_path, %) | at most 0.02 % | 0.01079 | 0.01211 | 0.01359 | met | layout | ff_cold, ss_cold, ss_hot, tt |

From `signoff run signoff/coqladder_crossings.toml`:

| Characteristic | Limit | Min | tt | Max | Verdict | Netlist | Runs |
|---|---|---|---|---|---|---|---|
| VDD at which the floor that needs no VREF turns true on a slow rise; it must lie below the supply's low end (floor_rise_low_passives, V) | at most 2.7 V | 2.432 |  | 2.432 | met | schematic | ss_hot_bcs |
| 1 when READY is high with VDD held at 2.7 V (ready_low_passives, ratio) | at least 1 | 1 |  | 1 | met | schematic | ss_hot_bcs |

<!-- end of generated table -->

## DVS ramp

A load with RATE 0 applies CODE and RANGE on the load's clock edge. A load with RATE n > 0 keeps the applied pair and steps the applied code by one LSB every 8 x n clock cycles towards the target, and BUSY stays high until the applied pair equals the target and the output switch has closed after the last step.

| RATE | Step period at 10 MHz | Slope, gain 1 | Slope, gain 2 |
|---|---|---|---|
| 1 | 0.8 us | 5.86 mV/us | 11.7 mV/us |
| 2 | 1.6 us | 2.93 mV/us | 5.86 mV/us |
| 4 | 3.2 us | 1.46 mV/us | 2.93 mV/us |
| 15 | 12 us | 0.39 mV/us | 0.78 mV/us |

A range change also ramps. The applied code first steps in the present range to the nearest code that both ranges share (gain-1 code 2k equals gain-2 code k, for k up to 127). Code and range then swap on one edge, where the ideal output does not move, and the ramp goes on in the new range. Every change of the applied pair therefore moves the ideal output by at most one LSB of the present range. The longest ramp, from gain-2 code 255 to gain-1 code 0 or back, takes 383 steps.

A load during a ramp retargets it from the pair applied at that moment. A load of the pair already applied leaves BUSY low. Reset gives code 0, gain 1, RATE 0 and BUSY low.

### Output hold

On each ramp step, range swaps included, the register opens the output switch on the clock edge before the step and closes it HOLD_CYCLES = 5 edges after the step: 600 ns in all, of which 500 ns follow the step, at 10 MHz. VOUT holds its value on the load while the ladder's carry glitch and the range swap pass on BUF, and BUSY stays high until the close. A RATE 1 step therefore leaves 200 ns at 10 MHz between the close and the next open. A slower clock lengthens the hold and the step period alike. A load with RATE 0 applies with the switch closed and ends any hold in progress, so a large step settles as it did without the switch. The hold was set from the gain-2 carry from code 128 to 127 at ss_hot, where the closed loop is slowest: BUF must be within 0.25 LSB of its new value at the close (row hold_settled, run by `make carry`).

When the switch opens, VOUT moves by the pedestal, the charge that the gate's channel and its dummies leave on the load. It is largest at the ends of the ranges, where one half of the gate holds the charge alone, and smallest on the largest load. The gate's on-resistance is at most 2 kOhm from 0 to 2.4 V at every corner (row out_switch_ron).

The ramp rows of the table above come from a whole-circuit run with the register in co-simulation, into 20 pF: code 126 in gain 1, a ramp to 128 at RATE 1 across the 127 to 128 carry, back to 126 at RATE 2 across the 128 to 127 carry, then gain-2 code 64 at RATE 1, which swaps to gain-2 code 63 and steps across the 63 to 64 carry. VOUT tracks the applied code within the ramp_track figure just before each step, settles within the ramp_settle figure after BUSY falls, and never moves against the ramp by more than 0.5 LSB (ramp_monotonic). On that run VOUT moves against the ramp by at most 0.070 to 0.171 LSB (each ramp's worst over the corners; the landed design without the switch read 3.8 to 4.6 LSB on the 128 to 127 carry), the largest pedestal of a ramp reads 0.026 to 0.077 LSB and the largest glitch impulse, VOUT's area outside the band between its old and new values, 0.029 to 0.267 nV s over the corners (CI run named above).

The carry rows come from the core with 5 pF on VOUT, the least load, stepped as the register steps it at RATE 1: gain-1 codes 16 down to 0, the 127 to 128 carry both ways in each range, and gain-2 code 255 both ways. They run outside CI for their time, by `make carry`, whose run doc/design_notes.md records (section Output switch, 2026-12-27, commit 0a3f14c): at most 0.349 LSB against a step at tt and 0.202 LSB at ss_hot (limit 0.5 LSB), a pedestal of at most 0.068 LSB at tt and 0.100 LSB at ss_hot (limit 0.25 LSB), BUF within 0.149 LSB of its new value at the close at ss_hot (limit 0.25 LSB), and a glitch impulse of at most 0.42 nV s.

Near VSS the buffer cuts its output stage's pull-up current as the output device sinks, so BUF reaches the bottom codes as fast as any other. 64-code steps down to gain-1 codes 0, 1 and 2 and to gain-2 code 0 settle within 0.5 LSB in 0.32 to 1.16 us over the corners, and code 0 reads within 7 uV of VSS (settling bench, row settling_bottom_codes, CI run named above). Codes below 16 lie outside the INL range.

![DVS ramp](ramp_tt.png)

## Power-up and brown-out

A supply supervisor inside the macro holds VOUT at 0 V until VDD, VREF and the drive rail are right, never lets VOUT rise above its code, and says when VOUT is valid on READY. It runs from VDD alone and needs neither VREF nor DVDD to park the output.

| Condition | Level | Source |
|---|---|---|
| VDD_OK, rising (VDD against VREF, divider of 52 rppd units) | 2.616 to 2.618 V | supervisor bench, every corner |
| VDD_OK, falling | 2.55 V (68 mV of hysteresis) | supervisor bench |
| Falling level above BUF's lowest VDD at gain-2 code 255 | at least 0.15 V | supervisor bench with a DC sweep of the analog core |
| VDD floor, without VREF, falling (Brokaw bandgap cell on the same divider) | 2.31 to 2.35 V | supervisor bench |
| VDD floor, rising | 2.42 to 2.46 V; 2.43 V at ss, 125 C, with low-corner resistors and capacitors | supervisor bench; its run at that crossing (signoff/coqladder_crossings.toml) |
| VREF_OK (VREF against 0.31 of VDD) | 0.83 V at 2.7 V, 1.12 V at 3.6 V | supervisor bench |
| Supervisor and park rail current | 4.5 uA at tt | supervisor bench |

### Sequence

- A fault (any condition false) opens the output switch within 0.2 us of VDD crossing the falling level. VOUT keeps its value on the load.
- A fault that lasts more than about 0.3 us parks: the code is held at 0 through the shifters, a park device on the park rail holds VOUT at VSS, BUF is pulled down and the buffer's reference current is cut. READY falls. VOUT stays at 0 V with the drive rail absent.
- When every condition holds again, the buffer restarts at code 0, the switch closes on BUF and VOUT both at 0 V after a bias-timed delay (about 1.8 us at tt), the code is loaded about 1 us later, and READY rises about 2.4 us after that, once VOUT has settled. READY rises 5.0 to 8.1 us after VDD is back from a brown-out, and 5.1 to 8.9 us after the later supply reaches 90% when DVDD comes first, over the corners.
- A short drop of VDD (0.6 V for 40 ns) does not park and does not drop READY. It may open the switch for the delay.

READY is the supervisor's ready at DVDD level ANDed with the register's synchronised reset, so it needs no CLK edge. It is low with VDD or DVDD absent. The converter is ratiometric: a reference that sags within its range moves VOUT down in proportion, and READY says nothing about the reference's accuracy. A buck converter's sequencer should enable the converter only once READY is high, and treat READY falling as a request to stop regulating.

### Supply orders

Every order of VDD, DVDD and VREF was simulated at every corner: VDD first, DVDD first with code 240 in gain 2 loaded before VDD rises, VREF last, and VDD with VREF rising together over 20 us as a reference powered from the same rail does. On the benches' supply ramps of 10 us (20 us for the joint ramp), VOUT stays within 1.1 mV of VSS in each order until the output switch first closes, and from then on never rises more than 0.01 LSB above its final value (start-up, VREF-last and joint-ramp benches). Slower ramps were not run in the sign-off. At READY's rise VOUT lies within 0.011 LSB of its code in the first three orders, and within 0.43 LSB of its final value on the joint ramp, whose worst case is the fast, cold corner, where READY rises 0.12 us after the ramp ends.

### Park in reset

While RST_N holds the register in reset, until the second CLK edge after its release, and while DVDD is absent, the output switch is open and a park device ties VOUT to VSS through about 2 kOhm. RST_N should stay low until DVDD is valid and be released with at least two CLK edges before the first load.

![Start-up](startup_tt.png)

![Start-up with VREF last](startup_vref_tt.png)

![VDD and VREF rising together](startup_joint_tt.png)

### Brown-out and reference loss

With code 240 in gain 2 loaded, VDD dipping to 2.0 V for 5 us (1 us edges) opens the output switch within 0.2 us, parks VOUT and drops READY within 0.5 us. VOUT never rises more than 0.24 LSB above its code, and is back within 0.5 LSB at most 6.2 us after VDD is back. VREF falling to 0 V in 1 us parks VOUT within 2 us (under 5 uV above VSS while VREF is off), and VOUT is back within 0.5 LSB at most 6.0 us after VREF returns. VDRV stays within 3.12 V and every gate within 3.3 V through both (supply-events bench).

![Brown-out and reference loss](supply_events_tt.png)

## Typical curves

INL and DNL against code, both ranges, extracted core at tt:

![INL and DNL](linearity_tt.png)

Settling of a 64-code step into 20 pF at tt:

![Settling](settling_tt.png)

Buffer loop gain and phase into 50 pF through the closed output switch at tt, codes 16 and 255 in both ranges:

![Loop gain](stability_tt.png)

## Output noise

The noise row is estimated on the model from .noise of the analog path at codes 128 and 255 in each range, integrated from 10 Hz to 1 MHz. The ladder contributes the thermal noise of its units and of the switches that are on (20.7 uV in gain 1 at tt, from the model bench of the CI run named above), and the buffer contributes its own input-referred noise times the range gain. The largest contributors at every corner are the buffer's folding current sinks (XMSO and XMSD) and then its input pair. The 100 uV goal is a stretch goal. It is met at tt, ss_cold and ff_cold and missed in gain 2 at ss_hot, where the table gives the figure.

![Output noise density](noise_tt.png)

## Error model and yield

coqladder/model.py solves the ladder's nodal equations with every unit resistance, each leg's reference-side and ground-side switch on-resistance, every strap, link and track resistance that the layout script reports, the buffer's offset and its input difference per volt of output, and the divider's ratio. The model bench measures each of these elements in the same ngspice run, corner and mismatch sample as the transistor sweep that the model is compared with, and never fits the transfer curve itself. The rows model_agreement (peak INL of the model against the transistors) and model_residual (rms INL error of the model against that of a model with equal units, in 10 mismatch samples) in the table show how closely it follows the transistors.

`make yield` draws 1000 model instances at each corner, with the spreads of the units, switches, offset and divider ratio taken from 10 mismatch samples of the model bench at that corner, and judges each instance on INL, DNL, monotonicity and slope ratio in both ranges. doc/yield.md records the run, its command and its date. In the run it records (2026-12-27, 11:39 UTC, on the netlists of commit 0a3f14c), all 1000 draws pass at every corner, with a worst peak INL of 0.168 LSB, a worst peak DNL of 0.319 LSB and slope ratios from 1.9985 to 2.0016. Since 1000 passing draws show only a yield above about 99.7%, the file also gives each row's margin, (limit - mean) / sigma over the draws: 18.4 to 19.8 for peak INL, 8.8 to 9.8 for peak DNL, 21.2 to 25.7 for the smallest step and 13.9 to 14.3 for the slope ratio over the corners. The peak figures have heavier upper tails than a normal distribution, so the margins are not to be read through a normal tail.

![Model yield](yield.png)

## Layout

The ladder core (r2r_core) is drawn by a Magic script that places the kit's rppd and hv NMOS devices. The 27 strips lie side by side in a common-centroid order with a VSS dummy at each end and a P+ guard ring, and the switch rows lie beyond the strip ends. The core measures 125.4 um by 314.4 um (0.039 mm2). It passes the kit's DRC deck with no error and matches its schematic in LVS.

![r2r_core layout](r2r_core_layout.png)

## Sources of the figures

doc/plot_curves.py makes every curve of this datasheet. `make plots` runs it on `signoff sim` runs at tt under build/plots, which it names as it runs them, and `make plots RUN=build/signoff/coqladder` on the tt runs of a finished `signoff run`. The linearity, settling, stability, start-up, VREF-last, joint-ramp, supply-events, ramp and noise curves were drawn from the tt runs of the CI run named above (commit 0a3f14c). doc/make_tables.py writes the table of electrical characteristics from the values that the named `signoff run` left in its spec/values.csv. The carry rows of the output switch come from the `make carry` run that doc/design_notes.md records, and the yield and its histogram from the `make yield` run that doc/yield.md records, on the netlists of commit 0a3f14c.
