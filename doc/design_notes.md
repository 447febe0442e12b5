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

### Output cascode at the edge at ss_hot
With the output at 2.4 V at ss_hot, the output-side NMOS cascode had only 48 mV between VDS and VDSAT, because the bias current is about 40% higher when hot and the folding nodes rose to 0.42 V.

Fix: the cascode-bias resistor cut from 70 to 62 kOhm, wider folding sinks (60/4) and cascodes (40/1). The margin is now at least 0.11 V.

### Flicker noise of the folding sinks
Gain-2 output noise from 10 Hz to 1 MHz was 107 uV at tt, mostly flicker and thermal noise of the folding sinks.

Fix: longer sinks (60/4) and a 16/4 PMOS mirror with 0.65 V of headroom brought it to 93 uV at tt. At ss_hot it is still 116 uV against the 100 uV stretch goal, and more pair gm would cost slew margin.

### Start-up pull-up under gate stress
The bias start-up pull-up with its gate on VSS would see 3.6 V of |VGS| at ff_cold. A diode-plus-PMOS stack fixed that but slowed start-up to 10 us at ss_cold. Its gate is now on the core's NMOS gate node (VN), so it turns itself off once the core runs.

## Level shifter and DVDD monitor

### Non-overlap too short at ff_cold
The first break-before-make driver gave 0.84 ns of non-overlap at ff_cold. Slow inverters were added in each sense path.

### Delay nodes kicked beyond the rails
Those slow inverters used L = 3 um devices on a lightly loaded node. The sense inverter's fast edge coupled through their large gate-drain capacitance and kicked the delay node to -0.88 V and +4.0 V, so the function bench read 4.17 V of |VGS| at tt on the next stage's PMOS.

Fix: the delay devices are now L = 1 um and each delay node carries a 0.1 pF MIM capacitor, which both sets the delay and holds the node. Non-overlap is 2.8 ns at tt, 1.8 ns at ff_cold and 5.5 ns at ss_hot, and the function bench reads 3.64 V at tt. The rest is the latch node and the sense node overshooting by about 0.3 V on fast edges, which stays open with the drive-rail clamp.

### Drivers too strong
First-cut drivers gave 1 ns edges, 4.8 mA peaks from VDRV at ff_cold and a 3.2 mA spike from VREF. Halving them gave 3.1 mA and 1.7 mA with the non-overlap unchanged.

### HOLD late on a VDRV ramp
HOLD only asserted at VDRV of about 1.1 V, because the monitor's sense node sat at about 0.4 VDRV while its pull-up chain was in weak inversion. A 40 fF MIM capacitor from VDRV to the sense node now makes HOLD follow the ramp from about 0.7 V. Below that the shifters have no state, and the start-up bench reads up to 8.4 mA from the reference at tt while VDD ramps with DVDD absent.

### Monitor re-hold point too low at the fast, hot, low-supply crossing
The re-hold point was 0.597 V at ff, 125 C, 2.7 V. A narrower sense NMOS and six pull-up devices instead of four moved it to 0.631 V.

## Benches

### Operating points of the whole core
With the nine shifters and the monitor in the deck, ngspice's operating point failed gmin and source stepping at every corner and fell back to a transient, which leaves the latches unsettled. A DC sweep through the shifters in quarter-code steps still fell back eight times at ss_hot and took 6 minutes.

Fix: the DC and AC benches drive the switch gates of `coqladder_analog` straight from the drive rail through 1 kOhm, which is exactly the shifters' static output, and the linearity bench sweeps one code node in quarter steps whose bits move linearly between whole codes. Every point then converges without the transient fallback, and a corner takes about 8 s. The linearity measure reads the run's log and refuses the sweep if any point fell back to a transient. The shifters run in every transient bench.

### Transient benches start from rest
The whole circuit with its register has no operating point that ngspice can find, even with the transient fallback. The transient benches therefore ramp VDD, DVDD and the reference from 0 V and start with `uic`, so every run begins with a real power-up.

### Reset synchroniser needs clock edges
The first function run read code 0 for the first two loads, because the reset synchroniser consumed the first two clock edges after release while the clock ran only around loads. Two clock edges now follow each reset release.

### One co-simulated register per deck
A start-up deck with two instances of the circuit failed, because the second d_cosim instance found no Icarus model ("mismatched input counts 12/0"). The start-up bench now runs both supply orders in one instance, with a power cycle between them.

### Control vectors named like nodes
In the stability deck a loop variable called `code` read the AC plot's node vector `code` after each analysis and printed zeros. Loop variables in the decks no longer share names with nodes.
