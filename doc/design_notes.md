# Design notes

Design failures met while building coqladder, each with its cause and fix. Figures name the bench and corner that gave them.

## Switches

### Reference-side switch against the body effect
The first sizing rule (reference-side NMOS 1.8 times the ground side) left the two sides 3.2 to 1 apart at ss_hot. The reference-side switch has its source at 1.2 V, so at 2.7 V it has only 1.5 V of gate drive and a threshold raised by the body effect. Single hv NMOS devices at L = 0.6 um gave 3228 ohm um (ground side) and 10397 ohm um (reference side) at ss_hot, and 1284 and 1889 ohm um at ff_cold.

Fix: reference fingers of 2.8 um against ground fingers of 1.2 um. The imbalance left moves the MSB weight by about 0.03 LSB, well inside the switch budget.

## Buffer

### Slow recovery from code 0
Without a clamp the first-stage output (the output NMOS gate) rose to 3.07 V at code 0, because the loop cannot pull the output exactly to 0 V. The first stage then had to slew it back through the Miller capacitor, and a step from code 0 took 1.44 us in gain 1 and 1.81 us in gain 2 at tt (buffer block bench).

Fix: a small PMOS clamp from the gate node to VSS, its gate on the sink bias, holds the node at 1.3 to 1.6 V at code 0 and is off in normal operation. The step from code 0 now settles in 0.62 us and 1.01 us at tt and 1.35 us at ss_cold.

### Slow approach to the bottom codes
Steps from gain-1 code 64 to 0, 65 to 1 and 66 to 2, and from gain-2 code 64 to 0, took 2.36 to 2.63 us at tt against 2 us (settling bench with those steps added, commit 204b138), and 2.1 to 2.9 us over the corners in the runs that found it. Near VSS the output NMOS MNO is in deep triode against MPO's constant 150 uA. Its gate X had to climb from 0.72 to 1.23 V while BUF crept from 14 mV to 5.5 mV at tt, driven by a few mV of input error into the 7.4 pF Miller capacitor. On the buffer block bench (`benches/blocks/buffer_amp_settle.sp` with those steps, 1.4 kOhm and 20 pF for the switch and load) each mV of BUF near code 0 cost some 50 mV of X, an approach with a time constant of about 4 us.

Fix: MPO's gate gets its own diode MPD, fed by 10 uA, and a replica MXA of MNO at 1.4 times its density works against a 10 uA load MXL. Once X rises past its level at 150 uA, as MNO starts to sink near VSS, MXA's excess over MXL flows through a diode MXC, and MXS mirrors it 32 times into PG, where it outruns MPD's 10 uA and cuts MPO's current. MNO then holds BUF with little gate drive and X barely moves. In normal operation MXA carries about 7 uA, XA sits at VDD and MXS is off, so the loop is unchanged: the least phase margin reads 65.2 deg against 65.0 deg before (ff_cold, 50 pF, switch closed) and the loop gain at code 16 at ff_cold 84.0 dB against 84.6 dB (stability bench at the four corners). The bottom-code steps settle in 0.32 to 1.16 us and the 64-code steps in 0.23 to 0.90 us at the four corners (settling bench), code 0 reads within 10 uV of 0 V instead of 4 mV, and the supply current at tt rises from 236.7 to 261.1 uA (supply bench). These figures come from `signoff sim` of commit 466e1e5. MXS's gate-source voltage stays within 1.32 V (start-up bench at ss_cold). The clean-clone CI run of commit 0a3f14c read the bottom-code steps at 0.32 to 1.16 us and the 64-code steps at 0.23 to 0.90 us, the least phase margin at 65.2 deg, PSRR at 64.0 dB or more, 261.1 uA at tt and every gate-source voltage within 3.237 V. Its noise rows read 97.6, 122.0, 86.9 and 78.7 uV at tt, ss_hot, ss_cold and ff_cold (gain 2, code 255, on the model), against 96.6, 120.6, 85.9 and 78.1 uV in the CI run of commit f87adcb, with the stretch goal still missed at ss_hot.

The first form of the control drove MXS's gate straight from MXA's drain, which fell to near VSS whenever X sat high. The clean-clone CI run of commit a876285 then read 3.555 V of gate-source voltage on MXS in the start-up bench and 3.507 V in the function bench at ff_cold, and 3.538 V in the start-up run at ss_cold with VDD at 3.6 V, against 3.3 V. A PMOS clamp with its gate on VBN (as MCL clamps X) held XA above 1.5 V, but then MXS had too little drive at VDD 2.7 V, and on the block bench the bottom-code steps took up to 3.1 us at ss_hot and 2.6 us at ss_cold. Now MXT limits MXA to 30 uA, a diode MXC takes MXA's excess over MXL's 10 uA, so XA stays within a diode of VDD, and MXS mirrors that excess 32 times into PG; MXA sits at 1.4 times MNO's density to keep the steering as sharp as before.

A first attempt steered a 10 uA tail between MPD and VDD with an NMOS pair, X against a replica voltage. The pair moves the current over some 0.2 V of X, which X still had to travel through the Miller capacitor: on the block bench the slowest step (gain 2, 64 to 0) improved only from 2.92 to 2.40 us at ss_hot, with the pair 60/1 um and the replica at 1.4 times MNO's density. The common-source replica gives the same steering within some 20 mV.

### Output cascode at the edge at ss_hot
With the output at 2.4 V at ss_hot, the output-side NMOS cascode had only 48 mV between VDS and VDSAT, because the bias current is about 40% higher when hot and the folding nodes rose to 0.42 V.

Fix: the cascode-bias resistor cut from 70 to 62 kOhm, wider folding sinks (60/4) and cascodes (40/1). The margin is now at least 0.11 V.

### Flicker noise of the folding sinks
Gain-2 output noise from 10 Hz to 1 MHz was 107 uV at tt, mostly flicker and thermal noise of the folding sinks.

Fix: longer sinks (60/4) and a 16/4 PMOS mirror with 0.65 V of headroom brought it to 93 uV at tt. At ss_hot it is still 116 uV against the 100 uV stretch goal, and more pair gm would cost slew margin.

### Start-up pull-up under gate stress
The bias start-up pull-up with its gate on VSS would see 3.6 V of |VGS| at ff_cold. A diode-plus-PMOS stack fixed that but slowed start-up to 10 us at ss_cold. Its gate is now on the core's NMOS gate node (VN), so it turns itself off once the core runs.

## Gain divider

### Range switch in the divider's current path
In gain 2 the first divider put its range switch in series with the lower half, so the switch carried the divider current and its on-resistance and drift entered the slope ratio as an absolute value. The divider now stays connected from VOUT to VSS in both ranges, and two equal tap switches into the buffer's inverting input pick VOUT (gain 1) or the midpoint (gain 2). No switch carries divider current, and the selected tap never rises above 1.2 V. The schematic slope ratio at tt went from 1.99978 to 2.00001 (`signoff sim signoff/coqladder.toml linearity --corner tt`, before and after). The divider now draws 11.5 uA in gain 1 as well, which comes out of the fixed output-stage load current, so the supply bench at tt still reads 227.9 uA.

## Level shifter and DVDD monitor

### Non-overlap too short at ff_cold
The first break-before-make driver gave 0.84 ns of non-overlap at ff_cold. Slow inverters were added in each sense path.

### Delay nodes kicked beyond the rails
Those slow inverters used L = 3 um devices on a lightly loaded node. The sense inverter's fast edge coupled through their large gate-drain capacitance and kicked the delay node to -0.88 V and +4.0 V, so the function bench read 4.17 V of |VGS| at tt on the next stage's PMOS.

Fix: the delay devices are now L = 1 um and each delay node carries a 0.1 pF MIM capacitor, which both sets the delay and holds the node. Non-overlap is 2.8 ns at tt, 1.8 ns at ff_cold and 5.5 ns at ss_hot, and the function bench read 3.64 V at tt. The rest was the latch and sense nodes, below.

### Drivers too strong
First-cut drivers gave 1 ns edges, 4.8 mA peaks from VDRV at ff_cold and a 3.2 mA spike from VREF. Halving them gave 3.1 mA and 1.7 mA with the non-overlap unchanged.

### HOLD late on a VDRV ramp
HOLD only asserted at VDRV of about 1.1 V, because the monitor's sense node sat at about 0.4 VDRV while its pull-up chain was in weak inversion. A 40 fF MIM capacitor from VDRV to the sense node now makes HOLD follow the ramp from about 0.7 V.

### A start-up current peak that was no shoot-through
The first start-up bench printed the instantaneous peak of the VREF current, 8.4 mA at tt, which was read as legs conducting on both sides during the VDD-first ramp. The peak lies at 20 ps, while VDD is still 0 V: the bench starts with `uic`, so the reference source charges the VREF node's capacitance through its 2 ohms in the first time step. During the VDD ramp itself the reference current stays below 2.6 uA, so no circuit was changed for it. The bench now prints `vref_peak_ma`, the VREF current averaged over 100 ns, which reads 0.02 to 0.04 mA at every corner in both supply orders (`signoff sim signoff/coqladder.toml startup --corner tt`, and the other corners). On a synthetic deck the same measure reads 0.08 mA for a 2 ns, 2 mA spike and 2.05 mA for a 2 us, 2 mA shoot-through.

