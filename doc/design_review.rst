Design review
=============

The plan was reviewed before the design started, by reading and hand
calculation against the specification alone. No circuit was simulated for the
review. Each finding below was checked against the kit's device data and the
plan was fixed before any schematic was drawn. No limit was eased.

A second set of cases came later from another reading of the plan. They are
kept in the second table with what became of each.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The PMOS pair cannot drive a common-source NMOS at code 16, gain 1
       (75 mV). The pair's common source sits near 0.6 V while the output NMOS
       needs about 0.8 V of gate drive, so VOUT floors near 0.25 V and codes
       16 to about 53 read the floor.
     - blocking
     - The pair is folded into NMOS cascodes with folding nodes near 0.25 V,
       and the output NMOS runs near gm/Id 15 with at least 2 mS.
     - rows inl, dnl and monotonic at every corner and in the mismatch runs,
       on the extracted core; ``dc_gain_db`` at code 16 in the stability
       bench (``signoff run signoff/coqladder.toml`` in CI)
   * - R2. Phase margin at 50 pF falls to about 54 degrees at ff_cold with
       gm2 = 1 mS and Cc = 20 pF.
     - serious
     - gm2 of at least 2 mS, an rppd nulling resistor that tracks 1/gm2, and
       the margin budgeted at ff_cold.
     - phase_margin row at 5 and 50 pF, every corner, codes 16 and 255, both
       ranges, with the tap-select divider (CI run)
   * - R3. Output headroom at code 255, gain 2 (2.39 V out of 2.7 V) was
       checked at ss_cold, where overdrives are smallest. At ss_hot the
       output clips near 2.1 V and the slope ratio falls to 1.74.
     - serious
     - Load and tail saturation voltage at most 0.12 V at tt, with the check
       made at ss_hot and at the fast, hot, low-supply crossing.
     - linearity and slope_ratio rows at ss_hot (CI run); the linearity bench
       at the fast, hot, 2.7 V crossing
       (``signoff sim benches/crossings.toml linearity --corner ff_hot_lv``)
   * - R4. At 3.6 V every conducting ground-side switch, the range switches
       and the shifters' cross-coupled devices see 3.6 V of gate-source
       voltage, above the 3.3 V that the process specification allows on hv
       devices (sections 2.4 and 2.5).
     - serious
     - drv_clamp regulates the drive rail to 3.1 V (see C1), and every
       device whose gate sees the drive rail is drawn at L of at least
       0.6 um (NMOS) or 0.5 um (PMOS).
     - rows function_gate_stress and startup_gate_stress (``vgs_max`` of
       every device, every corner, with their 3.6 V points at ss_cold) and
       the function_vdrv and startup_vdrv rows (CI run)
   * - R5. With VDD up and DVDD absent the shifters have no state, both
       switches of a leg can conduct and draw 60 to 90 mA from VREF. The same
       overlap occurs for about 1 ns at every code change.
     - serious
     - dvdd_monitor holds every shifter at code 0 and gain 1 until DVDD is
       valid, and each leg is driven from one shifter through a
       break-before-make driver.
     - startup row in both supply orders, and row startup_vref_current on
       ``vref_peak_ma``, the VREF current averaged over 100 ns, at every
       corner (CI run)
   * - R6. Mismatch was run at tt only, while every row must hold at every
       corner.
     - serious
     - The four mismatch rows run 10 samples at each of the four corners,
       about 95 runs in all.
     - inl_mismatch, dnl_mismatch, monotonic_mismatch and
       slope_ratio_mismatch rows
   * - R7. Capacitance-only extraction never sees wiring resistance. A 1 um
       Metal1 jumper across 80 um of the array is about 11 ohms, twice the
       wiring budget.
     - serious
     - Straps on Metal2 or above, at least 2 um wide, and the layout script
       reports every leg's strap resistance for the model.
     - linearity, slope-ratio and mismatch rows on the extracted core with
       the layout script's strap and track network inserted, and row
       strap_path of ``signoff run signoff/r2r_core.toml`` (CI run). The
       model takes the same report with the model
   * - R8. The mismatch figures of 0.15 and 0.29 LSB at 3 sigma hold for a
       unit sigma of 0.083%, not 0.1%.
     - minor
     - The design rule is a unit sigma of 0.083%, which the 2 um by 200 um
       rppd unit gives.
     - mismatch rows
   * - R9. Settling and PSRR budgets held only at tt and in gain 1. In gain 2
       the loop gain at 10 kHz is 40 dB, not 46 dB.
     - minor
     - Both budgets restated at the worst corner and for each range.
     - settling row (both ranges, every corner) and the psrr stretch row
   * - R10. Steps down to codes 0 to 2 took 2.1 to 2.9 us: MNO in deep
       triode against MPO's 150 uA.
     - serious
     - A replica of MNO cuts MPO's current once MNO sinks near VSS.
     - settling_bottom_codes at every corner (CI run)

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1. A load that changes RANGE during a DVS ramp either doubles VOUT on
       the live load (0.6 V to 1.2 V) or sags it to 0.3 V, depending on when
       RANGE is applied.
     - serious
     - Code and range are applied together on one clock edge. With RATE 0
       that is the load's edge. With RATE above 0 the ramp swaps them at a
       code that both ranges share, where the ideal output does not move
       (see D4).
     - row logic_bench (the applied pair on every clock), ramp rows on the
       whole circuit (CI run)
   * - 2. The shifters are never run with low DVDD and high VDD, their
       weakest case (1.08 V against 3.6 V, slow devices, -40 C).
     - serious
     - The shifter's input NMOS are sized for that case (about 160 uA
       against 30 uA of pull-up), and the case is a row of the project's own
       configuration.
     - row function_low_dvdd (ss_cold with VDD at 3.6 V); the shifter block
       bench at the same point
   * - 3. A DVS ramp of one LSB per 100 ns tick needs about 6.4 us for a
       64-code step, against the 2 us settling limit.
     - serious
     - RATE 0, the reset default, applies the loaded code at once, and a
       ramp steps every 8 x RATE clocks (0.8 us at RATE 1 and 10 MHz). The
       settling row is timed from the load's clock edge with RATE 0, and
       the ramp rows bound the settling after BUSY falls.
     - settling row; rows ramp_settle and ramp_track (CI run)
   * - 4. The start-up row passes with a bias that never starts, because
       reset and the monitor both leave VOUT at 0 V.
     - serious
     - The start-up bench loads code 240 in gain 2 as soon as DVDD is valid
       in both supply orders, and prints no start time when the final output
       is more than 1 LSB from ideal, so the row fails.
     - startup row
   * - 5. A step from code 0 starts with the output NMOS gate saturated high,
       and slewing it back takes about 1.2 us before the output moves.
     - serious
     - The buffer clamps that gate at 1.3 to 1.6 V, and the settling bench
       includes the step from code 0 to 64 in both ranges.
     - settling row
   * - 6. Capacitance-only extraction leaves wiring resistance out of the
       extracted linearity rows.
     - serious
     - The layout script reports the strap network (each shared VREF and VSS
       segment, each leg's link, each unit end's stub and node track), and
       the linearity benches insert it into the extracted netlist.
     - linearity rows and their mismatch runs in coqladder.toml, rows
       core_inl and strap_path in r2r_core.toml (CI run)

