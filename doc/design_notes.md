# Design notes

Design failures met while building coqladder, each with its cause and fix.

## Switch sizing against the body effect

The first sizing rule (reference-side NMOS 1.8 times the ground side) left the two sides 3.2 to 1 apart at ss_hot. The reference-side switch has its source at 1.2 V, so it has only 1.5 V of gate drive at 2.7 V and a threshold raised by the body effect. A bench of single hv NMOS devices at L = 0.6 um gave 3228 ohm um (ground side) and 10397 ohm um (reference side) at ss_hot, and 1284 and 1889 ohm um at ff_cold.

Fix: reference fingers of 2.8 um against ground fingers of 1.2 um (2.33 times). The MSB then has 29 ohm and 21 ohm at ss_hot (0.11% and 0.08% of R), and the side imbalance moves the MSB weight by about 0.03 LSB.