### Monitor re-hold point too low at the fast, hot, low-supply crossing
The re-hold point was 0.597 V at ff, 125 C, 2.7 V. A narrower sense NMOS and six pull-up devices instead of four moved it to 0.631 V.

## Drive-rail clamp

### Clamp without regulation
In the first cut of drv_clamp, VDRV sat at 3.28 V. The error amplifier's L = 2 um mirror left the pass device's gate 0.27 V above the mirror node, and the gain resistor limited how far the gate could rise, so the pass device stayed on. The mirror devices now have the pass device's length (5u/0.5u), the gain resistor is 880 kOhm and the tail 2.7 uA. The loop gain is 34 to 52 dB with at least 76 degrees of margin from 1 to 20 uA of load (a Tian loop deck on the clamp alone).

### Decoupling sized for the wrong charge
The 0 to 255 load draws about 10 pC from VDRV within 15 ns, not the 5 pC of the switch gates alone: 3 pC of switch gates and 7 pC taken by the shifters themselves. The first 120 pF let VDRV droop by 83 mV. The rail now carries 190 pF of hv NMOS capacitance (a third of the area of MIM for the same value, with only VDRV on the gates), and the droop is 61 to 76 mV. The function bench now starts its sequence with the 0 to 255 load, and VDRV stays within 3.04 to 3.13 V at tt, ff_cold and ss_cold with VDD at 3.6 V (`signoff sim signoff/coqladder.toml function --corner tt`, and the other corners).

### Latch node below VSS
When IN rose, X floated low while XB fell, and XB coupled into X through the gate-channel capacitance of the conducting M4, taking X to -0.30 V. NMOS keepers M37 and M38 now hold X and XB low, and M3 and M4 are 0.3u/1.2u (the same W/L with a third of the gate area).

### Sense nodes beyond the rails
On the small legs, sub-nanosecond GND_ON and REF_ON edges injected the sense NMOS's channel charge and drove the sense node to -0.29 V, and rising edges lifted it above VDRV, where only the weak pull-up held it. A 30 kOhm rhigh resistor now sits in front of each sense input, and a PMOS keeper gated by the delay node holds each sense node once it has settled high.

### Latch node lifted above VDRV by the NAND stack
X rose 0.8 to 0.9 V above VDRV when HOLD asserted or released while X was high. The X-gated NMOS sat high in the NAND stack, so its channel rose with REF_GATE and carried the weakly held X with it. It became a gate stress only once the M38 keeper put an NMOS gate on X, which then read 3.98 V. The X device now sits at the bottom of the stack, next to VSS. With the clamp and these three repairs the largest |VGS| of any device fell from 3.99 V to 3.22 V at ff_cold and from 3.64 V to 3.20 V at tt (function bench).

## DVS ramp

### Carry glitch against the ramp
The ramp bench at tt read `ramp.monotonic` = 0 on the landed design. On the 128 to 127 step of the down ramp VOUT first dipped and then rose 4.09 LSB back to its final value, and on the gain-2 63 to 64 step it fell back 0.59 LSB (`signoff sim signoff/coqladder.toml ramp --corner tt`). A deck of the analog core with the codes applied straight to the shifters (benches/carry.sp, `signoff sim benches/design.toml carry --corner tt`) reads 0.35 LSB on 127 to 128, 4.22 LSB on 128 to 127, 1.69 LSB on 64 to 63 and 0.09 LSB on 63 to 64, and shows why. LADDER dips by 28 LSB on the 128 to 127 step and by 14 LSB on 127 to 128, and recovers within about 50 ns. Two effects add on the falling MSB. A leg that goes to VSS connects early, since its ground switch conducts from about 0.7 V of gate voltage, while a leg that goes to VREF connects late, since the reference switch has its source at 1.2 V and needs about 2.2 V on its gate. The MSB leg also meets LADDER through its own 2R, while the lower legs reach it through the series units and their strip capacitance, some ns later. On 127 to 128 the two effects partly cancel, on 128 to 127 they add. The buffer smooths the dip to the few LSB seen at VOUT.

Three repairs were tried, each at tt:

- A 5 pF MIM capacitor at the buffer's input, a 130 ns pole with the ladder's 26 kOhm, took the 128 to 127 glitch from 4.21 to 1.29 LSB (10 pF: 0.55 LSB), on an earlier form of the carry deck with the capacitor added at LADDER and only the two MSB carries.
- A falling edge delayed by about 4 ns on legs 7 and 6 (a new cell of an inverter, a 40 kOhm rhigh and 0.1 pF delay and a NAND, in front of their shifters) took the down-carry to 0.043 LSB, but the cell's gate delay on the rising edge took the up-carry to 1.58 LSB and the gain-2 63 to 64 step to 1.61 LSB (ramp bench at tt). The carry deck read 1.48, 0.11, 0.0007 and 0.10 LSB on its four steps. A fixed delay a leg cannot serve every carry, since leg 6 needs a long delay on its own carry and almost none inside the MSB's.
- Both together brought both carries under 0.3 LSB, but the range swap then moved VOUT 21.4 LSB against the ramp (ramp bench at tt). The tap switches change the gain within nanoseconds while the filtered ladder halves with a 130 ns time constant.

The design was returned to its landed state, and row ramp_monotonic stays on signoff/pending with its figure. The carry deck splits the 128 to 127 dip into two parts of about 14 LSB each at LADDER. The first comes from the switch thresholds and dips LADDER on every carry, so it could be taken out once for all legs, by making the ground-side switch of every shifter connect later. The second comes from the ladder's own RC and has the sign of the carry, so every leg would need its own delay on both edges, growing towards the MSB like the ladder's RC. A track-and-hold between LADDER and the buffer does not help on its own. Its hold capacitor is a filter in the track phase, and the range swap fails with any filter at the buffer input, as the third attempt showed. These are left for a later revision with the 10-bit segmented ladder.

### Holding the output through each step
The ladder glitch is now kept from VOUT instead of repaired: out_switch opens one clock before each ramp step and closes five clocks after it, and the buffer absorbs the carry and the range swap on BUF (section Output switch). The carry deck described above was reworked for this: it now drives coqladder_core as dac_ctrl drives it at RATE 1 with 5 pF on VOUT, so the figures above come from its earlier form, which applied the codes with the switch always closed and 20 pF on VOUT.

## Output switch

### On-resistance in dropout
At ss_hot the drive rail is about 2.7 V, so near mid-range both halves of the gate have little overdrive. With MN at 4 um, MP at 8 um gave 2779 ohm at the worst point, 14 um 2205 ohm and 20 um 2109 ohm, each over the 2 kOhm budget, from a first form of the on-resistance deck. MN at 6 um with MP at 24 um gives 1454 ohm at 1.19 V and 543 ohm at 0 V at ss_hot, 689 ohm at tt (`signoff sim signoff/coqladder.toml out_switch_ron --corner tt,ss_hot`, row out_switch_ron).

### VOUT kicked at every open and close
The first gate took its gates straight from the level shifter, whose edges take about 1 ns, and each dummy from an inverter of its own device's gate. The carry bench at tt read 1.21 LSB against the step at gain-2 code 254 to 255 and about 1 LSB on nearly every step, although the pedestal, VOUT's settled move while held, stayed under 0.13 LSB. Sampled every nanosecond, VOUT dipped 0.21 LSB as MN turned off at gain-1 code 128 and rose back as its dummy turned on an inverter delay later, and at the close BUF itself jumped 2.8 LSB as MN's gate rose. With 1 ns edges the channel charge leaves faster than the buffer can hold BUF and faster than the dummy can take it back.

Fix: an rhigh resistor in series with each gate, so that each edge takes tens of ns. With ideal resistors on a copy of the netlist (switch_edges bench, tt), 300 kOhm on MN and 100 kOhm on MP took the largest open spike at gain-1 code 128 from -0.79 to -0.35 LSB, and 1 MOhm and 300 kOhm to -0.15 LSB. The split between each device and its dummy mattered at gain-2 code 255, where MP holds the charge alone: with the dummies at half their devices' time constant VOUT rose 0.45 LSB as MP closed, and with equal time constants 0.25 LSB as it opened. Dummy resistors of 1.5 times their devices' (1 and 1.5 MOhm on the NMOS side, 600 and 900 kOhm on the PMOS side) gave 0.44 LSB at tt and 0.26 LSB at ss_hot on the carry bench.

### Dummies over-cancelling with slow gates
Drawn as rhigh (1360 ohm/sq, w = 0.5 um), the resistors carry about 35 fF of their own per MOhm, which slowed the gates further. More of each device's channel charge then left through BUF while the channel still joined it to VOUT, and the half-size dummies took back more than reached VOUT: the pedestal read 0.32 LSB and the largest move against a step 0.51 LSB at tt (carry bench). The dummies were cut: MND from 3 to 2 um left +0.17 LSB of pedestal at gain-1 codes 16 to 0 and 1.5 um +0.07 LSB, MPD from 12 to 6 um left +0.10 LSB at gain-2 code 255 and 8 um -0.03 LSB. MND at 1 um and MPD at 8 um are the drawn sizes (record below). The largest move left is at gain-2 code 255, where VOUT rises about 0.3 LSB at tt as MP opens.

