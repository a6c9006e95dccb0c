Design review table
===================

The findings R1 to R14 of *Design review of the indoor pump plan* were raised
against the plan (*Indoor solar charge pump: architecture*) before any design
work. This table keeps, for each finding, what the project does about it and
which test or run shows it. Most parts that the findings touch
are not built yet. Those rows say so, and each such part has a row in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or why there is none
     - Test or run
   * - R1
     - The model proof compares a loss model that has plate losses with
       schematic netlists whose MIM has none, 16 points apart at the binding
       point.
     - First proof fails
     - Prove the sized pump on the netlist that ``signoff extract`` writes; the
       Dickson reference plate-free and with plate capacitors in the deck.
     - None yet. The model proof and the test that refuses a schematic-only
       comparison with plate terms are not built.
   * - R2
     - The Vout budget left out the plate charge carried by the stack, 17 mV
       at VIN 0.40 V.
     - mismatch_yield at risk
     - Plate charge as a load-independent Vout term, 20 mV of design margin on
       each Vout limit, about 110 pF of flying capacitance.
     - The starting sizing has 3 x 37.2 pF (540 units of 206.6 fF at tt). The
       plate term and its hand-calculation test are not built. In the
       extracted array (``signoff run``, 2026-12-21) each bottom plate has
       288 fF to substrate and VSS (0.77 %) and each top plate 22 fF (0.06 %),
       and 1.76 pF of met4 over met3 lies in parallel with each capacitor. A
       lone unit has 1.45 % and 0.61 %.
   * - R3
     - nfet_01v8_lvt leakage per um depends on the width bin, so 7 um fingers
       leak 11.8 nA against the 5 nA row.
     - reverse_leakage fails at ff_60
     - Finger width is a grid variable; nfet fingers stop at 1 um at L 0.15 or
       0.18 um.
     - ``test_nfet_finger_limit_of_one_um`` refuses a 1.5 um finger. The
       per-size characterisation and the leak bench are not built.
   * - R4
     - A pfet_01v8_lvt of 0.55 by 0.9 um or longer aborts ngspice at ff.
     - Voids every ff run
     - ``amapump characterise`` drops every size that fails at a corner.
     - None yet; the characterisation is not built. A probe here simulated
       1.0 x 1.0, 0.84 x 1.0, 0.42 x 1.0 and 1.0 x 0.9 um at ff, ss and tt
       at 60 C without error.
   * - R5
     - One nominal MIM value made R_SSL 14.5 % low at the four extreme corners.
     - vout_ratio3 margin
     - MIM per corner from the kit's model; size at exactly the locked corners.
     - None yet; the per-corner test belongs to the device tables.
   * - R6
     - ``amapump views`` both feeds sign-off and reads its output.
     - CI fails or ships a stale datasheet
     - Symbol, LEF and Verilog-A after tile; datasheet after sign-off.
     - None yet; the views are not built.
   * - R7
     - The five planted faults cost 31 to 33 minutes, past the CI budget.
     - CI time limit
     - The capacitor array and the switch strip are cells of their own in the
       configuration, and their faults run one cell's LVS.
     - ``c1_strap_cut`` fails lvs of the array and ``guard_ring_removed``
       fails lvs of the strip. The logic strip and its fault are not built.
   * - R8
     - A tenth-width S_out can't fail efficiency_ratio3.
     - The fault is never caught
     - Keep the entry on every design and list it as a miss; never widen the
       switch.
     - None yet; the entry stands in ``signoff/pending`` as unbuilt.
   * - R9
     - Long dead-time chains double the control current.
     - Cuts Vout and efficiency margins
     - Dead time from the extracted driver skew plus a few ns.
     - None yet; the logic strip and the load bench are not built.
   * - R10
     - Half of C1 moves vout_ratio3 too little to be caught there.
     - The fault's item would not fail
     - The half-C1 entry fails spec:mismatch_yield.
     - None yet; the entry and the mc bench are not built.
   * - R11
     - EN rising in phase B after a long disable puts nodes at 2.2 V.
     - Devices past 1.95 V
     - EN synchronised; resume in phase A with S_bot one dead time before S_top.
     - None yet; the logic strip and the stress check are not built.
   * - R12
     - A native start-up device blocked by a level detector drains the rail.
     - Rail drains in the dark
     - A start-up pump coupled through a stage that blocks on direction.
     - None yet; the start-up path is not built.
   * - R13
     - EN and RATIO read low at cold start, which the bench hid.
     - Stretch row passes on the bench only
     - Power-good override at ratio 4; the bench ties EN and RATIO to VSS.
     - None yet; the start-up path and the coldstart bench are not built.
   * - R14
     - Ratios pump charge back into VIN below their range, and nothing sizes
       C3 or the ratio-2 and ratio-4 switches.
     - Margins; a datasheet that misleads
     - Each ratio's range in the datasheet; two design points in the optimiser.
     - The optimiser test is not built. The stage probe below gives the
       starting sizing's charging current at both design points.

Cases of the second review
--------------------------

A second reading of the plan and the specification raised five cases, with
nothing simulated. The shortest simulation that shows each one was run where a
built part serves, on the schematic netlists of the array and the switch strip
with ideal phase sources, 150 kHz, 20 ns of dead time and the rail held by a
source (``benches/probes/stage_body.sp``). Each case held for the plan.

1. *The power-good override drains the rail in the dark.* At VIN 0 V, EN low
   and the rail at 0.8 V, the override runs the stage at ratio 4, whose ideal
   output is 0 V. ``benches/probes/dark_override.sp`` (tt, 27 C) draws
   847 nA from the rail, where a disabled pump takes a few nA. The override
   must be allowed only while the input can charge the rail at ratio 4, and
   the leak bench needs a run below the power-good level at VIN 0. Both belong
   to the start-up path, which is not built.
2. *A RATIO change in phase B skips the dead time.* Only EN is synchronised,
   so a new code can reach the decoder in phase B, close S_ser[2] before
   S_bot[3] opens and short VOUT to VSS, or lift C3's top to 2.25 V. Both
   RATIO bits must be latched so that a new code takes effect in phase A,
   and the stress check needs ratio changes at a 1.8 V rail. Not simulated,
   since the logic strip is not built.
3. *S_top and S_in get too little gate drive at ratio 2.* At the ratio-2
   design point their nfets see VOUT - VIN = 0.40 V. At ss and 0 C one
   1 x 0.15 um finger measured about 870 MOhm there, against 42 kOhm at the
   binding point, and ``benches/probes/ratio2_drive.sp`` charges the 1.0 V
   rail with 0.69 nA from VIN 0.60 V, where the ideal stage gives about
   1.1 uA. No width on the grid mends it. The drivers of S_top and S_in must
   lift their on-state gates above VOUT at ratio 2 with every device within
   1.95 V, and the charging current must be checked at both design points at
   ss_0. The same run gives 220 nA at ratio 4 from 0.35 V into 1.2 V, and
   414 nA at the binding point, which a hand figure of 0.15 V over
   2/(C f) = 358 kOhm puts at 419 nA. The drivers are not built.
4. *The main pump has no clock at cold start.* CLK comes from the unpowered
   system, so the override enables a pump whose clock stands still. The main
   pump must run from the start-up oscillator while the override holds, and
   the cold-start bench must tie CLK to VSS too. Not built.
5. *The override lets go below 1.2 V.* It releases at the self-sustaining
   level, about 1.0 V, after which EN low stops the pump. The override needs a
   release level safely above 1.20 V and a re-arm level below the sustaining
   level, and the leak bench must run after release. Not built.