Findings on the clamp and layout work
-------------------------------------

A second review read the changed plan and the work order for the drive-rail
clamp and the drawn core, with the landed netlists, and checked each case by
hand from the kit's model cards. Nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1. A clamp set point equal to the 3.3 V gate rating puts exactly 3.3 V
       on every device whose gate or source sits on VDRV, so any spread above
       nominal fails the gate-stress row at tt and ff_cold.
     - serious
     - drv_clamp regulates VDRV to 3.1 V, within 3.0 to 3.2 V at every
       corner with VDD of 3.3 V or more, with decoupling sized for the
       gate charge of the code 0 to 255 load.
     - rows on ``vdrv_max``, ``vdrv_min`` and ``vgs_max`` of the function
       and start-up benches; the function sequence includes the 0 to 255
       load (CI run)
   * - C2. A 1 mA bound on the peak VREF current catches normal switching,
       since a code load moves about 2 pC through the reference-side
       switches in a 2 ns edge (1 to 2 mA at the peak with no overlap).
     - serious
     - The bound applies to the VREF current averaged over 100 ns, which
       reads tens of microamperes for an edge and still catches a
       shoot-through that lasts microseconds.
     - row startup_vref_current on ``vref_peak_ma``, both supply orders,
       every corner (CI run)
   * - C3. With capacitance-only extraction, the wiring resistance reaches
       only the model, and 100 um of shared 2 um Metal2 strap uses the whole
       5.2 ohm budget of a leg.
     - serious
     - The layout script reports the strap network, and the linearity and
       slope-ratio rows simulate the extracted core with it inserted.
     - linearity rows with their mismatch runs (coqladder.toml) and rows
       core_inl and strap_path (r2r_core.toml), CI run
   * - C4. The switch bench probes the MSB leg's midpoint, which keeps its
       name in an extracted netlist only if it is labelled.
     - serious
     - The leg, midpoint and series nodes (L0 to L7, M0 to M7, N0 to N6, LT,
       MT) are labelled in the top cell.
     - row switch_resistance on the extracted core at ss_hot (CI run)