### Low codes walked down
With the low codes first walked up from code 0 after power-up, the step from code 0 to 1 read 0.46 to 0.53 LSB against the ramp on every set of sizes. Below gain-1 code 2 BUF then rested on the buffer's floor (codes 0 to 2 all read about 9.5 mV at tt 2.6 us after the supplies were up, and were still falling) and crept down along it for microseconds after power-up, so the first steps read that creep as a move against the ramp. The gain-1 codes below 16 lie outside the INL range of the specification. The carry bench walks them down from 16 to 0, where such a creep runs with the ramp. The buffer's pull-up control (section Slow approach to the bottom codes) has since removed the floor.

### Carry rows outside CI
Each switching of a level shifter costs the whole-circuit transient about 330 time points within 10 ns, and the hold adds two such events to every ramp step. The ramp deck at tt went from 18047 points and 304 s (landed design) to 32525 points and 720 s, with no other change to the run than the switch, its two shifters and the register's new outputs, and 1.8 us of longer windows; a maximum step of 5 or 10 ns, trtol of 15 or 30 and itl4 of 40 or 100 gave the same figures to the last digit and no shorter run. With the carry bench's two runs (407 s at tt) CI would pass 150 CPU-minutes, so the carry rows carry_small_load, hold_settled and carry_pedestal stand in benches/design.toml and run by `make carry`, as the work order allows.

Once the supervisor held VOUT parked until some 6.5 us after power-up, the bench's first steps (from 3 us) read the park's release as 12.3 LSB against the ramp at tt, and its probe of BUF had gone with BUF's move to a port of coqladder_analog. The steps now start at 10 us, 33.6 us in all, and the probe reads v(xcore.buf).

Record of `make carry` (`signoff sim benches/design.toml carry --corner tt,ss_hot`) on 2026-12-27, run on the working tree of commit 0a3f14c with the deck's trtol set to 1 (below), which the next commit holds; the two runs side by side, beside a run of the model yield's benches four at a time: 21 min 34 s, 40.3 CPU-minutes.

| Row | Limit | tt | ss_hot | Verdict |
|---|---|---|---|---|
| carry_small_load, largest move against a step | at most 0.5 LSB | 0.349 (gain-2 code 255 to 254) | 0.202 (gain-2 code 254 to 255) | met |
| carry_pedestal, largest pedestal | at most 0.25 LSB | 0.068 | 0.100 | met |
| hold_settled, BUF at the close, gain-2 code 128 to 127 | at most 0.25 LSB | 0.067 | 0.149 | met |

The glitch impulse, VOUT's area outside the band between its old and new values, reads at most 0.418 nV s at tt and 0.352 nV s at ss_hot. At the ends of the ranges the pedestal reads -0.036 to +0.004 LSB at gain-1 codes 16 to 0 and -0.062 to -0.068 LSB at gain-2 code 255 at tt (-0.048 to -0.007 and -0.024 to -0.025 LSB at ss_hot). The record on the working tree that became commit 511fd4c, with the buffer's first pull-up control and the old floor, read the same three rows to within 0.004 LSB. The record of 2026-12-26 (commit a32c692, before the supervisor) read the same three rows to within 0.001 LSB.

The first `make carry` on commit 0a3f14c, at the deck's default trtol of 7, stopped at ss_hot with a timestep too small at 5.31 us, reported at the floor cell's QF1, and its tt run had not finished after 30 minutes beside a CI run. The deck now sets trtol to 1, as the whole-circuit decks do.

### A CI run over its budget
A whole `signoff run signoff/coqladder.toml` of the working tree before the cuts below took 179 CPU-minutes and 27 min 14 s on 8 cores (2026-12-26, 05:15 to 05:43 UTC), against 150 CPU-minutes and 22 minutes for all of CI. Every row passed. The ramp deck then held its earlier sequence of 19 steps (code 125 to 131 at RATE 1, back to 126 at RATE 2, then gain-2 code 70 through the swap), and VOUT moved against the ramp by at most 0.169 LSB (ff_cold) and 0.059 to 0.169 LSB over the corners, where the landed design read 3.8 to 4.6 LSB. Its four runs took 666 to 766 s each, and started 10.6 minutes into the sign-off. Three changes brought CI back:

- The ramp deck's three ramps take two steps each: one into a carry and one out of it (code 126 to 128 at RATE 1 and back at RATE 2, then gain-2 code 64 through the swap and the 63 to 64 carry), which keeps every carry, both rates and the swap. At tt the run went from 720 s to 287 s, with ramp_track 0.109 LSB, ramp_settle 0.046 us and ramp_monotonic 1 as before (`signoff sim` of the ramp bench at tt).
- The stability bench runs the hold state with 5 pF only. With the switch open the load is off the loop, and the hold state read the same margins at 5 and 50 pF to every printed digit in that run.
- The stability bench steps 10 points a decade instead of 20. At tt and ff_cold the 24 margins moved by at most 0.08 degrees (72.129 to 72.047 degrees at tt, gain 2, 50 pF), and a run took about 42 s instead of 56 to 78 s.

### Phase margin with the load behind the switch
In track the load sees BUF through the switch's on-resistance, which isolates it from the buffer's output pole. The least phase margin of the CI run of commit 079b862 is 65.0 degrees (ff_cold, 50 pF, switch closed), where the landed design read 60.8 degrees with the load on the buffer's output. In hold the buffer drives only BUF and the divider, and the margins read 76.4 to 85.7 degrees.

### Hold time
BUF must be within 0.25 LSB of its new value when the switch closes after the gain-2 carry from 128 to 127 at ss_hot. With HOLD_CYCLES = 5, 500 ns at 10 MHz, it is 0.150 LSB off on the carry bench at ss_hot and 0.067 LSB at tt (row hold_settled, record above). Five cycles leave 200 ns of a RATE 1 step after the close, the least the plan allows, and six would leave 100 ns. A hold of four cycles was not simulated. The ramp deck's windows grew by 0.6 us, since BUSY now falls only at the close, 0.5 us after the last step.

## Power-up

### Output excursions while a supply is below its range
Both start-up benches print `powerup_excursion_v`, the largest VOUT above its final value until the last of VDD, DVDD and VREF reaches 90%. At tt (`signoff sim signoff/coqladder.toml startup --corner tt`) it reads 0.173 V with DVDD first and code 240 in gain 2 loaded. VOUT rises to 2.42 V as VDD passes 2.45 V and then settles to 2.25 V. The gain-2 tap is on and FB sits 22 mV above LADDER, while VOUT stays about 20 mV under VDD. The PMOS input pair has too little headroom below VDD for a 1.125 V input while VDD is that low, so the loop opens and the output stage follows its rail. With VDD first and code 0 held, VOUT pulses to 0.72 V for about 0.5 us as VDD passes 1.7 V, which the figure reads as -1.53 V since the final code is 240. The same pulse appeared with VREF held at 0 V, so it comes from buffer_amp's output stage or bias_ref's start-up, not from the ladder or the shifters. With VREF last the figure reads -0.263 V, since the drive rail keeps the switches off until VREF nears 0.9 V and VOUT then follows the reference up (`signoff sim signoff/coqladder.toml startup_vref --corner tt`).

Both excursions happen only while VDD is below its 2.7 V minimum. A repair at the input pair would cost headroom margin in normal operation, so none was made. The datasheet states that VOUT is not valid until VDD, DVDD and VREF are all within their operating ranges.

### A measure at the last time point
The first VREF-last deck measured the final value at exactly its 30 us stop time, where `meas ... at=` found nothing and every figure that used it failed. It now measures at 29.9 us, and the overshoot figure is clipped at zero where VOUT never rises above its final value, with the raw peak printed as a comment.

## Supply supervisor

