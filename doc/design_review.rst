Design review table
===================

*Design review of the indoor pump plan* raised findings R1 to R14 against the
plan (*Indoor solar charge pump: architecture*) before any design work, and
R15 to R23 in its later reviews. These tables keep, for each finding, what the
project does about it and which test or run shows it. Many parts that the
findings touch are not built yet. Those rows say so, and each such part has a
row in ``signoff/pending``.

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
     - ``amapump size`` carries the plate charge through the charge-flow
       injection responses as a load-independent drop and as input charge.
       ``test_plate_drop_and_loss_against_a_hand_calculation`` gives the
       review's 16.8 mV at VIN 0.40 V by hand, and a time-stepping run in
       ``tests/test_chargeflow.py`` agrees within 1.6 %. The plate wiring
       of each flying capacitor is now read from the extracted pump into
       the control table (0.77 to 0.90 % on the bottoms, 0.09 to 0.16 % on
       the tops), and the model counts the mean output of the load bench
       with its 20 pF storage capacitor (``doc/sizing.md``). With the drawn
       control charge no sizing within the area holds 20 mV over the
       mismatch row at every corner; the committed one holds 18 mV at
       tt_27, where sign-off samples the row (``size:mismatch_margin``),
       and the mc bench at ss_0 misses the row by 1.2 mV
       (``crossing:mismatch_yield:ss_0``, ``doc/crossings.md``).
       ``make bench-compare`` holds the predicted Vout within 10 mV and
       the efficiency within 2 points of the load bench at every locked
       corner at 100 nA and 10 nA (``doc/pump.md``). The model proof is
       not built.
   * - R3
     - nfet_01v8_lvt leakage per um depends on the width bin, so 7 um fingers
       leak 11.8 nA against the 5 nA row.
     - reverse_leakage fails at ff_60
     - Finger width is a grid variable; nfet fingers stop at 1 um at L 0.15 or
       0.18 um.
     - ``test_nfet_finger_limit_of_one_um`` refuses a 1.5 um finger.
       ``amapump characterise`` writes a table per finger size;
       ``test_nfet_leakage_per_um_depends_on_width`` reads it (52.9 pA/um at
       0.42 um and 55.7 pA/um at 1.0 um, ff_60, 1.2 V, the 2026-12-21 run).
       The widths of the grid differ little, so the finding's 3 and 7 um
       bins stay off the grid. The leak bench on the extracted pump gives
       0.428 nA at ff_60 and VIN 0, against 0.46 nA predicted and the 5 nA
       row (``doc/pump.md``).
   * - R4
     - A pfet_01v8_lvt of 0.55 by 0.9 um or longer aborts ngspice at ff.
     - Voids every ff run
     - ``amapump characterise`` drops every size that fails at a corner.
     - ``amapump characterise`` (2026-12-21) dropped pfet_01v8_lvt
       0.55 x 1.0 and 0.55 x 1.5 um at ff ("Pclm is not positive") and
       pfet_01v8_hvt 0.42 x 0.5 um at ss ("Dsub is negative"), and names them
       in the table. ``test_every_grid_size_is_kept_or_dropped`` checks that
       no dropped size is offered to the optimiser.
   * - R5
     - One nominal MIM value made R_SSL 14.5 % low at the four extreme corners.
     - vout_ratio3 margin
     - MIM per corner from the kit's model; size at exactly the locked corners.
     - ``test_mim_unit_against_the_kit_formula`` compares the table's
       10 x 10 um unit at cap low, typ and high with the kit formula by hand
       (179.96, 206.05 and 234.06 fF). The sizing tool takes each corner's own
       value.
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
     - ``c1_strap_cut`` fails lvs of the array, ``guard_ring_removed``
       fails lvs of the switch strip and ``phase_bus_spacing`` fails drc of
       the logic strip, each on its own cell, while the whole pump is a
       cell of its own too. The two faults that rebuild the whole pump
       (``tenth_s_out`` with five load runs, ``half_c1`` with 40 mc
       samples) take most of the fault check. CI's wall time on 2 cores is
       recorded in the closing note of each landing.
   * - R8
     - A tenth-width S_out can't fail efficiency_ratio3.
     - The fault is never caught
     - Keep the entry on every design and list it as a miss; never widen the
       switch.
     - The ``tenth_s_out`` entry runs on every design. The committed S_out2
       is one finger of the grid's smallest width (0.42 x 0.5 um), so the
       patch takes it to the grid's weakest size, 0.42 x 1.5 um, a third of
       its W/L. It escapes as predicted (41.09 to 42.06 % against 41.03 to
       42.27 % clean, sign-off run of 2026-12-23) and stands in
       ``signoff/pending`` as a listed miss.
   * - R9
     - Long dead-time chains double the control current.
     - Cuts Vout and efficiency margins
     - Dead time from the extracted driver skew plus a few ns.
     - The dead time comes from one delay cell in each feedback path of
       the NOR latch, an inverter into 55 um of xhigh_po and an nfet load,
       read by a second inverter, and no chain.
       The dead-time runs of ``amapump logic-runs`` (``doc/logic_strip.md``)
       measure every pair at tt, ss_0 and ff_60, and CI's ``make
       logic-check`` holds ff_60 at a 1.8 V rail to 2 ns. The sizing tool
       takes the control charge of the drawn strip and of the top cell's
       gate wiring from the control table, made by ``make control-table``
       from ``signoff extract`` (``doc/sizing.md``). ``amapump logic-runs``
       compares the strip's measured control current and the top wiring
       with the tool's prediction at one point within 10 %, and
       ``tests/test_logicruns.py`` holds the committed report to it: 90.6 nA
       at tt against 95.3 nA predicted (``doc/logic_strip.md``). The
       issue's 50 nA for the strip is still missed (``logic:control_current``
       in ``signoff/pending``).
   * - R10
     - Half of C1 moves vout_ratio3 too little to be caught there.
     - The fault's item would not fail
     - The half-C1 entry fails spec:mismatch_yield.
     - The ``half_c1`` entry leaves C1 6 of its 11 columns (156 units), the
       nearest whole-column count at or above half. ``amapump size``
       predicts 1.109 V at tt with C1 at 156 units, an escape by 9 mV,
       but on the extracted pump the mc bench reads 1.0858 to 1.0872 V over
       the 40 samples and no sample reaches 1.10 V, so it is caught (sign-off
       run in ``.ci/run`` of 2026-12-23). The clean pump reads 1.10843 to 1.10912 V and
       every sample reaches. ``test_predicted_faults`` checks only that the
       prediction lowers Vout by over 10 mV.
   * - R11
     - EN rising in phase B after a long disable puts nodes at 2.2 V.
     - Devices past 1.95 V
     - EN synchronised; resume in phase A with S_bot one dead time before S_top.
     - EN is synchronised by a flop cleared while EN is low and set on the
       rising edge of phase A. The switches that close late (S_top) are
       enabled one delay after the others. ``test_every_switch_is_off_while_disabled``
       checks the decoder with EN low, and the stress runs of
       ``amapump logic-runs`` give the boosted gates' peaks in the first
       period after a long disable at VOUT 1.8 V with every flying
       capacitor at 0 V. ``amapump stress`` runs EN rising at VOUT 1.8 V
       with every flying capacitor at 0 V (ratio 3 at VIN 0.6 V, ratio 4 at
       0.45 V, tt_27, ss_0 and ff_60): since the logic strip's redraw every
       device stays within 1.95 V, 1.921 V at most (``doc/stress.md``).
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
     - The specification gives three design points (ratio 4 from 0.35 V
       into 1.2 V, ratio 2 from 0.60 V into 1.0 V, ratio 3 from 0.60 V into
       1.2 V). Each must reach half the current of ideal switches at every
       corner, and a net current of 100 nA at ratio 2 and 3 and of 50 nA at
       ratio 4: with the drawn control charge no sizing within the area nets
       100 nA at ratio 4 at ss_0 (``size:ratio4_dim_net``; the committed
       sizing nets 51 nA there). ``test_design_points_bind_the_ratio4_parts``
       shows that C3 at its lower bound fails the ratio-4 point while the
       binding rows don't move. The load bench runs ratio 3 at VIN 0.45 V
       only, and the datasheet sweep is not built.

