# The whole pump

The top cell `indoor_pump` places the capacitor array over the switch strip and the logic strip and wires them in metal. `amapump tile` draws it from the sizing file with `plan_top` (`src/amapump/tile/top.py`), and `amapump netlist` writes its schematic as one instance of each of the three cells. The array, the switch strip and the logic strip stay listed as cells of their own in `signoff/indoor_pump.toml`, so the layout faults still run one cell's DRC or LVS.

## Floorplan

| Part | Origin (um) | Size (um) |
|---|---|---|
| Capacitor array | (5.00, 73.00) | 252.04 x 305.32 |
| Switch strip | (5.00, 31.20) | 58.125 x 17.77 |
| Logic strip | (73.25, 31.325) | 183.67 x 34.10, its box from (-0.125, -0.125) |
| Whole pump, as drawn | (0, 0) | 257.04 x 378.32 |

The switch strip and the logic strip stand side by side, 10 um apart, on one bottom line, with a routing channel between their tops and the array. A second channel runs under both strips and carries every gate. `plan_pump` in `src/amapump/tile/floorplan.py` places the parts, and it is the same function that the sizing search takes its area from. The search passes its own estimate of the logic strip's size (80 x 25 um plus the boost capacitors) and no lower channel, so it predicted 94,418 um2, while the drawn outline with its 5 um margin on every side is 100,445 um2. The margin on the right and at the top holds no shape, so the drawn pump measures 97,243 um2, the figure that signoff's area row reads. The two strips side by side now take 251.8 um of the array's 252.04 um, so a wider logic strip would set the pump's width.

## Wiring

- The array's top-plate straps (met4) and bottom-plate straps (met2) come down onto one met3 track per capacitor node in the upper channel. Each of these tracks is tapped from the switch strip's bus of the same node by a met4 wire. The logic strip's far-terminal ports C1T, C2T and C1B leave at its bottom edge, run in the lower channel to the gap between the strips and climb it in met4 to their tracks.
- Every gate leaves the logic strip at its bottom edge, runs along the lower channel on a met2 track at the least width (0.14 um) and comes up under the switch strip in met4 to a via stack (via2, a met3 pad and via3) on the gate's met2 riser below the switch strip's ring. Each track ends on a via stack at both ends. Gate tracks lie 1.5 um apart in four groups 3 um apart: the boosted gates, which swing to VIN + VOUT; the nfet gates that a ratio gates; the nfet gate that every ratio clocks (g_bot1), which rises one gate ahead of the gated ones; and the pfet gates. With g_bot1 between g_bot2 and g_bot3, their later rise kicked it 0.16 V above VOUT (`doc/stress.md`). met2 is less than half as thick as met3, so a track's side wall, and with it the coupling to its neighbours, is less than half that of a met3 track.
- In the switch strip the pfets on the VOUT ring come first, and the nfets stand at its right end, facing the logic strip.
- VOUT reaches the logic strip's VOUT strap down the gap, right of the far terminals' climbs, and VSS joins the met2 over the logic strip's guard ring there on a row of via2.
- The array's dummy ring joins the switch strip's VSS bus by a met4 wire through the first gap between dummy units.
- VIN, VOUT and VSS are met3 pins on the left edge, continuing the switch strip's buses. CLK, EN, RATIO[1] and RATIO[0] are met4 pins on the bottom edge, continuing the logic strip's port straps.

Every guard ring is strapped to its rail along its length. The switch strip's p+ and n+ rings each carry a met2 strap with a via1 row over their left and right sides, and each strap lands on its met3 bus with two or three via2. The logic strip's ring carries met2 with via1 all round. The row cells' n-wells are tied by their n-taps under the VOUT rail along every row.

The extracted top cell carries 111.7 fF of gate wiring in the top cell itself, beyond what the two strips hold (113.3 fF before the resize, 226.5 fF before the logic strip's redraw). The seven gates that switch at ratio 3 carry 63.7 fF of it, 10.8 nA of control current at 118 kHz with a 1.2 V rail and the boosted gates' 1.65 V swing (`doc/logic_strip.md`).

## Benches

The load bench (`benches/load.sp`) runs the extracted pump with a 20 pF storage capacitor and iload on VOUT, CLK, EN and RATIO driven at the rail's level, and VIN from an ideal source. It starts VOUT and the flying capacitors from the sizing tool's steady state at tt (written by `amapump netlist` into `build/spice/indoor_pump_bench.spice`), runs 6 clock periods to settle and measures over the next 8 (it settled for 10 and measured 10 until CI ran short of time; the deck gives the difference). It prints the mean Vout, Pin, Pout, the power from the CLK source, the efficiency Pout / (Pin + Pclk) with a negative Pclk taken as zero (a source that takes charge back delivers no power to the pump), and ictrl. A run whose Vout moves by more than 10 mV over the window, or whose mean lies above the stack's ideal ratio x VIN, prints no figure, and `tests/test_load_bench.py` runs the deck's own arithmetic on a stand-in for both. The bench parameter `start_offset` (0 in every sign-off run) moves the start, VOUT by that much and each capacitor's top by its share of the model's output resistance. The logic strip is supplied from VOUT inside the pump, so ictrl is taken from the charge balance (a third of the input current at ratio 3, less the load). It therefore also counts the plate and boost charge that the stack draws from VIN, and reads high.

The settling check (`make settle`, `amapump settle --corner ss_0`, run once on 2026-12-23 on the committed pump, its report copied to `doc/settling.md`) started the load bench at ss_0, VIN 0.45 V, ratio 3 and 100 nA from the model's steady state at ss_0 (11.0 mV below the bench file's typical start) and from 100 mV above and below it. The three ended at 1.248993, 1.249188 and 1.249396 V, within 0.21 mV of the predicted start against the 3 mV asked, in 71 s on three cores.