### Timestep too small at the supervisor's transitions
The first supervisor stopped ngspice with "timestep too small" in nearly every deck that held it, at a different event each time: the hysteresis snap, the first inverter on a timing capacitor, the logic resolving at a low park rail. The reported node (vn, vref, p0s) was never the cause, and a change anywhere in the netlist moved the failure to another time. Three causes were found and fixed. Nodes of the logic had almost no capacitance, so the fast edges behind a slow input had nothing to integrate; every internal node of the supervisor now carries a 3 fF wire and gate load, as the monitor's new gates do. Inverters of minimum length on slow inputs drew tens of uA of crowbar current from the park rail, whose output resistance at 0.1 uA is hundreds of kOhm, so the rail and every threshold moved with each edge; every slow node now goes through two skewed inverters whose long device (L = 8 um) limits that current under 1 uA. The supervisor bench's bias lines shared their names (vn, vp) with those of the coqladder_analog instance used for the headroom sweep, which ran unpowered during the transient. With these fixes the decks at trtol 7 ran through, but the supervisor bench (no XSPICE device, so ngspice's trtol stays at 7) and the supply-events bench still stopped at some corners. Both set trtol to 1, as ngspice does itself for the decks with the register. The VREF-last deck stopped at ss_cold at xtrtol 7 (20.68 us, as the output switch closes, twice) and is back at trtol 1, and the start-up deck went back from 20 ns to 10 ns steps after a stop at ff_cold during the VDD ramp. Steps of 10 ns forced through the VDD ramps alone (by the corners of a triangle source), with 20 ns elsewhere, stopped at tt at 4.85 us, so the whole run steps at 10 ns. The settling and ramp decks also stopped at ff_cold at xtrtol 7 (6.54 us, both, as the supervisor's code delay ends) and are back at trtol 1. A voltage tolerance of 10 uV instead of 1 uV let them run through there at trtol 7, but then the settling deck stopped at ff_cold at 7.75 us, the supply deck with the bias fault's patch at 6.69 us and the supply-events deck at ss_cold at 28 us, so that option was dropped. The supply-events deck at trtol 1 and 10 ns steps stopped at ss_cold at 9.0 us, as the supervisor released at power-up (CI run of 0021cfc); with steps of at most 5 ns it ran through there, where a charge tolerance of 1e-16 C instead of 1e-14 C had not finished in the time it took. The joint-ramp deck at 10 ns steps stopped at ss_cold at 22.76 us, as the code hold ended, reported at the floor's QF2 (clean-clone CI run of commit 2769ba9), after it had run through there with the buffer's first pull-up control; with steps of at most 5 ns it runs through at every corner. The supply deck stopped at xtrtol 7 with the bias fault's patch applied (5.50 us, in the CI run of 0021cfc), so that the fault went uncaught, and it is back at trtol 1 too. This undoes four cuts of the second CI work order (section Cuts of the second CI work order below); the function deck stopped at ff_cold at xtrtol 2 (10.7 us) and is back at trtol 1 as well.

### Output overshoot when the switch first closed
The first sequence released the park, let BUF settle at the loaded code with the switch open, and then closed the switch on VOUT at 0 V. BUF sagged as it charged the 20 pF and overshot by 0.9 to 3.7 LSB on recovery, in the DVDD-first order (start-up bench, tt and ss_cold). Fix: the supervisor keeps the monitor's HOLD (code 0, gain 1, park) through the track delay, closes the switch on BUF and VOUT both at 0 V, and loads the code about 1 us later (CODE_HOLD). The code then steps as any load does, and the overshoot reads at most 0.03 LSB at every corner.

### Gate stress from the delay resets
At ss_cold with VDD at 3.6 V the start-up bench read 3.335 V on the PMOS of the inverter behind the track delay. The reset NMOS discharged the delay capacitor in about 1 ns and the long inverter's output was kicked 0.33 V below VSS through its gate-drain capacitance. Fix: reset devices of 0.5/2 um (some 10 ns) and a strong device in the skewed inverter on the side that a reset drives. In the monitor, the supervisor's inputs first drove the series PMOS next to the output, and CODE_HOLD's edge kicked RUN 0.2 V above VDRV (3.315 V on the HOLD inverter's NMOS in the supply-events bench at tt). The series PMOS devices were swapped, so the park-rail inputs now sit at VDRV, at the top of each stack.

### Floor level that moved with the bias
The first VDD floor compared a divider tap against one NMOS near its zero-TC density, loaded by a bias-derived current. A DC sweep with the park rail held at 2.4 V put it at 2.22 to 2.41 V with tap 20 of 52. In the supervisor bench the bias current falls with VDD (VN from 1.0 V at 3.3 V to 0.8 V at 2.0 V), and the first tap tried (17) put the floor at 2.63 V at tt. Tap 19 put it at 2.30 to 2.50 V over the four corners (supervisor bench). A bandgap cell has since replaced that floor (next section).

### Floor above the supply's low end with low-corner resistors
At ss devices, 125 C, VDD 2.7 V with bcs passives (crossing ss_hot_bcs) the floor of the section above turned true only at 2.789 V on the supervisor bench's slow rise, so READY stayed low and VOUT parked at 2.7 V (`signoff sim benches/crossings.toml supervisor --corner ss_hot_bcs`, commit c9d1bf4). Its NMOS (MFL) compared tap 19 against VN of the beta multiplier, whose overdrive goes as 1/(mu R): the low resistor corner and slow, hot devices both raise it, and the trip followed 2.74 x VN. The sign-off's slow corners pair ss with wcs resistors, which hid it, and the crossings had been run before the supervisor existed. The case is now two rows at that crossing in signoff/coqladder_crossings.toml (floor on a slow rise below 2.7 V, READY high at 2.7 V).

Fix: a Brokaw bandgap cell replaces MFL. Tap 22 drives the bases of QF1 (4 units of npn13G2v) and QF2 (32 units), whose currents balance where the tap sits at a bandgap voltage set by the ratio of RF4 to RF3 (18 and 4 rhigh units), so neither the resistors' corner nor the bias current enters the level. The cell alone balances at 2.44 to 2.51 V of VDD at the four corners, ss_hot_bcs and ff_hot_lv (DC sweeps of the cell on the divider). Diode loads keep both collectors low-impedance and above the bases; copies of the two collector currents meet at FX, a one-Vth clamp on FX feeds M5F at 50 times its current, and 1/16 of QF1's current injected into RF3 while FLOOR_OK is high gives some 50 mV of hysteresis. The supervisor bench reads the floor at 2.311 to 2.345 V on a slow fall and 2.417 to 2.457 V on a slow rise at the four corners, and 2.432 V on a rise at ss_hot_bcs, where READY is now high at 2.7 V. In the 10 fixed mismatch seeds at ss, 125 C, 2.7 V the rise reads 2.335 to 2.495 V with typical resistors and 2.353 to 2.502 V with bcs ones, 0.2 V under 2.7 V, against 2.603 to 2.664 V for MFL with typical resistors. The supervisor draws 4.53 uA at tt instead of 3.91 uA. These figures come from `signoff sim` of the supervisor bench on commit 68bdc1f. The clean-clone CI run of commit 0a3f14c read the same levels and current, and its run of signoff/coqladder_crossings.toml read 2.432 V with READY high.

Attempts on the way, each on the supervisor bench and decks of the supervisor alone:
- One HBT against eight with mirrors of 2 x 8 um (PMOS) and 1 x 8 um (NMOS) met the rows, but over the fixed seeds at ss, 125 C the floor spread over 2.07 to 2.36 V (sigma 97 mV). The kit draws each HBT's area with a sigma of 10% whatever its size, and the small NMOS copy pair weighed as much again; hence four against 32 units and an NMOS pair of 32 um2.
- A Brokaw comparator with the classic mirror load on QF2's collector and NMOS cascodes stopped with a timestep too small at ss_cold, reported at QF2, whose collector that load lets saturate; the collectors now stay diode-loaded.
- Hysteresis switched by FLOOR_GOOD stopped the bench at tt with a timestep too small as the injection stepped into QF2's emitters. The switch now takes the slow node FLOOR_OK.
- With units of 0.5 x 80 um the cell's currents of some 50 nA could not move FX through the comparator's swing on a 20 mV/us ramp: the floor read 2.11 V on the fall at ss_cold. Units of 0.5 x 40 um double the current.
- The start-up bench at ff_cold_wcs never raised READY in the DVDD-first order: on the 0.36 V/us VDD ramp the floor turned true only at 3.56 V. QF2's 28 extra collector junctions drew about 50 nA more from its diode than QF1's from its own; 28 dummy units (QF3) on QF1's collector balance them. A two-diode clamp on FX (1.2 V) left a 0.6 V swing; one diode and a 50 times larger M5F leave about 0.2 V. On that ramp the floor now turns true at 2.78 V at ff_cold_wcs and 2.74 V at ss_cold (deck of the supervisor alone).
- The joint ramp at ss_cold stopped with a timestep too small at the merged dummies, whose model holds a thermal node on 1 GOhm that floats at zero current. Every floor HBT is now the five-terminal model with its thermal node on VSS; each dissipates under 1 uW.

### Comparator offset
With M5A of 1/1 um the VDD_OK comparator pulled its output down well before its input pair balanced, so the rising level read 2.649 V at ff_cold against 2.600 V from the divider, 1 mV inside the 2.65 V limit. Fix: M5A and M5B sized to carry the pull-up current at the mirror's balance; the rising level now reads 2.623 to 2.627 V over the corners, the rest being the slow ramp's delay.

### Switch opening too late on a brown-out
The supply-events bench read 318 to 340 ns from VDD crossing the falling level to the output switch opening, against 200 ns. 120 ns of it was tap 1 lagging VDD through the units' own capacitance, and 220 ns the comparator's first stage at a 0.25 uA tail. Fix: speed-up capacitors across the divider in its ratio at tap 1, and a 1 uA tail in the VDD_OK comparator.

