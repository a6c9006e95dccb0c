# The whole pump

The top cell `indoor_pump` places the capacitor array over the switch strip and the logic strip and wires them in metal. `amapump tile` draws it from the sizing file with `plan_top` (`src/amapump/tile/top.py`), and `amapump netlist` writes its schematic as one instance of each of the three cells. The array, the switch strip and the logic strip stay listed as cells of their own in `signoff/indoor_pump.toml`, so the layout faults still run one cell's DRC or LVS.

## Floorplan

| Part | Origin (um) | Size (um) |
|---|---|---|
| Capacitor array | (5.00, 66.00) | 284.56 x 251.12 |
| Switch strip | (5.125, 35.93) | 58.36 x 16.37 |
| Logic strip | (73.48, 18.325) | 155.72 x 34.10 |
| Whole pump, as drawn | (0, 0) | 289.56 x 317.12 |

The switch strip and the logic strip stand side by side, 10 um apart, with their tops on a routing channel under the array. A second channel runs under the logic strip. `plan_pump` in `src/amapump/tile/floorplan.py` places the parts, and it is the same function that the sizing search takes its area from. The search passes its own estimate of the logic strip's size (80 x 25 um plus the boost capacitors) and no lower channel, so it predicted 90,171 um2, while the drawn outline with its 5 um margin on every side is 94,884 um2. The margin on the right and at the top holds no shape, so the drawn pump measures 91,825 um2.

## Wiring

- The array's top-plate straps (met4) and bottom-plate straps (met2) come down onto one met3 track per capacitor node in the upper channel. Each of these tracks is tapped from the switch strip's bus of the same node by a met4 wire, and the logic strip's far-terminal ports C1B, C2T and C3T rise onto them.
- Gate wires run on met3 tracks at the least width (0.3 um), 1.5 um apart, with met4 wires across the other tracks. Each one ends on a via stack (via2, a met3 pad and via3) on the gate's met2 riser below the switch strip's ring. Gates that leave the logic strip at its top edge cross the channel and come down over the switch strip in met4. Those that leave at its bottom edge run in the lower channel and come up below the switch strip. At 1 um pitch and 0.5 um width the coupling to the neighbouring tracks took most of each gate's wiring, and this charge is drawn from VOUT every period.
- C1T leaves the logic strip at its bottom edge and climbs the gap between the strips to its track. VOUT reaches the logic strip's VOUT strap down the gap, and VSS joins the met2 over the logic strip's guard ring there on a row of via2.
- The array's dummy ring joins the switch strip's VSS bus by a met4 wire through the first gap between dummy units.
- VIN, VOUT and VSS are met3 pins on the left edge, continuing the switch strip's buses. CLK, EN, RATIO[1] and RATIO[0] are met4 pins on the bottom edge, continuing the logic strip's port straps.

Every guard ring is strapped to its rail along its length. The switch strip's p+ and n+ rings each carry a met2 strap with a via1 row over their left and right sides, and each strap lands on its met3 bus with two or three via2. The logic strip's ring carries met2 with via1 all round. The row cells' n-wells are tied by their n-taps under the VOUT rail along every row.

The extracted top cell carries 226.5 fF of gate wiring in the top cell itself, beyond what the two strips hold. The seven gates that switch at ratio 3 carry 131.3 fF of it, about 20 nA of control current at 125 kHz and a 1.2 V rail. The sizing tool's estimate of the control current (37.9 nA at tt) has no term for it.

## Benches

The load bench (`benches/load.sp`) runs the extracted pump with a 20 pF storage capacitor and iload on VOUT, CLK, EN and RATIO driven at the rail's level, and VIN from an ideal source. It starts VOUT and the flying capacitors from the sizing tool's steady state at tt (written by `amapump netlist` into `build/spice/indoor_pump_bench.spice`), runs 10 clock periods to settle and measures over the next 10. It prints the mean Vout, Pin, Pout, the power from the CLK source, the efficiency Pout / (Pin + Pclk) and ictrl. A run whose Vout moves by more than 10 mV over the window prints no figure. The logic strip is supplied from VOUT inside the pump, so ictrl is taken from the charge balance (a third of the input current at ratio 3, less the load). It therefore also counts the plate and boost charge that the stack draws from VIN, and reads high.

The leak bench (`benches/leak.sp`) holds VOUT at 1.2 V with EN, CLK and RATIO low and VIN at 0, 0.3 and 0.6 V. The flying nodes are set by leakage alone, so the figure is read at the end of a 100 s transient from the operating point, and only if the rail current and the flying nodes held still and the source currents add up.

## Predicted and extracted figures

The predicted figures are those of `amapump size` for the committed sizing (its report, `build/size/report.md`, and the same model at each corner). The extracted figures are from `signoff run signoff/indoor_pump.toml` of 2026-12-22 on the committed sizing, on 2 cores.

| Corner | Vout at 100 nA, predicted / extracted | Efficiency at 100 nA | Pin at 100 nA (nW) | Efficiency at 10 nA (stretch row) |
|---|---|---|---|---|
| tt_27 | 1.277 / 1.251 V | 45.4 / 40.0 % | 281.2 / 312.9 | 52.6 / 47.4 % |
| ss_0 | 1.269 / 1.239 V | 47.2 / 39.9 % | 268.7 / 310.0 | 54.3 / 47.3 % |
| ss_60 | 1.268 / 1.239 V | 47.0 / 39.8 % | 269.4 / 311.2 | 54.1 / 47.1 % |
| ff_0 | 1.270 / 1.242 V | 47.3 / 40.0 % | 268.6 / 310.8 | 54.0 / 47.0 % |
| ff_60 | 1.267 / 1.240 V | 45.9 / 39.3 % | 276.1 / 315.7 | 44.7 / 40.4 % |