The leak bench (`benches/leak.sp`) holds VOUT at 1.2 V with EN, CLK and RATIO low and VIN at 0, 0.3 and 0.6 V. The flying nodes are set by leakage alone, so the figure is read at the end of a 200 s transient from the operating point, and only if the rail current and the flying nodes held still over its last 100 s and the source currents add up. The reverse-leakage figures hold with CLK stopped while EN is low, as the leak bench holds it. EN gates the phases after the clock inputs, the non-overlap latch and the flops' clock, so a CLK left running with EN low keeps them switching from VOUT, and the disabled pump then draws more than the 5 nA limit from the rail.

## Predicted and extracted figures

The predicted figures are those of the sizing model for the committed sizing at each locked corner, as `make bench-compare` takes them (the same as `build/size/report.md`). The extracted figures are from the `signoff run signoff/indoor_pump.toml` inside `.ci/run` on a clean clone of 2026-12-23 at commit 8df787f (2 cores), on the committed pump and the benches as they are now. The mismatch and planted-fault figures below are from the same run.

| Corner | Vout at 100 nA, predicted / extracted | Efficiency at 100 nA | Pin at 100 nA (nW) | Vout at 10 nA | Efficiency at 10 nA (stretch row) |
|---|---|---|---|---|---|
| tt_27 | 1.2639 / 1.2598 V | 38.32 / 39.84 % | 328.5 / 316.0 | 1.2553 / 1.2524 V | 44.34 / 45.96 % |
| ss_0 | 1.2529 / 1.2492 V | 38.95 / 39.87 % | 320.4 / 313.1 | 1.2447 / 1.2420 V | 45.00 / 46.03 % |
| ss_60 | 1.2528 / 1.2494 V | 38.78 / 39.70 % | 321.8 / 314.5 | 1.2442 / 1.2415 V | 44.78 / 45.77 % |
| ff_0 | 1.2555 / 1.2515 V | 39.00 / 39.82 % | 320.6 / 314.1 | 1.2444 / 1.2415 V | 44.86 / 45.76 % |
| ff_60 | 1.2529 / 1.2492 V | 38.05 / 39.11 % | 328.0 / 319.2 | 1.2256 / 1.2209 V | 39.09 / 40.03 % |

| Corner | Reverse leakage at VIN 0 / 0.3 / 0.6 V, predicted (nA) | Extracted (nA) |
|---|---|---|
| tt_27 | 0.010 / 0.003 / 0.003 | 0.0106 / 0.0034 / 0.0034 |
| ss_0 | 0.000 / 0.000 / 0.000 | 0.00041 / 0.00033 / 0.00033 |
| ss_60 | 0.012 / 0.004 / 0.004 | 0.0160 / 0.0075 / 0.0075 |
| ff_0 | 0.011 / 0.003 / 0.003 | 0.0130 / 0.0042 / 0.0042 |
| ff_60 | 0.552 / 0.288 / 0.288 | 0.587 / 0.300 / 0.300 |

Every binding row is met at every corner, and mismatch_yield at tt (below). The worst figures are 1.249 V for vout_ratio3 (ss_0 and ff_60, limit 1.20 V), 39.11 % for efficiency_ratio3 (ff_60, limit 35 %), 0.587 nA for reverse_leakage (ff_60 at VIN 0, limit 5 nA) and 97,410 um2 for the area (limit 100,000 um2).

The model now takes the drawn control charge and plate wiring (`doc/sizing.md`). Its Vout lies 2.7 to 4.7 mV over the bench's at every corner and load, and its efficiency 0.8 to 1.6 points under, against bands of 10 mV and 2 points that `make bench-compare` holds. Before the control table the model was 22 to 26 mV and 3.4 to 5.4 points above the bench. The model's Pin is 2 to 4 % high at 100 nA, most of it the control current, which it puts at 95.3 nA against 90.6 nA measured directly at tt (`doc/logic_strip.md`).

The load bench's ictrl, taken from the charge balance (a third of the input current at ratio 3, less the load), reads 133.9 nA at tt, VIN 0.45 V and 100 nA (131.7 to 136.2 nA over the five corners). The 43.3 nA beyond the direct figure is the plate and junction charge of the flying capacitors and switches and the boost charge, all drawn from VIN every period; the model puts the plates and junctions alone at 49 to 55 nW of Pin (36 to 41 nA in these terms).

## Mismatch