Findings on the ramp, model and datasheet work
----------------------------------------------

A third review read the work order for the DVS ramp, the error and noise
model and the datasheet, with the landed netlists and benches. Its cases were
checked by reading and from the CI run of the landed design. The covering
runs are those of the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1. The ramp and VREF-last decks as first sketched ran 80 and 100 us,
       and the model bench swept every corner, which would take CI past its
       30 minute budget.
     - serious
     - The ramp deck runs 40.6 us and the VREF-last deck 30 us, at the four
       corners. The model bench sweeps the codes at tt only (the nominal run
       and 10 mismatch samples) and runs .noise and the element
       measurements elsewhere.
     - deck lengths in benches/ramp.sp and benches/startup_vref.sp, and
       the CI time in the README
   * - D2. A model that ignores mismatch passes model_agreement, since the
       transistors read at most 0.1 LSB of INL.
     - serious
     - The model bench also prints model.residual_ratio, the rms INL error
       of the model against the same error of the equal-unit model, in
       every mismatch sample.
     - row model_residual in 10 fixed-seed samples at tt, and
       tests/test_model.py (CI run)
   * - D3. A fault in r2r_core's schematic moves nothing in coqladder.toml,
       where the core is simulated from its extracted layout.
     - moderate
     - The circuit fault that moves a model figure is planted in bias_ref,
       which stays a schematic there.
     - fault entry on tests/faults/bias_ref_half_resistor.patch, row
       supply_current (CI run)
   * - D4. A range change applied in one step moves VOUT by up to 1.2 V
       whatever RATE says.
     - serious
     - With RATE above 0 the ramp first steps to the nearest code that both
       ranges share (gain-1 code 2k, gain-2 code k) and swaps code and range
       on one edge, where the ideal output does not move.
     - row logic_bench (the one-LSB invariant on every clock) and row
       ramp_monotonic (CI run)
   * - D5. The power-up conditions left out VREF, so nothing showed what
       VOUT does when the reference comes last.
     - serious
     - A start-up deck with VREF last, and an excursion figure in both
       start-up decks. The datasheet gives the power-up order and states
       that the output is not valid until VDD, DVDD and VREF are all within
       their operating ranges.
     - rows startup_vref and startup_vref_overshoot at every corner, the
       figure powerup_excursion_v of the startup and startup_vref benches
       (CI run)

Findings on the deglitcher work
-------------------------------