Findings of the later reviews
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or why there is none
     - Test or run
   * - R15
     - S_top and S_in get only VOUT - VIN of gate drive, so no ratio charges
       the rail at VIN 0.6 V in the slow cold corner.
     - Pump dead at VIN 0.6 V, ss 0 C
     - Bootstrapped S_top and S_in; a third design point, ratio 3 from
       0.60 V into 1.2 V.
     - The sizing tool gives a boosted switch VOUT - VIN (1 - k) of drive,
       k being the boost capacitor's share against the gate, sizes each boost
       capacitor, and holds every charge-carrying nfet at 0.5 V or more at
       the slow corners. Each design point must reach half the current of
       ideal switches at every corner (see ``build/size/report.md``). The
       boost circuits are built in the logic strip, and the design-point
       runs of ``amapump logic-runs`` measure the charging current at ss_0
       with these drivers against ideal switches (``doc/logic_strip.md``).
       The crossings are not run.
   * - R16
     - A RATIO change in phase B skips the dead time.
     - Short and overstress
     - RATIO latched on the rising edge of phase A.
     - Two flops take RATIO[1:0] on the rising edge of phase A.
       The dead-time runs change RATIO in phase A and in phase B through
       every ratio and check every pair under the latched ratio
       (``doc/logic_strip.md``). ``amapump stress`` changes RATIO in phase
       A and in phase B at a 1.8 V rail (``ratio_*``, tt_27, ss_0 and ff_60),
       and since the logic strip's redraw and the pump-back constraint of the
       sizing every device stays within 1.95 V, 1.942 V at most, on a
       decoder NOR's stack node (``doc/stress.md``).
   * - R17
     - The power-good override runs the pump backwards in the dark.
     - Rail collapses at night
     - Override only while the input can charge the rail at ratio 4.
     - None yet; the start-up path is not built.
   * - R18
     - The overridden pump has no clock at cold start.
     - Stretch row passes on the bench only
     - The override clocks the pump from the start-up oscillator.
     - None yet; the start-up path is not built.
   * - R19
     - The override lets go below the cold-start row's 1.20 V.
     - Stretch row unreachable
     - Release above 1.25 V, re-arm below the sustaining level.
     - None yet; the start-up path is not built.
   * - R20
     - A boosted gate at VIN + VOUT overstresses a plain pull-down.
     - Device rating
     - Cascoded pull-down, boost pfet in a well on the capacitor's top,
       junctions rated at 3.3 V.
     - The sizing report lists each switch's stress at ideal node voltages
       (boost well up to 2.40 V against 3.3 V). The boost cell has the
       cascoded pull-down, and X follows the capacitor's bottom so the boost
       pfet never sees more than VOUT. The stress runs of
       ``amapump logic-runs`` give the boosted switches' peak gate-source and
       gate-drain voltages at VOUT 1.8 V and VIN 0.6 V. ``amapump stress``
       judges every device of the extracted pump: no junction sees more than
       2.22 V of reverse bias against 3.3 V, and the cascoded pull-down holds. On the first
       strip each boost dragged BB to -0.37 V at a 1.8 V rail; a lift nfet
       from the far terminal to BB now holds it, and every device of the
       boost circuits stays within 1.95 V (``doc/stress.md``).
   * - R21
     - A parked S_top's boost decays and the parked capacitor drifts.
     - Overstress at a ratio change
     - A parked switch's gate is held at VOUT without boost.
     - The sizing tool takes a parked boosted switch at VOUT - VIN of drive
       and draws no boost charge for it. In the logic strip a parked switch
       keeps its capacitor's bottom at VSS (``test_parked_switches_are_held_without_boost``),
       and the boost runs give its gate-source voltage. In the stress check's
       RATIO runs with both of the parked C3's plates at VOUT, S_bot3 stays
       within 1.913 V and S_ser2 within 1.900 V. The printed run from the
       drifted state (C3 charged to the rail) reaches 1.938 V at most on the
       redrawn strip (``make stress`` of 2026-12-22, ``doc/stress.md``).
   * - R22
     - A boost at once after a long disable puts 2.37 V on S_top's oxide.
     - Oxide rating
     - Close at VOUT, boost one delay later.
     - The boost cell closes the switch with the charged capacitor on the
       gate and lets the capacitor's bottom follow the switch's far
       terminal, so the boost waits on that terminal by itself and the
       gate-drain voltage stays near VOUT. The stress runs measure it in the
       first phase A after a long disable with the capacitors at 0 V, at a
       time step of 1 ns or less. In ``amapump stress``'s enable runs
       (VOUT 1.8 V, every capacitor at 0 V, ratio 3 at VIN 0.6 V and ratio 4
       at 0.45 V) every S_top and S_in stays within 1.95 V (1.849 V at
       most), and so does every device of the redrawn logic strip
       (``doc/stress.md``). The sizing tool does not model the boost's
       delay.
   * - R23
     - Below VIN 0.32 V the override never releases.
     - Block stuck in override
     - Release also at the first rising edge of EN.
     - None yet; the start-up path is not built.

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
   and the stress check needs ratio changes at a 1.8 V rail. The logic strip
   latches both bits on the rising edge of phase A, and the dead-time runs
   change RATIO in each phase at every corner and rail with every pair at
   3.96 ns or more (``doc/logic_strip.md``). The stress check's RATIO runs find no
   device over 1.95 V from the change (``doc/stress.md``).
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
   2/(C f) = 358 kOhm puts at 419 nA. The logic strip bootstraps S_top and
   S_in, and at ss_0 the extracted strip and stage charge the 1.0 V rail
   from 0.60 V at ratio 2 with 867 nA, 0.67 of the same stage with ideal
   switches (``doc/logic_strip.md``).
4. *The main pump has no clock at cold start.* CLK comes from the unpowered
   system, so the override enables a pump whose clock stands still. The main
   pump must run from the start-up oscillator while the override holds, and
   the cold-start bench must tie CLK to VSS too. Not built.
5. *The override lets go below 1.2 V.* It releases at the self-sustaining
   level, about 1.0 V, after which EN low stops the pump. The override needs a
   release level safely above 1.20 V and a re-arm level below the sustaining
   level, and the leak bench must run after release. Not built.