With a 2 uA tail the bench still read 224 ns at tt and 244 ns at ss_hot (first 340 ns, then 305 and 275 ns at ss_hot over three attempts), and the row stood on signoff/pending. Since the floor became a bandgap cell (section Floor above the supply's low end with low-corner resistors) it reads 133.7 to 182.5 ns at the four corners (`signoff sim` of the supply-events bench on commit 1b431f8). In a deck of the supervisor alone with VDD falling from 2.7 to 2.0 V in 1 us, VDD_OK falls 55 to 60 ns sooner after the crossing than before (tt and ss_hot), with the park rail 60 to 90 mV higher now that the floor draws no standing current from it. The cause was not isolated further.

### A spike that parked
At ss_cold, VDD dropping from 2.7 V to 2.1 V for 40 ns parked VOUT: the fault lasts until the comparator's 50 nA pull-up has lifted its output again, several hundred ns, far longer than the 50 ns filter of the plan. Fix: a 0.1 uA pull-up and a park filter of about 0.3 us. A brown-out still parks within 1 us of the falling level.

### CI over its budget with the supervisor in
The clean-clone CI run of commit 0021cfc took 38 min 53 s and 211 CPU-minutes (user 209.3, sys 1.8), against 150 CPU-minutes and 22 minutes, and 118.6 CPU-minutes before the supervisor. By the run folders' times the start-up deck took 40.8 CPU-minutes (19.9 before), ramp 29.9 (16.4), function 21.8 (14.1), settling 14.7 (9.8), VREF last 12.6 (4.8), and the new supply-events, supervisor and joint-ramp decks 24.4, 10.0 and 9.9; the faults' runs 17.9, of which the supervisor fault's four supervisor runs took about 10. Most of the growth comes from trtol 1 and the shorter steps that the supervisor's transitions needed (above), the rest from the supervisor's 160 devices in every whole-circuit run and from the new decks. The clean-clone run of commit 5fb7847 ended with its machine before its time was read; its coqladder run had passed 71 of 74 rows when last read.

Two causes were found by profiling single runs at tt with ngspice's own counters. The supervisor bench kept an unpowered coqladder_analog in its 170 us transient, for the headroom sweep before it: the transient took 145 s for 7448 time points, and 15 s for the same points without that instance. The headroom sweep is now a deck of its own (benches/buffer_headroom.sp), which benches/merged_run.py runs first and whose figure it gives to the supervisor deck as a parameter; the bench took 26 s instead of 192 s at tt by `signoff sim`, with the same levels, delays and margin. Second, the drawn ladder's extracted netlist holds its 16 switches as 511 fingers, which share their nets in groups of 1 to 128 with one size each, so that every whole-circuit run evaluated 613 HV NMOS devices where 151 are different. benches/merged_run.py merges the devices of a subcircuit that share every net, model and parameter into the first of them with m = N, which is the same circuit. In a mismatch sample, whose kit libraries draw each device's mismatch on its own, it merges nothing, and the linearity and model benches, which run the samples, do not use it; no row of the benches that use it has samples. On the settling deck at ff_cold, 8 us took 42 s instead of 71 s at 2740 and 2725 time points, with VOUT (parked over that stretch) the same to within 0.2 uV, the ladder output and BUF within 0.37 and 0.14 mV while they moved through the start-up, and the largest difference 12 mV on a logic node during an edge, the time points of the two runs falling apart. The settling bench at tt by `signoff sim` gave the same six settling times to 1 ps and the same final values to 0.1 uV, merged and not; tests/test_merged_run.py checks the merge on its own and the kit's drain current of three fingers against one device of m = 3. The settling, ramp, start-up, function, VREF-last, joint-ramp, supply-events and supply benches run through benches/merged_run.py.

Options tried on the settling deck at ff_cold at xtrtol 7, which stops at 6.536 us with a timestep of 1.25e-20 s and no node named, while the track delay's inverter switches: itl4 = 100 stopped at the same time and rshunt = 1e12 at 7.75 us; abstol = 1e-10, gmin = 1e-11, xtrtol = 3 and method = trap each ran past 8 us, and a charge tolerance of 1e-12 C ran past with a sixth of the time points, too loose for the fF nodes of the logic. None was taken up, since each stop moves with any change to the netlist (above) and one run says nothing of the other corners.

The clean-clone CI run of commit 826ddc6, with both cuts, took 37 min 41 s and 242.6 CPU-minutes (user 240.3, sys 2.3) on this session's machine and failed three rows: spike_held at ss_cold and the VREF-last run at ss_cold with VDD at 3.6 V, both from the longer ready delay of that commit (next section), and the joint-ramp run at ss_cold, which stopped with a timestep too small at 24.29 us ("trouble with node vref"). There the code delay was ending: its capacitor's inverter was switching, and CODE_HOLD fell from the park rail, which sits at 1.85 V with VDD at 2.7 V at ss_cold, into the monitor's NOR gate on VDRV at 2.7 V, whose PMOS then sees 0.85 V of gate-source voltage with CODE_HOLD high, near its threshold. That interface is slow and ratioed at the slow, cold corner, and it releases HOLD to every shifter at once; it was not changed in this work order. With the ready delay back, the joint-ramp and supply-events runs at ss_cold and the VREF-last run at ss_cold with VDD at 3.6 V ran through by `signoff sim`. In that CI run the linearity bench, which the supervisor changed only by one device in bias_ref, took 51.5 minutes of run time against 31.2 in the run of 0021cfc and 29.3 in that of f87adcb, and `signoff sim` of its 11 runs at tt with four at a time took 7.47 CPU-minutes against 4.06 in the earlier work order: this machine runs these decks some 1.5 to 1.8 times slower than the one on which the budget's earlier figures were taken (44.9 minutes of linearity run time in the run of de6cc2f below).

The clean-clone CI run of commit 6b1f649, with the ready delay back and the supply-events and ramp rows moved ahead of the supply orders, exited 0 in 36 min 56 s and 243.8 CPU-minutes (user 241.6, sys 2.2): SIGNOFF OPEN for coqladder with the three rows on signoff/pending failed and the rest met, its five faults caught, and SIGNOFF PASS for r2r_core. A second clean-clone run, of commit de6cc2f, which changes only documents and how benches/merged_run.py treats mismatch samples, exited 0 in 31 min 5 s and 200.3 CPU-minutes with the same values.csv for both configurations, so a run's time varies by a fifth on this machine. CI stays over its budget of 150 CPU-minutes and 22 minutes on this machine; the README (section Simulation time) gives each bench's share.

The clean-clone CI run of commit 0a3f14c, with the bandgap floor, the buffer's pull-up control, the settling deck's steps down to the bottom codes and the crossings configuration, exited 0 in 35 min 36 s and 228.2 CPU-minutes (user 225.7, sys 2.5): SIGNOFF OPEN for coqladder with spike_error failed, as signoff/pending lists, and the rest met, its five faults caught, and SIGNOFF PASS for r2r_core and coqladder_crossings. The settling runs took 22.5 CPU-minutes against 16.3 in the run of 6b1f649.

A third cut was tried and dropped. On the settling deck at tt with the merged cells, xtrtol 3 took 9639 time points, 28286 iterations and 142 s against 11686, 33988 and 185 s at trtol 1, with the six settling times within 0.5 ns. With the eight whole-circuit decks at trtol 3 (commit 53d0ddc), its clean-clone CI run stopped in five runs with a timestep too small: the function run at tt (10.27 us), the start-up runs at ff_cold (98.1 us) and ss_cold (6.05 us, trouble with node vref), and the VREF-last (19.82 us) and supply-events (24.01 us) runs at ss_cold, both at node vref. The run was stopped there and the decks are back at trtol 1.

### READY before VREF had finished rising
With VDD and VREF rising together over 20 us, READY rose at 19.9 us at ff_cold while VREF was still rising, with VOUT 1.37 LSB under its final value (startup_joint bench, CI run of commit 5fb7847; 0.021 LSB or less at the other corners). VDD_OK trips at 2.62 V, 73% of the way up a ramp to 3.6 V, which leaves 5.4 us of the ramp, and the track, code and ready delays took about 5.2 us. First attempt: the ready delay's capacitor CT2 from 8 x 8 to 9.5 x 9.5 um, which lengthened the ready delay from 2.41 to 3.16 us at tt and to 3.22 us at ff_cold (supervisor bench). READY then rose at 20.98 us at ff_cold with VOUT 0.010 LSB from its final value (`signoff sim` of startup_joint at ff_cold), and the clean-clone CI run of commit 826ddc6 read 0.010 LSB or less at every corner where the deck ran through. But READY came later everywhere, past the windows of three benches at ss_cold: in the supply-events bench READY rose at 14.06 us, after the VDD spike at 14 us, so spike_held read 0; the VREF-last run with VDD at 3.6 V ended at 30 us before READY rose; and the start-up bench's DVDD-first order raised READY at 107.7 us of its 108. CT2 is back at 8 x 8 um and the row stands on signoff/pending. Widening those windows costs CPU time that CI does not have (section CI over its budget above).


The bandgap floor closed the row. On the joint ramp the floor is the last condition to turn true, and READY now rises with VOUT 0.450 LSB from its final value at ff_cold and 0.0012 to 0.0035 LSB elsewhere (`signoff sim` of the startup_joint bench on commit 1b431f8), inside the 0.5 LSB limit but with little margin at ff_cold. With the joint-ramp deck at steps of at most 5 ns and the buffer's pull-up control in, the clean-clone CI run of commit 0a3f14c read 0.431 LSB at ff_cold and 0.0011 to 0.012 LSB elsewhere.

## Error and noise model

### Buffer gain that a closed loop cannot give
The model bench first formed the buffer's open-loop gain from the input difference at five codes of each range. In 6 of 10 tt samples that difference fell as the output rose, because the offset's change with the common mode outweighs 1/A, and the bench refused the negative gain and stopped. The buffer is now modelled as `offset_v + input_per_output x VOUT`, whose slope may have either sign (`signoff sim signoff/coqladder.toml model --corner tt --samples 10`).

### Device noise totals of OSDI devices
ngspice's per-device noise total of an OSDI device counts its body noise twice, and some component labels repeat. The bench sums each device from its components instead. The model's ladder noise then reads 20.72 uV against 20.34 uV from .noise in gain 1 and 41.43 against 38.5 uV in gain 2 at tt, since the model takes the ladder noise as flat to 1 MHz where the loop already trims it in gain 2.

### Log lines cut by ngspice's notes
ngspice's stderr notes landed inside printed lines and broke the parse. The bench now sends stderr to its own file.

### Offset spread of ten samples
The model yield's run on the netlists of commit 0a3f14c took a buffer offset sigma of 2.00 to 2.19 mV in gain 1 from the 10 mismatch samples at each corner, against 1.23 to 1.41 mV in its run on commit 079b862. At tt one sample (5) reads -4.17 mV and the others -2.64 to +2.21 mV. `signoff sim` of the model bench at tt with 10 samples on commit dafbdd5, before the buffer's pull-up control, read +4.17 mV in sample 6 and -0.76 to +2.00 mV in the others: the same fixed seeds hand different draws to the devices once the netlist holds more of them, and ten draws give a sigma only to within some 25%. Whether the pull-up control adds offset of its own was not isolated. The yield is the same to the digits given (100% at every corner, worst peak INL 0.168 LSB, worst peak DNL 0.319 LSB), since the endpoint fit removes the offset from INL and DNL.

### Threads of the numerical library
Batched solves spread over every core of the busy machine and slowed to a crawl, so the bench, the yield script and the tests set one BLAS thread.

### Noise of the hv switches
The kit's fully-on hv NMOS is known to give negative thermal noise in some cases. A short deck of one rppd strip and one switch finger (benches/noise_check.sp) reads 0.99999 to 1.0 of 4kTR for the strip and 1.0048 to 1.0124 of 4kT/Ron for the switch at the four corners, so the trap does not appear for these devices, and the model still takes each on switch's noise as 4kT/Ron from its measured Ron.

### Noise above the stretch goal at ss_hot
The model reads 120.7 uV from 10 Hz to 1 MHz in gain 2 at ss_hot (96.6 uV at tt), led by the buffer's current sinks XMSO and XMSD and then the input pair. The buffer was not redesigned for this stretch goal, and the miss stays on the pending list.

## Benches

### Operating points of the whole core
With the nine shifters and the monitor in the deck, ngspice's operating point failed gmin and source stepping at every corner and fell back to a transient, which leaves the latches unsettled. A DC sweep through the shifters in quarter-code steps still fell back eight times at ss_hot and took 6 minutes.

Fix: the DC and AC benches drive the switch gates of `coqladder_analog` straight from the drive rail through 1 kOhm, which is exactly the shifters' static output, and the linearity bench sweeps one code node in quarter steps whose bits move linearly between whole codes. Every point then converges without the transient fallback, and a corner takes about 8 s. The linearity measure reads the run's log and refuses the sweep if any point fell back to a transient. The shifters run in every transient bench.

### Transient benches start from rest
The whole circuit with its register has no operating point that ngspice can find, even with the transient fallback. The transient benches therefore ramp VDD, DVDD and the reference from 0 V and start with `uic`, so every run begins with a real power-up.

### Reset synchroniser needs clock edges
The first function run read code 0 for the first two loads, because the reset synchroniser consumed the first two clock edges after release while the clock ran only around loads. Two clock edges now follow each reset release.

### Operating point with the switch's shifters
The first deck of the output switch at the level of coqladder_analog with its own level shifters began with an operating point, which fell back to a transient and took about 4 minutes at tt before the run started. Like the other transient benches, the switch decks now ramp their supplies from rest over 1 us and start with uic.

### One co-simulated register per deck
A start-up deck with two instances of the circuit failed, because the second d_cosim instance found no Icarus model ("mismatched input counts 12/0"). The start-up bench now runs both supply orders in one instance, with a power cycle between them.

### Control vectors named like nodes
In the stability deck a loop variable called `code` read the AC plot's node vector `code` after each analysis and printed zeros. Loop variables in the decks no longer share names with nodes.

### Saving every node of the whole circuit
The first gate-stress measure parsed the netlists itself to build a save list. It now reads every MOS device from ngspice's `listing e` and the node voltages from the raw file. `save all` would add seven internal nodes for every PSP device and take the function run's raw file near 260 MB (estimated), so the decks use `save nointernals`, which keeps every node voltage and branch current in 30 MB. ngspice prints a warning for each `.model` card that `listing` cuts short, and without line-buffered output it can land inside a listing line, so the measure removes that text before reading.

### A loop vector named like a node, again
The first core bench named its ladder output `out` and read it in a loop vector also called `out`, so every point failed with "indexing a scalar". The node is now `ladder`.

### Noise spectra found by plot name
The first spectrum output of the model bench named the plots noise1, noise3 and so on, as a small deck numbers them, but in the model bench's run those vectors were not found and the bench failed. It now selects the plot just before each totals plot (`setplot previous`) and writes `onoise_spectrum` from there.

### A deck row with no supply
The first whole run after the noise check was added ended in an error on both of its rows, since its deck never uses `{vdd}`. Each row now gives the reason (one unit strip and one switch finger, which take no supply), and the next CI run passed them at every corner.

### Simulation time of a CI run
A clean-clone CI run of commit 37e6802 took 220 CPU-minutes, about 110 minutes on a two-core machine before the build and the tests. Most of it went to sweeps that computed four points for every code they read and to transients whose maximum step forced 10 ns steps through idle stretches. We changed how the figures are computed, not the circuit, and compared every figure of both configurations' values.csv with that run: LSB figures within 0.005 LSB, times within 1% or 0.01 us, phase margin within 0.2 degrees, PSRR and noise within 0.2 dB and 1 uV, currents within 0.5 uA or 1%, voltages within 2 mV and the slope ratio within 5e-5.

- The linearity and model sweeps step whole codes instead of quarter codes, with the sparse solver as before. At tt the sweep of the extracted core read the same curve to the last printed digit (1 uV) in 29.5 s instead of 76 s.
- KLU replaced ngspice's default sparse solver in the function, settling, supply, ramp and VREF-last decks. At tt the function, settling, ramp and VREF-last decks gave the same figures to every printed digit, 15 to 35% faster. The supply deck first ran on KLU in the CI run of commit 65c9203, where its figure was unchanged.
- The function deck's maximum step went from 10 ns to 50 ns. Its loads and the supply ramp still set the step, so at tt every figure, vgs_max included, was unchanged (6759 time points instead of 10430).
- The settling deck's maximum step went from 5 ns to 10 ns, and its settling time is now the last crossing of the half-LSB band, interpolated between the time points on either side. Before, it was the last time point outside the band, which reads up to one step early. At tt the six figures moved by at most 0.003 us, and over the four corners of the CI run of commit 65c9203 by at most 0.0092 us (0.2468 to 0.2560 us at ff_cold). Most moved later, as the interpolation expects, and four moved earlier by at most 0.0006 us, since the 10 ns step also changes the waveform slightly.
- The start-up deck kept its 10 us supply ramps, its reset, clock and load edges and the 30 us from power-down to the DVDD-first ramp, and lost 36 us of idle time after the VDD-first start-up and 36 us at the end. It now runs 108 us instead of 180 us. In the CI run of commit 65c9203 every start-up figure was unchanged but the DVDD-first start time, which moved by at most 0.0059 us (0.0872 to 0.0813 us at ss_cold).

### Failures met on the way
- KLU in the linearity sweep took a tt run from 29.5 s to 23 s with the same curve, but it failed in two forms of the sweep over the 44 runs of the four corners and their samples. With one whole-code sweep over both ranges, gain 2 at ss_hot, mismatch sample 5 read 2.6909 V at every code: the jump from gain-1 code 255 to gain-2 code 0 needed gmin stepping, which converged to a second DC solution with VOUT near VDD. With each range swept from its own code 0, the fresh operating point at gain-2 code 0 fell back to a transient at ff_cold, sample 2, which the linearity measure refuses. Half-code steps with KLU were worse: up to 37 gmin-stepping runs in one sweep, where the whole-code sweeps of the four failing samples needed 4 to 7, six fallbacks to a transient and 70 CPU-minutes for the 44 runs. With the sparse solver one whole-code sweep passed all four of those samples, and the sweep keeps it.
- We did not establish whether the second DC solution (VOUT near VDD at gain-2 code 0) is stable in a transient. No transient bench has reached it, and the start-up and range-change loads of the function, settling and ramp decks all land on the right state. It is a question for the power-state work, which will step through these states from every supply order.
- With KLU the start-up deck stopped at ss_cold with VDD at 3.6 V ("Timestep too small" at 4.97 us, trouble with node vref), during the VDD ramp, where the sparse solver had passed. The start-up deck keeps the sparse solver. A 50 ns maximum step in the start-up deck stopped in the same way at tt.
- A 4 us off time between the two supply orders, instead of 20 us, moved the DVDD-first start time at ss_cold from 0.087 to 0.106 us. At the end of the shorter gap VOUT was still at -22 mV and VDRV at 0.43 V from the power-down, so the second start-up began from another state. The gap stays 20 us.
- A 50 ns maximum step in the ramp and VREF-last decks moved ramp.settle_us by 0.01 us and startup_vref.start_us by 0.05 us at tt, since both read the last time point outside a band. Both decks keep 10 ns.

- With xtrtol at 7 the start-up deck stopped at tt ("Timestep too small" at 4.87 us, trouble with node vref), during the VDD-first ramp. With xtrtol at 3 and a 20 ns step it ran at tt, ss_hot and ff_cold but stopped in the same way at ss_cold (6.03 us) and with VDD at 3.6 V at tt (4.60 us) and ss_cold (4.96 us). With xtrtol at 3 and the 10 ns step every run passed, in 967 CPU-seconds for the four runs at tt and ss_cold, against 830 s with trtol 1 and the 20 ns step, which the deck keeps. With trtol 1 the 20 ns step ran at every corner, and at tt, ss_hot and ss_cold with VDD at 3.6 V, where the earlier 50 ns step had stopped at tt. A 30 ns step stopped in the same way at ff_cold and with VDD at 3.6 V at tt, ss_cold and ff_cold (4.47 to 4.94 us). The margin of the 20 ns step to this failure is therefore small, and a change to the start-up deck or the circuit should be tried at every corner and at VDD 3.6 V before it enters CI.
- Other paths of the linearity sweep did not remove its gmin steppings. Half or quarter codes before the failing codes moved the fallback to the half code at 127.5 at tt and to most half codes at ss_cold. A descending sweep took 11316 iterations at tt and 18642 at ss_cold, Gray-code order 13922 and interleaved ranges 62419. maxord made no difference, gmin factors of 100 and 1000 cost more, and `gminsteps=10` fell back to a transient three times. A higher itl2 costs more (63246 iterations at ss_cold with itl2=400). A lower one also limits each gmin step: itl2=15 saved 20% at tt and ss_cold, but at ff_cold sample 6 a gmin stepping failed into a transient operating point, which the linearity measure refuses, so the sweep keeps the default itl2.
- The function deck first ran at xtrtol 7 as well. In the clean-clone CI run of commit 53843b6 its largest gate-source voltage at ss_hot read 2.78355 V against 2.78668 V, 3.1 mV lower and outside the 2 mV tolerance. The peak lies at 10.51 us on the park shifter's sense node, as the second clock after the reset release lets the park go, and the coarser steps of trtol 7 pass it at a lower value, so the earlier figure is the more accurate one. On copies of that run's ss_hot deck, xtrtol 1, 2, 3 and 4 read 2.78668, 2.78614, 2.78489 and 2.78411 V in 133, 120, 108 and 103 s of CPU (four runs at once). The deck now runs at 2. The other corners had read at most 0.77 mV low at 7.
- In the same run the drawn core's own bench failed at every corner, because drawn_core.py now asked every deck for the buffer's node file and the core deck has no buffer. The node file is now an option of drawn_core.py that only the linearity bench gives.
- A 20 ns maximum step in the ramp deck, with xtrtol at 7, took 211 s of CPU at tt, no less than the 206 s at 10 ns, since the running clock's breakpoints set the step through most of the run. The deck keeps 10 ns.
- A 20 ns maximum step in the settling deck, with xtrtol at 7, moved the settling times at tt by up to 0.009 us and a 50 ns step by up to 0.032 us, since the step changes the waveform near the band. The deck keeps 10 ns.

### Buffer nodes against nonphysical DC solutions
The linearity deck writes every buffer_amp node at every point to `buffer_nodes.txt`, and the linearity measure refuses the sweep if any node lies more than 0.5 V outside VSS to VDD, naming the range, code and node. Every source in the deck lies within the rails, so a DC state of the buffer can leave them only by leakage, and the nonphysical solution met with KLU had X at -620 V. No point of the 44 runs of `signoff sim signoff/coqladder.toml linearity --corner tt,ss_hot,ss_cold,ff_cold` was refused. The nodes ranged from 0.239 V (FO, ss_cold sample 3, gain-2 code 255) to 0.493 V below VDD (PK, ss_cold sample 1, gain-2 code 255).

### A linearity point that fell back to a transient
In the clean-clone CI run of commit 2769ba9, with the buffer's pull-up control in, the linearity sweep of ss_cold mismatch sample 6 failed plain Newton, gmin stepping and source stepping at gain-1 code 128, after code 127, and fell back to a transient operating point, which the linearity measure refuses. Cause: the 50 Newton iterations that ngspice allows a DC sweep point (itl2) were too few for the step across the MSB carry with the new second-stage devices, and gmin stepping restarts from zero. Fix: itl2 of 100 in the linearity deck; the 10 samples at ss_cold then ran through by `signoff sim`, and so did all 44 runs in the clean-clone CI runs of commits 0a3f14c and 88a573c.

### Order of the runs
signoff starts the runs of a configuration in the order of the rows that need them, and the specification's rows come first. The order of the [[bench]] tables makes no difference. The ramp deck, whose rows are the project's own, therefore starts after every run of the specification's rows has started. Its rows now head the project's rows, so that it starts before the other project rows' runs.

### Where each deck spent its time at commit 1798c3a
A clean-clone CI run of commit 1798c3a took 160.2 CPU-minutes and 22 min 44 s on eight cores. The figures below come from one `signoff sim` of each bench at tt on that commit, with up to eight runs sharing the cores, and from copies of its run decks with `rusage all` after the analysis.

- Whole-circuit transients (function, settling, ramp, start-up, VREF last, supply). Each deck holds the register in d_cosim, and ngspice prints "Reducing trtol to 1 for xspice 'A' devices": any XSPICE device lowers trtol from 7 to 1 unless the control variable xtrtol says otherwise, so these decks stepped under a truncation-error bound seven times tighter than the analog decks. A `.options trtol` line does not change it, which is why the trtol of 15 or 30 tried on the ramp deck (section Carry rows outside CI) changed nothing. The function run at tt took 7189 time points, 2432 rejected points, 31262 Newton iterations and 164 s.
- Ramp deck, 322 s at tt. Of its 14948 time points about 2100 fall in the 12 us of power-up, about 280 in every microsecond of running clock and 800 to 1600 in every microsecond around a held step. The running clock costs 28 points a period: each 2 ns edge is a pair of PWL breakpoints, and after each the step falls to about 0.2 ns and doubles back up to the 10 ns maximum.
- Start-up deck, 292 s at tt. 10800 of its 13988 time points lie in stretches where the 10 ns maximum step sets the pace (100 points a microsecond): the settled outputs before each final value, the power-down and the 20 us off time.
- Settling and VREF-last decks, 180 s and about 66 s a run at tt. Outside the loads and the reference ramp the 10 ns maximum step sets the pace in both.
- Linearity bench, 28.8 s at tt, 30.5 s at ss_hot, 81.6 s at ss_cold and 37.8 s at ff_cold (nominal runs, user time, two at once). The whole-code sweep spends most of its Newton iterations in dynamic gmin stepping. ngspice's dynamic gmin stepping first sets every node and state to zero, so each point that fails plain Newton from the code below costs a whole operating point, 900 to 1400 iterations. With the sweep paused at every point (`stop after`, `resume` and `rusage totiter` in a copy of the run deck), the points that fell back at tt were the first point and gain-1 and gain-2 codes 4 and 128 (9178 iterations in all). At ss_cold the first point and 16 more fell back, at carries and near the floor of gain 2 (23317 iterations). The other corners and the samples fell back at 4 to 17 points.
- Model bench, 67.5 s of ngspice time at tt and 36.6 s at ss_hot (copies of the run decks, one process on each of two cores). Every cold operating point of the whole core fails its first Newton run and falls back to dynamic gmin stepping, at about 1000 iterations. A tt run spent 25584 Newton iterations, about 1000 for each of its 16 cold operating points (2 for the element values, 10 for the buffer points, and one in each of the 4 noise analyses) and 9340 for the sweep.
- Stability bench, 43.9 s at tt and 5 pF. Its 16 ac analyses each make their own cold operating point, two at every bias, and spent 16314 iterations.
- Saved vectors and listings. The function, start-up and VREF-last decks keep every node (`save nointernals`, about 530 vectors and a 30 MB raw file for the function run) and print a 19 MB device listing for the gate-stress post. The post needs every node, since it judges every device, and reads both in 1.2 s, so these were left as they are. The time that ngspice spends writing the raw file was not measured apart.

### Cuts of the second CI work order
We changed how the figures are computed, not the circuit, and compared every figure of both configurations' values.csv with the CI run of commit 1798c3a (`python3 benches/compare_values.py`, with the tolerance of the earlier work order: LSB figures within 0.005 LSB, times within 1% or 0.01 us, phase margin within 0.2 degrees, PSRR and noise within 0.2 dB and 1 uV, currents within 0.5 uA or 1%, voltages within 2 mV, the slope ratio within 5e-5, the model's residual ratio within 0.01, and flags, counts and the flow's figures as given).

- The settling, ramp, VREF-last and supply decks set `xtrtol=7`, ngspice's own trtol for analog decks, and the function deck sets `xtrtol=2` (below). At xtrtol 7 and tt the function run took 4307 time points and 97.7 s instead of 7189 and 164 s, with the eight settled outputs unchanged to every printed digit and VDRV within 30 uV (two copies of the deck run side by side). The ramp run took 10617 points and 184 s instead of 14948 and 322 s, and its figures moved by at most 0.0002 LSB and 0.0053 us (ramp_settle, which reads the last time point outside the band). The settling run moved by at most 0.0005 us, the VREF-last run kept its start time of 1.245 us and gained only about 10%, since its 10 ns maximum step sets the pace through most of the run, and the supply current read 232.737 uA as before. The same decks at ss_cold, VDD 2.7 and 3.6 V, stayed within the tolerance (`signoff sim signoff/coqladder.toml BENCH --corner ss_cold`).
- The linearity deck sets `noopiter`, which skips the operating-point try of up to 100 iterations before each gmin stepping, and saves only the vectors that the bench reads. A nominal run took 25.4 s instead of 28.8 s at tt and 75.4 s instead of 81.6 s at ss_cold (user time, two at once), and over the 44 runs of the four corners every sweep point stayed within 0.1 uV (0.094 uV at ff_cold, read with `wrdata`). inl_lsb moved by at most 6.1e-5 LSB and dnl_lsb by 1.07e-4 LSB. With `gminfactor=2` as well, as the model and stability decks have it (below), a tt run took 7119 iterations instead of 8835, with the same curve, and over the 44 runs of `signoff sim signoff/coqladder.toml linearity --corner tt,ss_hot,ss_cold,ff_cold` every sweep point stayed within the last printed digit (10 uV) of the earlier sweep files and every figure within the tolerance. The number of gmin steppings did not change (376 against 375 over the 44 runs), only their cost.
- The model bench reads its element and buffer points from DC sweeps instead of 12 cold operating points. ngspice keeps `@n...nr1[r_dc]` and `@n...[gds]` in a sweep when they are saved. At tt the points come from the 512-point sweep, and at the other corners from four short sweeps (`0 192 64`, `16 272 256`, `255 511 256`, `320 448 64`). The jump between codes 255 and 511 falls back to a cold operating point whichever way it is swept. The save list would also drop the noise plots, so it is cleared before the noise analyses.
- The model and stability decks set `noopiter gminfactor=2`. The first Newton run of a cold operating point is discarded anyway, since gmin stepping starts again from zero, and gmin steps of 2 reach the same solution in 377 to 836 iterations where steps of 10 took 892 to 1257. Steps of 1.5, 2.5, 3 and 4, and ngspice's fixed gmin stepping, took more.
- Each noise analysis and each ac analysis still makes its own cold operating point. ngspice skips it (`noopac`) only in a circuit of R, L, C, I, V, E, G, F, H and K cards.
- A model run then took 29.8 s at tt and 17.7 s at ss_hot, and a stability run at tt and 5 pF 31.1 s. Over `signoff sim signoff/coqladder.toml model stability --corner tt,ss_hot --samples 2` and `--corner ss_cold,ff_cold --samples 0`, every model and stability figure held to its printed digits (model.inl_error_lsb within 1e-9 LSB, model.residual_ratio within 1e-7), and the tt sweep files were identical. In the model's element file the unit resistances were unchanged and the other values moved by at most 2.3e-6 relative, except the buffer's input difference per output volt. That slope is itself about 1e-7 to 1e-6 V/V and moved by at most 6.8e-11 V/V (5.5e-4 relative), because LADDER - FB moved by at most 2.1 nV and VOUT by at most 87 nV at the buffer points, below ngspice's 1 uV vntol.
- The start-up deck keeps trtol at 1 and steps at up to 20 ns instead of 10 ns, and its start time is now the last crossing of the half-LSB band, interpolated between the time points on either side, as in the settling deck. At tt, ss_cold and VDD 3.6 V the figures stayed within the tolerance.
- In the clean-clone CI run of commit f87adcb (118.6 CPU-minutes, 17 min 3 s, against 160.2 and 22 min 44 s for 1798c3a), all 506 figures of signoff/coqladder.toml and the 8 of signoff/r2r_core.toml lay within the tolerance of the run of 1798c3a, and the same five faults were caught by the same rows. The largest move against its tolerance was the DVDD-first start time at ss_hot, 0.6799 to 0.6882 us (0.84 of the 0.01 us tolerance): the old figure was the last 10 ns time point outside the band, which reads up to a step early, and the new one the interpolated crossing. ramp_settle moved by up to 0.0053 us at tt, and it now lists one value at ss_hot and ss_cold where it listed two and three, since the three ramps settle in the same time to every printed digit there (0.0598688 us at ss_cold) and signoff lists equal values once. The same figures came from the run of commit 0b108f6, whose rows stood in another order.

## Ladder layout

### Common-centroid order
The 27 strips run left to right at a 3.4 um pitch in this order, where A and B are a leg's two units, T the terminating leg, S a series unit and D a VSS dummy:

D, B1, A5, B3, A4, AT, A0, A2, B6, A7, S2, S4, S6, S7, S5, S3, S1, B7, A6, B2, B0, BT, B4, A3, B5, A1, D

Each leg's two units sit at 13 - d and 13 + d (d = 4 to 12, the MSB innermost), so every 2R leg has zero first-order error for a linear gradient across the strips. The seven series units fill positions 10 to 16 with RSER7 at the centre. Their first-order errors, in ppm of R for each ppm/um of gradient, are 0 (RSER7), -3.4 and +3.4 (RSER6, RSER5), -6.8 and +6.8 (RSER4, RSER3), -10.2 and +10.2 (RSER2, RSER1). A gradient along the strips cancels for every unit, because all strips span the same rows. A nodal sweep of the ladder over all 5040 orders of the series units puts this one within 1% of the best, at a peak INL of 7.9e-5 LSB for each ppm/um of gradient, where a monotonic series order gives 3.9e-4 LSB.

### Metal3 strips shorted three legs
The 1.3 um Metal3 strips that carry the reference switches' leg side shorted L7, L5 and L3, because the end columns of neighbouring switches were only 1.3 um apart. LVS found it. The strips are now 1.0 um wide, and switches of one or two columns get a single plate as wide as the switch.

### Leg 0 at the strap limit
With its single finger, leg 0's path was 3.98 ohm at the process specification's target sheet and via resistances and 5.29 ohm at their maxima, over the 5.2 ohm limit (0.02% of R). The small switches now carry their leg side on a wide Metal3 plate and their far side on an equally wide Metal2 plate, which brought leg 0 to 3.14 ohm at target values and 4.93 ohm at the maxima (layout script's strap report, and a copy of the script run with the maximum values).

### EXTBlock missing from Magic's GDS
Magic writes rppd without EXTBlock (111/0), so LVS saw no resistors. The layout's make step adds it over each resistor's poly, 0.18 um wider, as the kit's PCell draws it, and writes the GDS flat so that the thick-oxide marker and implants form across cell edges.

### Inner node tracks left out of the first strap report
The first strap report covered the VREF and VSS straps and each leg's link. The M and N tracks between units add 2 to 7 ohm in series with each unit end, which the capacitance-only extraction does not carry either, so the extracted rows did not see them. The layout script now also reports every unit end's stub and the track between stubs, and the linearity benches move each unit's end onto its own stub node, so every resistance of the drawn wiring between the rails and the ladder output is simulated. The core bench at tt read 0.0120 LSB before and 0.0087 LSB after (`signoff sim signoff/r2r_core.toml core --corner tt`).

### Layout rules that the kit's deck leaves out
The layout script measures LU.b and the wide-line spacing from its own placement (8.01 um against 20 um, and a least margin of 0.020 um beside a wide line). signoff refuses a command figure that does not come from the netlist, so these two are gated in the layout's make step, which fails when either is broken or missing, and are not rows of the configuration.