| Corner | Reverse leakage at VIN 0 / 0.3 / 0.6 V, predicted (nA) | Extracted (nA) |
|---|---|---|
| tt_27 | 0.009 / 0.002 / 0.002 | 0.0090 / 0.0021 / 0.0021 |
| ss_0 | 0.000 / 0.000 / 0.000 | 0.0003 / 0.0002 / 0.0002 |
| ss_60 | 0.009 / 0.003 / 0.003 | 0.0107 / 0.0051 / 0.0051 |
| ff_0 | 0.011 / 0.003 / 0.003 | 0.0107 / 0.0026 / 0.0026 |
| ff_60 | 0.500 / 0.231 / 0.231 | 0.458 / 0.186 / 0.186 |

Every binding row is met at every corner, and mismatch_yield at tt (below). The worst figures are 1.239 V for vout_ratio3 (ss_0, limit 1.20 V), 39.26 % for efficiency_ratio3 (ff_60, limit 35 %), 0.458 nA for reverse_leakage (ff_60 at VIN 0, limit 5 nA) and 91,825 um2 for the area (limit 100,000 um2).

Vout is 26 to 30 mV and efficiency 6 to 7 points below the prediction. Nearly all of it is the control current. The drawn logic strip and the top-level gate wiring draw about 2.5 times the tool's estimate, and each extra nA of it costs three nA from VIN at ratio 3. The plate terms go the other way, since the lone unit's ratios that the tool uses (1.45 % bottom, 0.61 % top) are larger than the extracted pump's (0.78 % on C1's bottom plate, 0.07 % on its top plate). The leakage agrees within 20 % where it matters, at ff_60.

## Mismatch

The mc bench (`benches/mc.sp`) is the load bench's short form: the same circuit (`benches/pump_under_load.inc`), 6 periods to settle and 4 measured, at VIN 0.40 V, 100 nA and ratio 3. It prints the mean Vout and reach, which is 1 where Vout is at least 1.10 V. signoff runs it over the row's 40 samples with its own fixed seed on the extracted pump at tt_27.

In the sign-off run of 2026-12-22 every sample reached 1.10 V (reach 1.00 against at least 0.95). Vout lay between 1.10500 and 1.10568 V, with a mean of 1.10534 V and a sigma of 0.15 mV. The margin of 5.0 mV comes from the nominal design, as the plan's finding R2 expects, and it is a quarter of the 20 mV that the sizing held at this point (1.130 V predicted at tt), because of the control current.

## Planted fault `half_c1`

C1 fills 13 columns of the array's 21 rows, and a band must fill whole columns, so the patch leaves C1 7 columns (147 units, 54 % of its 273) rather than rounding down to 6. The whole pump is rebuilt and extracted from the patched sizing file. In the sign-off run of 2026-12-22 the 40 samples then read 1.0819 to 1.0826 V at VIN 0.40 V, none reaches 1.10 V, and the row fails with reach 0, so the fault is caught. The sizing tool predicts 1.108 V at tt for the same cut, an escape by 8 mV, because it takes the control current at its pre-layout estimate.

## Planted fault `tenth_s_out`

S_out2 is already one finger of 0.42 x 0.5 um, the grid's least width, so the patch cuts it to the grid's weakest size instead, 0.42 x 1.5 um (a third of its W/L). The fault escapes, as the plan's finding R8 predicts: efficiency_ratio3 reads 39.29 to 39.76 % and vout_ratio3 1.230 to 1.245 V over the five corners, against 39.26 to 39.97 % and 1.239 to 1.251 V for the clean pump. It stands in `signoff/pending` as a listed miss.

## Second references

`make bench-compare` (run in CI after sign-off) reads one point of each figure from the sign-off run and compares it with the sizing model and a second simulation. The second simulation of Pin and Pout is the extracted array and switch strip driven by ideal phase sources and loaded by iload plus the model's control current. That of the leakage is a DC run of the disabled stage plus one of the logic strip alone. The bands catch a factor of 2 and a swapped sign.

| Figure | Bench | Reference | Ratio | Band |
|---|---|---|---|---|
| Pin, tt_27, VIN 0.45 V, 100 nA | 312.9 nW | 281.2 nW (model) | 1.113 | 35 % |
| Pin, same point | 312.9 nW | 226.7 nW (ideal phases) | 1.380 | 35 %, a listed miss |
| Pout, same point | 125.1 nW | 127.7 nW (model) | 0.980 | 10 % |
| Pout, same point | 125.1 nW | 128.2 nW (ideal phases) | 0.976 | 10 % |
| ileak, ff_60, VIN 0 | 0.4577 nA | 0.4555 nA (stage 0.3141 + strip 0.1414) | 1.005 | 25 % |

The ideal-phase Pin misses its band because that run carries the model's 37.9 nA of control current, and the pump draws about 2.5 times as much. The row `compare:pin:ideal_phases` in `signoff/pending` lists it, and `bench-compare` fails once it holds while still listed.

## Known weaknesses

- The control current is the pump's largest gap to its prediction (`logic:control_current` in `signoff/pending`).
- The sizing search's area model takes the logic strip as 80 x 25 um and no lower channel, so its 90,171 um2 is below the drawn outline.
- The load bench starts every corner from the tt steady state, and ictrl from the charge balance reads high by the plate and boost charge drawn from VIN.
- Runs of the load bench at 9 kHz and ff lost the state of the EN synchroniser and RATIO latches with ngspice's trapezoidal rule and default tolerances. Gear integration with reltol 1e-4 removes it, and so does a finer time step, so we take it to be numerical. It has not been looked at on the flop itself.