A fourth review read the changed plan and the work order for the output switch,
its hold and the park, with the landed netlists, decks and RTL, and worked each
case by hand from the netlists and the kit's model cards. Nothing was simulated
for the review. The plan and the work order were fixed before the work began.
The covering runs are those of the CI run that the README names, but for the
carry rows, which run by ``make carry``.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1. A hold that counts CLK edges never ends in the function, settling
       and start-up decks, which give one edge per load: the function deck
       would read 0 V where gain-1 code 255 gives 1.195 V.
     - serious
     - The hold acts only on ramp steps (RATE above 0), which count CLK
       anyway. A RATE 0 load applies at once with the switch closed and ends
       any hold, and the park releases with the reset synchroniser.
     - rows function, settling and the start-up rows, unchanged, and row
       logic_bench, whose bench checks the hold on every clock (CI run)
   * - E2. With VREF absent VDRV is near 0 V, so the gate's PMOS conducts
       while BUF pulses to 0.72 V with VDD near 2 V, and the park device is
       off.
     - serious
     - No park is claimed without a valid drive rail: VOUT follows BUF as
       before, the case is printed, and the supervisor of the power-state
       work order acts from VDD.
     - figure powerup_excursion_v of the startup_vref bench (CI run); the
       datasheet's power-up section. The CI run of commit f87adcb shows
       that this pulse (0.70 to 0.81 V on BUF over the corners) stays off
       VOUT, at most 1.6 mV, since the PMOS, whose gate is at VSS, has
       only that much gate drive, near its threshold; a larger excursion of
       BUF would pass.
   * - E3. In the DVDD-first order the register is released and loaded
       before VDD ramps, and BUF peaks at 2.42 V as VDD passes 2.45 V;
       nothing in dac_ctrl knows VDD.
     - serious
     - The park acts in reset and while DVDD is absent only. The DVDD-first
       excursion stays printed, and the supervisor's level comes with the
       power-state work order.
     - figure powerup_excursion_v of the startup bench, and its comment
       line on VOUT in the DVDD-first order up to the park's release (CI run)
   * - E4. powerup_excursion_v measures VOUT above its final value, so the
       landed design without a park already passed in the VDD-first order
       (-1.53 V, with VOUT pulsing to 0.72 V).
     - serious
     - A row on the largest VOUT above VSS from power-up until the park
       releases, at most 4.7 mV, in the VDD-first order.
     - row parked_output on ``startup.parked_v``, every corner (CI run)
   * - E5. A held large step re-slews the whole step after the close: 300 uA
       asked through 2 kOhm for 0.6 V against about 150 uA from the output
       stage.
     - serious
     - RATE 0 loads are not held (E1); a one-LSB ramp step lands within
       about 0.15 LSB at the close.
     - rows settling and ramp_settle, every corner (CI run)
   * - E6. The pedestal was to be printed only mid-range, while at gain-1
       code 0 only the NMOS and at gain-2 code 255 only the PMOS holds
       channel charge.
     - minor
     - The carry bench walks gain-1 codes 16 to 0 and steps at gain-2 code
       255 on 5 pF, besides both carries in both ranges.
     - rows carry_small_load and carry_pedestal at tt and ss_hot, run by
       ``make carry`` outside CI for its time (record in doc/design_notes.md,
       section Output switch)
   * - E7. A hold set from the gain-1 carry leaves BUF about 0.5 LSB off in
       gain 2, where the closed-loop bandwidth halves.
     - minor
     - The hold comes from the gain-2 carry from 128 to 127 at ss_hot, where
       BUF must be within 0.25 LSB of its new value at the close.
     - row hold_settled at ss_hot, run by ``make carry`` (record in
       doc/design_notes.md, section Output switch)

Crossings outside CI
--------------------

The corners of the configuration pair slow devices with low supply and fast
devices with high supply. The crossings below were run outside CI from
benches/crossings.toml, which includes the project's configuration and adds
corners. Each figure comes from
``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``,
with r2r_core extracted and the other blocks from their schematics. The
linearity, switches and stability figures are from runs before the supply
supervisor existed. The supervisor, function and start-up figures are from
runs of commit 68bdc1f, with the supervisor in.

The crossings are ss_cold_hv (ss devices, -40 C, VDD 3.6 V, DVDD 1.08 V,
wcs passives), ff_hot_lv (ff devices, 125 C, VDD 2.7 V, DVDD 1.32 V, bcs
passives), ss_hot_bcs (ss devices at 125 C and 2.7 V with bcs resistors and
capacitors) and ff_cold_wcs (ff devices at -40 C and 3.6 V with wcs resistors
and capacitors).

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Bench and figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_bcs
     - ff_cold_wcs
   * - linearity, peak INL (LSB, worse range)
     - 0.0066
     - 0.0154
     - 0.0283
     - 0.0069
   * - linearity, peak DNL (LSB, worse range)
     - 0.0065
     - 0.0080
     - 0.0123
     - 0.0067
   * - linearity, monotonic
     - 1
     - 1
     - 1
     - 1
   * - linearity, slope ratio
     - 1.99999
     - 2.00001
     - 2.00001
     - 1.99999
   * - switches, MSB on-resistance (% of R)
     - 0.038
     - 0.089
     - 0.118
     - 0.033
   * - stability, least phase margin (deg)
     - 66.6
     - 62.4
     - 63.2
     - 65.9
   * - stability, loop gain at 10 Hz, code 16 (dB)
     - 87.0
     - 68.5
     - 71.6
     - 87.5
   * - supervisor, VDD floor on a slow fall and rise (V)
     - 2.312 and 2.440
     - 2.363 and 2.460
     - 2.341 and 2.432
     - 2.324 and 2.463
   * - supervisor, READY at the corner's supply (1 when high)
     - 1
     - 1
     - 1
     - 1
   * - supervisor, rising level (V)
     - 2.618
     - 2.616
     - 2.615
     - 2.619
   * - function, largest error over the sequence (LSB)
     - 0.051
     - 0.053
     - 0.061
     - 0.062
   * - function, largest \|VGS\| of any device (V)
     - 3.188
     - 2.846
     - 2.798
     - 3.222
   * - function, VDRV lowest and highest after power-up (V)
     - 3.043 to 3.108
     - 2.651 to 2.698
     - 2.652 to 2.697
     - 3.035 to 3.109
   * - startup, start time, VDD first and DVDD first (us)
     - 6.26 and 5.88
     - 5.11 and 3.89
     - 5.14 and 3.65
     - 6.24 and 6.66
   * - startup, VREF current averaged over 100 ns (mA)
     - 0.035
     - 0.034
     - 0.031
     - 0.039
   * - startup, largest \|VGS\| of any device (V)
     - 3.181
     - 2.846
     - 2.798
     - 3.220