The mc bench (`benches/mc.sp`) is the load bench's short form: the same circuit (`benches/pump_under_load.inc`), 5 periods to settle and 2 measured with a reltol of 1e-3 (it reads about 1 mV below the settled output, and within 0.04 mV of a reltol of 1e-4; see the deck), at VIN 0.40 V, 100 nA and ratio 3. It prints the mean Vout and reach, which is 1 where Vout is at least 1.10 V, and prints nothing for a sample that still moves by 5 mV over its window or reads above the stack's ideal 3 x VIN. signoff runs it over the row's 40 samples with its own fixed seed on the extracted pump at tt_27.

In that sign-off run every sample reached 1.10 V (reach 1.00 against at least 0.95). Vout lay between 1.11337 and 1.11409 V, with a mean of 1.11368 V and a sigma of 0.15 mV, so the least sample keeps 13.4 mV of margin, 4.6 mV under the sizing's 1.118 V. The pump before the resize kept 8.4 mV (1.10843 V). The 15 mV that the issue of this resize asked for at tt_27 is missed by 1.6 mV, because the sizing could hold only 18 mV of predicted margin within the area (`doc/sizing.md`, `size:mismatch_margin`). The extreme corners are crossings (`doc/crossings.md`).

## Planted fault `half_c1`

C1 fills 10 columns of the array's 26 rows, and a band must fill whole columns, so the patch leaves C1 5 columns (130 units, exactly half of its 260). The whole pump is rebuilt and extracted from the patched sizing file. In that sign-off run 39 of the 40 samples read 1.08165 to 1.08224 V at VIN 0.40 V and none reaches 1.10 V, and sample 25 printed no figure because its output still moved over the window. The row fails, so the fault is caught. The sizing tool predicts 1.086 V at tt for the same cut.

## Planted fault `tenth_s_out`

S_out2 is three fingers of 0.42 x 0.75 um, the grid's least width, so the patch leaves it one finger of the same size (a third of its width) rather than a tenth. The fault escapes, as the plan's finding R8 predicts: efficiency_ratio3 reads 39.33 to 39.93 % and vout_ratio3 1.2459 to 1.2572 V over the five corners, against 39.11 to 39.87 % and 1.2492 to 1.2598 V for the clean pump (sign-off run in `.ci/run` of 2026-12-23 at commit 8df787f). It stands in `signoff/pending` as a listed miss.

## Second references

`make bench-compare` (run in CI after sign-off; the figures below are from `.ci/run` of 2026-12-23 at commit 8df787f) reads one point of each figure from the sign-off run and compares it with the sizing model and a second simulation, and compares the predicted Vout and efficiency at every locked corner at 100 nA and 10 nA with the load bench (the table above, within 10 mV and 2 points). The second simulation of Pin and Pout is the extracted array and switch strip driven by ideal phase sources and loaded by iload plus the model's control current. That of the leakage is a DC run of the disabled stage plus one of the logic strip alone. The relative bands catch a factor of 2 and a swapped sign.

| Figure | Bench | Reference | Ratio | Band |
|---|---|---|---|---|
| Pin, tt_27, VIN 0.45 V, 100 nA | 316.0 nW | 328.5 nW (model) | 0.962 | 35 % |
| Pin, same point | 316.0 nW | 317.9 nW (ideal phases) | 0.994 | 35 % |
| Pout, same point | 126.0 nW | 126.4 nW (model) | 0.997 | 10 % |
| Pout, same point | 126.0 nW | 126.4 nW (ideal phases) | 0.997 | 10 % |
| ileak, ff_60, VIN 0 | 0.5873 nA | 0.5804 nA (stage and strip) | 1.012 | 25 % |

The ideal-phase run now carries the model's control current of 101.0 nA at the load point, and its Pin lies within 0.6 % of the bench's.

## Known weaknesses

- The control current is the largest loss at the binding point (`logic:control_current` in `signoff/pending`), and the sizing could not keep its margins within the area with it (`doc/sizing.md`).
- The sizing search's area model takes the logic strip as 80 x 25 um and no lower channel, so its 94,418 um2 is below the drawn 97,410 um2.
- The load bench starts every corner from the tt steady state, and ictrl from the charge balance reads high by the plate and boost charge drawn from VIN.
- In a 20-period probe of the load bench at ff_60 and 10 nA (2026-12-22, CLK energy read at the middle of phase A), the CLK source's energy in 3 of the 20 periods was about four times that of the others (2,430 to 2,560 against about 594 in ngspice's units). The cause was not found. Which periods fall in the window moves Pclk, and with it the 10 nA efficiency at ff_60 (the stretch row's worst), by up to about 2 points, as wide as the band of `make bench-compare`.
- The mc bench takes a reltol of 1e-3 and a window of two periods to keep CI within its hour. At tt_27 the 40 samples agree, but at ss_0 two ran away numerically and ngspice stopped one on a time step too small (`doc/crossings.md`).
- Runs of the load bench at 9 kHz and ff lost the state of the EN synchroniser and RATIO latches with ngspice's trapezoidal rule and default tolerances. Gear integration with reltol 1e-4 removes it, and so does a finer time step, so we take it to be numerical. It has not been looked at on the flop itself.