One crossing needed a repair. At ss_hot_bcs the supervisor's first floor turned
true only at 2.789 V, so READY stayed low at 2.7 V and VOUT parked (finding S6
below); the case is now a pair of rows in signoff/coqladder_crossings.toml,
which CI runs. Every other figure meets its row. The function and start-up runs
also covered ff_hot_lv and ss_hot_bcs with VDD lifted to 3.6 V (fast devices,
125 C, 3.6 V), which no crossing above names. There the largest gate-source
voltage is 3.269 V in the function bench and 3.271 V in the start-up bench,
the least margin to the 3.3 V rating seen anywhere, and VDRV stays within
3.052 to 3.146 V. The function error reads 0.058 LSB and the averaged VREF
current 0.042 mA (``signoff sim benches/crossings.toml function --corner
ff_hot_lv`` and the same for startup, whose 3.6 V points come from the
configuration's rows at VDD 3.6 V). In the 10 fixed mismatch seeds at ss
devices, 125 C and 2.7 V the floor turns true on the slow rise at 2.335 to
2.495 V with typical passives (crossing ss_hot_typ) and 2.353 to 2.502 V with
bcs passives, with READY high at 2.7 V in every seed
(``signoff sim benches/crossings.toml supervisor --corner ss_hot_bcs --samples 10``).

Findings on the power states
----------------------------

The plan's power-state section and then the supervisor and power-down work
orders were read against the landed design before any of it was drawn. Two of
the first reading's premises were measured on the landed design (a DC sweep of
VDD at gain-2 code 255 and a VDD dip to 2.0 V with code 240 loaded). The
second reading hunted faults between the two work orders. P1, P4 and S5 belong
to the power-down work order that follows the supervisor and are open until
it lands.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1. With the core stopped at VDD 3.6 V, bias_ref's start-up PMOS MS1
       (gate on VN, near 0 V) sees 3.6 V of gate-source voltage and draws
       about 1.5 uA, or restarts the core through MS3.
     - serious
     - The start-up branch is cut or fed from the park rail in power-down,
       with its leakage counted in the 1 uA.
     - next work order (power-down): the gate-stress row through power-down
       at 3.6 V and powerdown_current
   * - P2. A filtered supervisor acts after BUF has left its code on a fast
       VDD fall.
     - serious
     - The unfiltered fault opens the switch at once through the track
       shifter's own hold (TRIP). The park and READY act on the filtered
       fault, the switch closes only after a bias-timed delay, and the falling
       level stays at least 0.05 V above BUF's lowest VDD.
     - brownout_open, brownout_overshoot and supervisor_level_margin at
       every corner (CI run)
   * - P3. Ratio comparators never check VDD itself: with a reference powered
       from the same rail both ratios hold at any small VDD.
     - serious
     - A VDD floor that needs no VREF (a Brokaw bandgap cell on a divider
       tap, 2.1 to 2.6 V) joins the fault, and a joint ramp of VDD and VREF
       joins the supply orders. READY's promise is restated: a sagging
       reference moves the ratiometric output down in proportion.
     - supervisor_floor at every corner; the joint-ramp rows of the
       startup_joint bench (CI run)
   * - P4. EN has no state with DVDD absent: the shifter has none, and
       dvdd_monitor runs from VDRV, which is off in power-down.
     - serious
     - A fail-safe receiver on the park rail and a weak pull-down on EN.
     - next work order (power-down): powerdown_current with DVDD absent
   * - P5. One merged start-up deck with every power event breaks the CI
       budget.
     - serious
     - The levels and current come from a short deck of the supervisor
       alone, with BUF's headroom swept in a deck of its own; the supply
       events run in their own whole-circuit deck; the joint ramp has its
       own deck. Each deck was timed at tt before it entered CI. The
       whole-circuit decks run with the ladder's parallel switch fingers
       merged.
     - open: CI's recorded CPU and wall time are over the budget (README,
       Simulation time)
   * - S1. The supervisor's park was a second driver on a node that a
       shifter drives (PARK_ON, held low by the park shifter while VDRV
       lingers).
     - serious
     - No shifter-driven node has a second driver. While VDRV is up the
       supervisor acts through the monitor's HOLD (code 0, gain 1, park).
       A second park device on VOUT and a pull-down on BUF have their gates
       on the park rail alone, and the buffer's reference current is cut
       by an NMOS in bias_ref.
     - vref_loss_parked at every corner; parked_output in power-down in the
       next work order
   * - S2. Holding VOUT at 4.7 mV until READY contradicts a sequence that
       raises READY only after VOUT has reached its code.
     - serious
     - Parked until the output switch first closes; from then on never
       above its final value by 0.5 LSB, and within 0.5 LSB at READY's rise.
     - startup_supervised_parked, startup_overshoot, startup_ready_error and
       the same rows of the VREF-last and joint-ramp decks (CI run)
   * - S3. A READY synchronised in dac_ctrl never rises without a CLK edge
       after the load.
     - serious
     - The supervisor's ready leaves coqladder_core at DVDD level and dac_ctrl
       ANDs it combinationally with the synchronised reset.
     - logic_bench (clock stopped both ways) and the reset test
   * - S4. The fast hold could act only through the shared HOLD, which loads
       code 0 and parks: a supply spike would collapse the reference.
     - serious
     - TRIP acts on the track shifter alone. The code hold and READY's reset
       follow only the filtered fault.
     - spike_held at every corner (CI run); the spike's error row is open,
       see signoff/pending
   * - S5. Power-down leakage was checked only at the least leaky corner.
     - serious
     - powerdown_current also runs at the fast process, 125 C, VDD 3.6 V.
     - next work order (power-down)
   * - S6. The floor's NMOS against the bias current rose to 2.79 V at ss,
       125 C, 2.7 V with bcs resistors: READY stayed low.
     - serious
     - A Brokaw bandgap floor, set by unit ratios alone.
     - floor_rise_low_passives and ready_low_passives
       (signoff/coqladder_crossings.toml, CI run)

Minor findings, all taken into the plan: READY rose before VOUT had re-slewed
(READY now waits a further bias-timed delay after the code is loaded); a
pull-up on the buffer's first stage would fight its gate clamp (a separate
pull-down holds BUF); a DC sweep cannot give a hysteretic level (the levels
come from slow ramps of the supervisor alone); a park-rail gate cannot turn off
a PMOS whose source is on VDD (blocks are cut by NMOS devices in their
reference currents); the time from VDD crossing the falling level to the switch
opening is a row (brownout_open); the brown-out deck prints VDRV and gate
stress with the dip back at 3.6 V at ff_cold; the supervisor's CI share is the
sum of its runs' CPU on one machine. The drive rail's soft start on recovery
and in power-down is left to the power-down work order: the dip rows read VDRV
at most 3.2 V without one.

A finding of the supervisor's work order after its CI runs, open: at ss_cold
with VDD at 2.7 V the park rail sits at 1.85 V, so CODE_HOLD and TRIP reach the
monitor's NOR gates on VDRV (2.7 V) with 0.85 V of gate-source voltage left on
their PMOS devices when high, near threshold. The gates are ratioed there, and
CODE_HOLD releases HOLD to every shifter at once through them; a joint-ramp run
at that corner in the CI run of commit 826ddc6 stopped with a timestep too small at this edge (design notes,
section CI over its budget with the supervisor in). A level shift of both
signals to VDRV with regenerative edges is the fix considered; it is not built.
