# Device voltage stress

`amapump stress` judges every transistor of the flat extracted pump (`build/extracted/indoor_pump.spice`, written by `signoff extract`) against the device ratings of the specification. It writes its own ngspice decks on that netlist, saves the voltage of every net that a device touches, and reports for each run the worst device with its terminal nets, the terminal pair, the voltage, the time and the clock phase. `make stress` extracts the pump and runs it, and exits non-zero on any excess of a device in a gating run that `signoff/pending` does not list for that run and device, on a failed hand check and on any run that can't be judged. signoff does not judge voltages across devices, so this check is the project's own.

## Rules

| Pair | Limit | When |
|---|---|---|
| Gate-source, gate-drain, drain-source | `ratings: oxide_v` (1.95 V) | always |
| Gate-body | `ratings: oxide_v` | while the device is off |
| Source and drain to body, reverse | `ratings: junction_v` (3.3 V) | always |
| N-well (a pfet's body) to the substrate (VSS), reverse | `ratings: junction_v` | always |

A device counts as off unless its gate is more than 1.1 V past the terminal that would turn it on, which is the lower of drain and source for an nfet and the higher for a pfet. 1.1 V lies above the highest constant-current threshold of the pump's four kinds at the locked corners (1.02 V for pfet_01v8_hvt at ss and 0 C, 100 nA x W/L at 50 mV), so only a device with its channel formed is excused, and its oxide then sees the gate-source and gate-drain voltages, which are judged at all times.

- The netlist's 648 MIM capacitors have no body terminal and are not judged, nor are its 10 xhigh_po resistors, which lie on field oxide; the 1463 `Cw` cards are wiring, not devices. A diode card, if extraction writes one, is judged as a junction. Any other card, a kit device without a rating (a 3.3 V device, for example), a second subcircuit or a cut file stops the check.
- Forward bias is not a rating, but the largest forward bias of each run is printed, because it marks a node driven outside the rails.
- Each run but the leak runs starts from uic with every node at 0 V except the sources, a start that no real rail makes. The first 1 us, with EN still low, is therefore not judged, and its worst figure is printed (1.999 V in the run of 2026-12-22, below).
- A missing tool, netlist, bench parameter file or specification entry, a time-out (900 s), an ngspice error or unconverged step, a waveform file that is missing, cut, garbled or ends before the run's stop, a device net that the waveforms lack, a written step longer than its window allows (below) and a leak run that does not hold still all fail the check.

## Runs

Every run uses gear integration and a reltol of 1e-4 as in the load bench, and one ngspice thread. The runs at the 100 nA clock and the held-rail runs take a maximum time step of 1 ns over their whole length. The light-load runs hold it to 1 ns in a window round every CLK and EN edge, and the leak runs, which have no edge, follow the leak bench (both below). Phase A is CLK high.

| Run | Corners | VIN | Ratio | Rail | Start | Length | Gating |
|---|---|---|---|---|---|---|---|
| `load_*` | all five locked | 0.45 V | 3 | 20 pF and 100 nA, as in the load bench | the predicted steady state of `indoor_pump_bench.spice`, EN at a quarter period | 2.5 periods at 118 kHz | yes |
| `light_*` | all five locked | 0.45 V | 3 | 20 pF and 10 nA, as in the load bench | the predicted steady state at 10 nA, EN at a quarter period | 2.5 periods at 9 kHz | yes |
| `enable_r3_0.6_*` | tt_27, ss_0, ff_60 | 0.6 V | 3 | 1.8 V held | every flying capacitor at 0 V, EN 0.5 us before the first phase A | 2 periods after it | yes |
| `enable_r4_0.45_*` | tt_27, ss_0, ff_60 | 0.45 V | 4 | 1.8 V held | as above | 2 periods | yes |
| `enable_r4_0.6_tt_27` | tt_27 | 0.6 V | 4 | 1.8 V held | as above | 2 periods | no, printed |
| `ratio_*` | tt_27, ss_0, ff_60 | 0.45 V | 3, with the pins changed to 4 in the middle of the first phase A and back to 3 in the middle of the second phase B, each taking effect at the next phase A | 1.8 V held | C1 and C2 at VIN, both plates of the parked C3 at VOUT | 3 periods | yes |
| `ratio_drifted_tt_27` | tt_27 | 0.45 V | as above | 1.8 V held | C1 and C2 at VIN, the parked C3 with its top at VOUT and its bottom at VSS | 3 periods | no, printed |
| `leak_*` | tt_27, ss_0, ff_60 | 0.6 V | pins low | 1.8 V held | ngspice's operating point with EN low, then 100 s as in the leak bench's first version | one period at 119 kHz after the 100 s | yes |

To keep `.ci/run` within its hour, CI runs `make stress` with `--gating-only`, which leaves out the two printed runs (`enable_r4_0.6_tt_27` and `ratio_drifted_tt_27`), and with `--load-corners` and `--light-corners` set to tt_27, which leaves out eight 1.2 V runs whose worst figures lie 0.4 V or more under the rating (set to the held-rail runs' three corners until the resize, which took CI to 2,812 s). `make stress` runs all 24, and the figures below are from it. The load points come from the limits file, the binding rows for `load_*` and the stretch row efficiency_10n for `light_*`, and each clock from the sizing file's `load_clocks` (118 kHz and 9 kHz). The held runs and the leak runs take VIN from `operating: vin_max` and the rail from `operating: vout_max`. Ratio 4 at VIN 0.6 V is outside the rated range, because its stack reaches 2.4 V by design (Operating range in the architecture), so that run is printed and gates nothing. The gating RATIO runs start the parked capacitor with both plates near VOUT, as after a long disable. The printed one starts it charged to the rail, which is the drift of the design review's finding R21 (the parked C3 drifting towards VOUT while its bottom is held at VSS) that holding the parked gate at VOUT prevents.

## Time step of the light-load runs

The window was set on the first strip, whose light-load clock was 9 kHz. At 9 kHz a run held to 1 ns throughout takes about 111,000 steps a period. A run of `light_tt_27` to 115 us with a 1 ns maximum step took 471 s, so the whole run would run past the 900 s time-out. The light-load deck therefore adds a PWL source, `VGRID`, whose points lie 1 ns apart from 10 ns before each CLK and EN edge to 200 ns after it. ngspice ends a step at every source breakpoint, so no step in a window is longer than 1 ns, and elsewhere it may take up to a hundredth of a period (1.1 us). The CLK and EN references of the light-load deck are PWL sources whose corners are written with the same text as points of the grid. With the corners written to nine digits and the grid to twelve, a corner and a grid point fell 2 fs apart in a trial run, and ngspice took a step between them that wrdata printed as two rows with one time. The light-load and leak runs also write their waveforms with sixteen digits, because nine resolve only 1 ps at their late times, and in a trial run ngspice cut its step below that 35 ns after a CLK edge.

The check does not rely on the deck. It reads the time column of the written waveforms and fails a run if any step that lies partly in a window is longer than 1 ns, within the resolution of the written times (1e-12 of the time, about 0.3 fs at the end of a light-load run). The runs that hold 1 ns throughout are read the same way over their whole length, within 1e-8 of the time, since wrdata prints nine digits there.

The window was chosen from `light_tt_27` on the first strip, run by hand on 2026-12-22 with windows of 1000 points. It was not chosen again for the redrawn strip and its 10 kHz clock. The table gives the last time after each edge at which any device net still moved faster than a given rate.

| Rate | After the EN edge | After each of the four CLK edges |
|---|---:|---:|
| 10 mV/ns | 3.2 ns | 37 to 45 ns |
| 1 mV/ns | 4.1 ns | 58 to 62 ns |
| 0.1 mV/ns | 5.2 ns | 327 to 690 ns |

The switching transients end within about 60 ns of a CLK edge. The slower tail is the settling of stack and boost pull-down nodes (`xlogic_xnand7_n1`, `xlogic_xbst4_pd`), which ngspice's own error control follows. 200 points take each window past three times the last rate over 1 mV/ns, and they hold the whole run to 5,372 written steps.

| `light_tt_27`, run by hand on 2026-12-22 | Written steps | Wall time | Worst oxide figure |
|---|---:|---:|---|
| 1 ns maximum throughout, to 115 us only | 115,257 | 471 s | 1.610 V, X699 drain-source, A +10.9 ns |
| windows of 1000 points | 23,040 | 99 s | 1.611 V, same device and time |
| windows of 200 points | 5,372 | 29 s | 1.611 V, same device and time |

Over the 1 to 115 us that all three cover, no oxide or junction figure above 1.5 V differs by more than 5 mV between them. Outside the 200-point windows no net of the 1 ns run moved faster than 0.29 mV/ns. The largest differences, up to 0.22 V, are gate-body figures of off devices below 1.1 V within 15 ns of an edge, where the windowed runs take about four steps per ns against one, and where the off test itself switches.

To shorten CI, the same windows, with steps of up to a hundredth of a period elsewhere, were tried on 2026-12-22 on six runs that hold 1 ns throughout (`ratio_tt_27`, `ratio_ss_0`, `ratio_ff_60`, `enable_r4_0.45_tt_27`, `enable_r3_0.6_tt_27` and `load_tt_27`). The worst oxide figure of a run moved by 0.1 to 7.8 mV, and by 7.8 mV downwards at `ratio_tt_27` (1.9308 against 1.9386 V), about the least margin of the check, while gate-body figures of off devices moved by up to 0.1 V. Those runs therefore keep 1 ns throughout.

## Leak runs

The leak bench holds the rail with EN, CLK and RATIO low, starts from ngspice's operating point, where leakage alone sets the flying nodes, and reads its figure after a transient with steps of up to 1 s (100 s in its first version, 200 s now, `doc/pump.md`). A leak run repeats 100 s of that transient at a 1.8 V rail and VIN 0.6 V, with the bench's gmin (1e-18 S) and abstol (1e-15 A), and is judged over one period of the design clock after it (8.4 us, with a breakpoint every 84 ns). The flying nodes therefore start about where the leak bench has them when it reads its figure, after a long disable. The enable runs already judge the disabled pump with every flying capacitor at 0 V (from 1 to 1.5 us). Every net must hold within 5 mV over the judged period, because the state is static.

| Run | Start | c1t | c1b | c2t | c2b | c3t | c3b |
|---|---|---:|---:|---:|---:|---:|---:|
| leak_tt_27 | operating point | 1.797 | 0.043 | 1.794 | 1.795 | 1.799 | 1.707 |
| leak_ss_0 | transient fallback, then 100 s | 1.764 | 1.710 | 1.786 | 1.748 | 1.324 | 1.292 |
| leak_ff_60 | operating point | 1.799 | 0.035 | 1.798 | 1.799 | 1.799 | 1.784 |

The flying nodes in volts where the judged period begins (`make stress` of 2026-12-22 on the redrawn strip). At tt_27 and at ff_60 ngspice finds the operating point, and the flying nodes move by less than 0.5 mV over the 100 s. At ss_0 every stepping method fails, and the nodes moved 9.4 V in all over the 100 s. On the first strip it failed as well with gmin from 1e-15 to 1e-17 S, abstol of 1e-12 and 1e-17 A, a reltol of 1e-3, 1000 iterations and a nodeset of every node from the tt_27 operating point, all tried by hand on 2026-12-22. ngspice then starts from its transient fallback, with every flying node at 0.04 to 0.06 V, and over the 100 s they rise to the figures above and are still moving. The ss_0 run therefore judges the pump on its way to the leakage state. A longer settling needs a larger step, and with a maximum step of 10 s or more the fallback itself stopped on a time step too small.

With every node static and between VSS and the held rail, no pair can see more than 1.8 V, so a leak run exceeds a rating only if a node is held outside the rails.

## Causes and fixes

The redraw began with a probe of each part alone at its worst corner (`benches/probes/`, each a deck that `ngspice -b` runs and that prints its own figure), so that each fix went at a cause rather than at a run. The probes model the cells as they were drawn before and as redrawn, with the extracted wiring of the nets that matter as lumped capacitors.

| Excess before the redraw (`make stress` of 2026-12-22 on the first strip) | Probe | Cause | Fix |
|---|---|---|---|
| Delay-stage outputs `en_s_d`, `pa_d`, `pb_d` kicked to -0.58 V and VOUT + 0.43 V at each phase edge, 2.33 to 2.38 V on X699 | `delay_kick.sp`: 2.30 V on the stage's pfet as drawn | the 0.42 x 5 um pull-down's channel charge lands on an output node of a few fF | the delay cell is a unit inverter into five xhigh_po lanes (55 um in all, `delay_res_um`) and an nfet load of 1.15 um length (`delay_cap_l_um`), 0.84 um wide at first and 1.4 um wide after the dead-time fix (`doc/logic_strip.md`), read by a second unit inverter inside the cell, so no long channel switches and the slow node never leaves the cell; the EN synchroniser needs no delay stage now that `en_t` is set by the first delayed phase A |
| Boost cells pulling BB to -0.37 V, 2.10 to 2.17 V on MXP and MXN | `boost_dip.sp`: BB at -0.26 V and 2.06 V on MXP as drawn, -0.0004 V and 1.74 V with the lift nfet | sharing the capacitor's charge with the gate pulls BT down and BB with it before MBB lets BB follow the far terminal | a lift nfet from the far terminal to BB, gated by ON (or by LIFT in a parkable cell), holds BB up as the gate closes; a pre-charge nfet from VOUT to the gate, gated by ON, lifts the gate to VOUT less a threshold with ON, so the share takes less of the capacitor's charge |
| NOR pfet-stack nodes at 1.96 to 1.98 V for half a period | `stack_node.sp`: 2.00 V with the 0.335 um node as drawn, 1.92 V with a 1.2 um node | the node floats once both pfets are off and takes the last channel's charge | the node's diffusion is drawn 1.6 um long, so its junction holds the kick down, and the clock and static inputs gate the pfet on VOUT, so the node is never left floating at the rail |
| S_bot2 and S_ser1 at 2.04 V while ratio 3 pumps back from a 1.8 V rail at VIN 0.45 V | `pumpback_dip.sp`: C2's bottom at -0.23 V with one finger of S_bot2, -0.11 V with six | C2, charged above VIN by the rail in phase B, dumps its excess through S_bot2 when S_top2 closes, and its bottom falls by S_bot2's share of that drop | the sizing tool models the pump-back dip and keeps every switch 30 mV under the oxide rating (`operating: pump_back_margin_v`, `doc/sizing.md`); the new sizing gives S_bot2 two fingers |

Two new excesses came up in the whole pump after these fixes, and both were coupling between wires:

- **`g_bot1` kicked 0.16 V above VOUT** (1.957 V on S_bot1 and its driver, ratio_ss_0, A +12.2 ns). g_bot1 rises one gate ahead of g_bot2 and g_bot3, which the ratio gates, and its gate track in the lower channel lay between theirs, coupled to them by 3.7 and 3.3 fF. The gates that every ratio clocks now form a group of their own in the lower channel, a pitch away from the gated ones (`src/amapump/tile/top.py`). S_bot1 now reaches 1.902 V.
- **The RC node of the delay cell kicked below VSS in the channel** (1.954 V on the pfet of `pal_b`'s NAND, ff_60). With the delay cell's RC node as its output, `pa_d` ran along the channel and was kicked to -0.13 V by `phase_b` falling beside it (0.75 fF), while `pb_b` lifted `pal_b` to 1.83 V (6.3 fF). The output inverter keeps the slow node inside the cell, and the phase bus is ordered so that no net lies beside its own inverse (`src/amapump/logic.py`).

The dead time at ff_60 with a 1.8 V rail is in `doc/logic_strip.md`.

## Results

`make stress` on 2026-12-23 on the committed pump (the resize with the control table and the channel rule below), four runs at a time on cores of their own, 7 minutes 11 seconds from the extracted pump to the report. Two gating runs exceed the oxide rating, both on one device, and both stand in `signoff/pending`.

| Run | Corner | Worst device | Pair | Volts | At (us) | Phase |
|---|---|---|---|---:|---:|---|
| load_tt_27 | tt_27 | X305 (d VIN, g g_top1, s c1t, b VSS) | gate-body off | 1.550 | 16.9537 | B +4.6 ns |
| load_ss_0 | ss_0 | X305 | gate-body off | 1.533 | 16.9574 | B +8.2 ns |
| load_ss_60 | ss_60 | X305 | gate-body off | 1.532 | 16.9553 | B +6.1 ns |
| load_ff_0 | ff_0 | X305 | gate-body off | 1.529 | 16.9532 | B +4.0 ns |
| load_ff_60 | ff_60 | X305 | gate-body off | 1.525 | 16.9527 | B +3.6 ns |
| light_tt_27 | tt_27 | X305 | gate-body off | 1.540 | 222.2273 | B +5.1 ns |
| light_ss_0 | ss_0 | X305 | gate-body off | 1.521 | 222.2312 | B +9.0 ns |
| light_ss_60 | ss_60 | X305 | gate-body off | 1.520 | 222.2288 | B +6.6 ns |
| light_ff_0 | ff_0 | X305 | gate-body off | 1.517 | 222.2264 | B +4.2 ns |
| light_ff_60 | ff_60 | X305 | gate-body off | 1.500 | 222.2261 | B +3.9 ns |
| enable_r3_0.6_tt_27 | tt_27 | X929 (d xlogic_xnand9_n1, g xlogic_pa_b, s xlogic_on_s_bot3, b VSS) | drain-source | 1.932 | 2.0129 | A +12.9 ns |
| enable_r3_0.6_ss_0 | ss_0 | X929 | drain-source | 1.965 | 6.2388 | B +1.5 ns |
| enable_r3_0.6_ff_60 | ff_60 | X585 (d xlogic_xbst2_x, g xlogic_on_s_top2, s VOUT, b VOUT) | drain-source | 1.917 | 2.0101 | A +10.1 ns |
| enable_r4_0.45_tt_27 | tt_27 | X585 | drain-source | 1.916 | 2.0129 | A +12.9 ns |
| enable_r4_0.45_ss_0 | ss_0 | X230 (d xlogic_r0, g xlogic_r0_b, s VOUT, b VOUT) | drain-source | 1.919 | 2.0029 | A +2.9 ns |
| enable_r4_0.45_ff_60 | ff_60 | X585 | drain-source | 1.924 | 2.0102 | A +10.2 ns |
| enable_r4_0.6_tt_27 (printed) | tt_27 | X865 (d c3t, g g_out3, s VOUT, b VOUT) | gate-drain | 2.020 | 14.7531 | B +41.3 ns |
| ratio_tt_27 | tt_27 | X929 | drain-source | 1.934 | 2.0148 | A +14.8 ns |
| ratio_ss_0 | ss_0 | X929 | drain-source | 1.972 | 6.2388 | B +1.5 ns |
| ratio_ff_60 | ff_60 | X174 (d VSS, g g_bot2, s c2b, b VSS) | gate-source | 1.914 | 10.4895 | A +14.9 ns |
| ratio_drifted_tt_27 (printed) | tt_27 | X482 (d c2t, g g_ser2, s c3b, b VOUT) | gate-source | 2.242 | 2.0156 | A +15.6 ns |
| leak_tt_27 | tt_27 | X231 (d xlogic_xr0_dff1_m2, g EN, s VOUT, b VOUT) | gate-source | 1.800 | after 100 s | disabled |
| leak_ss_0 | ss_0 | X231 | gate-source | 1.800 | after 100 s | disabled |
| leak_ff_60 | ff_60 | X231 | gate-source | 1.800 | after 100 s | disabled |

The two excesses are X929, an nfet of the decoder NAND that makes `on_s_bot3` from `pa_b` and `t_en_s_sel_4_b_n`, 15 and 22 mV over 1.95 V at ss_0 at the start of phase B with a 1.8 V rail. At ratio 3 that NAND's output rests high, held by a unit pfet, and the first driver stages of S_bot1 and S_bot2 (`g_bot1_d0`, `g_bot2_d0`), which rise at that moment, couple to it by 0.98 and 1.55 fF in the channel. As far as that coupling tells, they kick it over VOUT while the stack node below stays at VSS. No probe of it alone was run. The resize gave S_bot1 to S_bot3 two-stage drivers, which brought those nets into the channel.

The first run of the resized pump, in `.ci/run` of 2026-12-23 at commit 06995fd, found 1.993 to 2.033 V on X712, the lower nfet of the same NAND, in the three RATIO runs. Its output `t_en_s_sel_4_b_n` ran for 117 um on the track beside its own input `sel_4_b` (8.8 fF), which falls as the output rises. The channel router now never puts an inverting gate's output on the track beside one of its own inputs where the two overlap, and leaves a track empty where nothing else fits (`_assign_tracks` in `src/amapump/tile/logic_strip.py`), which cost one track of 0.65 um. X712 is within its rating since, and X929 took the worst figure of those runs.

The power-stage switches stay under 1.92 V in the gating runs (1.914 V on S_bot2 in ratio_ff_60). The printed runs, which gate nothing, rose with the resize: 2.020 V on S_out3 at ratio 4 and VIN 0.6 V (2.055 V before), outside the rated range, and 2.242 V on S_ser2 in the RATIO run with the parked capacitor's plates drifted to VOUT (1.938 V before).

CI runs the gating runs with the load and light-load runs at tt_27 only (`.ci/run`), because the whole check beside the sign-off run took CI close to its hour. The other corners of those runs, which stay 0.4 V or more under the rating above, are covered by this run.

## Listed misses

An excess that the project accepts for now stands in `signoff/pending` as one row per gating run and device. The key is `stress:RUN:DEVICE`, and the reason begins with the device's highest figure over its limit and the pair it was found on:

```
stress:enable_r3_0.6_tt_27:X699       worst 2.330 V, drain-source: the EN synchroniser's delay stage (en_s_d) is kicked ...
```

The listed figure covers every pair of the rating that the named pair belongs to (oxide or junction). `make stress` judges every excess and every row:

- An excess on a device that has no row for that run fails, also when the run has rows for other devices.
- A listed device whose figure exceeds the listed one by more than 5 mV fails.
- A listed device that is within its limit now fails until its row is removed.
- A row that names a run or a device that was not judged, or a printed run, fails. A row in another form, such as the earlier `stress:RUN`, stops the check.
- The rows of runs left out with `--only` or `--light-corners` are counted in the output and not checked.

The first strip held 232 listed excesses on 34 devices, and the redrawn strip none. The resized pump holds the two rows above.

## Hand check

From `make stress` of 2026-12-22 on the redrawn strip. In phase B the k-th stacked capacitor's bottom sits on k - 1 capacitors charged to VIN, above VIN itself, so its bottom switch S_bot[k], off, holds k x VIN from drain to source. The enable runs hold the rail at exactly ratio x VIN, so no charge moves in phase B, and the check reads every finger of S_bot[k] in the middle of the last phase B against k x VIN within 5 %.

| Run | S_bot1 (V) | S_bot2 (V) | S_bot3 (V) | k x VIN (V) |
|---|---:|---:|---:|---|
| enable_r4_0.45, each corner | 0.450 | 0.893 to 0.894 | 1.339 to 1.341 | 0.45, 0.90, 1.35 |
| enable_r3_0.6, each corner | 0.600 | 1.195 to 1.196 | parked | 0.60, 1.20 |

Reading the wrong switch or the wrong terminal pair would give 0.45 or 0.90 V on S_bot3, and a factor of 2 would give 0.68 or 2.7 V. `tests/test_stress.py` repeats the ratio-4 figures on a 40-row excerpt of enable_r4_0.45_tt_27.

## Known weaknesses

- The least margin is 8 mV (1.942 V on a decoder NOR's stack node, ratio_ss_0), and most of the worst figures come from coupling between wires. They depend on the annealed cell order and the channel's tracks: between two builds of this redraw that differed only in a stack node's length, which moved the placement, the worst figure went from 1.945 V to 1.957 V. A change to the strip can therefore move a figure over the rating without any change to the circuit, and only a new `make stress` shows it.
- Pumping back is run at VIN 0.45 V only, the lowest VIN at which a ratio reaches the 1.8 V rail (ratio 4). An input that dims further under a charged rail was not run: the excess that C1 and C2 hand back in phase A grows with the rail's excess over ratio x VIN (0.45 V at VIN 0.45 V, 0.9 V at VIN 0.30 V, ratio 3), and so does the dip of the bottom plates and the boosted gates' lift above VIN + VOUT. The sizing tool's pump-back constraint covers the same VIN 0.45 V point.
- The light-load window of 200 ns after each edge was chosen at tt_27 alone, on the first strip at its 9 kHz clock, and compared with a run held to 1 ns throughout only over its first 115 us. In the runs of the redrawn strip every light-load worst figure falls 4.0 to 9.0 ns after an edge, well inside the window, but the tails were not measured again.
- The leak run at ss_0 does not start from an operating point, because ngspice finds none, and after its 100 s the flying nodes are still moving. It judges a state on the way to the leakage equilibrium at ss_0, not the equilibrium itself.
- The load and light-load runs last 2.5 periods, to keep `make stress` short.
- The threshold that defines off is one number for all four kinds. On the first strip it decided the verdict only on the boosted nfets (S_top, S_in and their cells' MBB), whose gates reached 2.02 to 2.18 V above VSS while their channels were formed with 1.42 to 1.58 V of overdrive, so a threshold above 1.42 V would have failed them. This was not measured again on the redrawn strip.
- The waveforms of one `make stress` take about 1.1 GB in its work folder.
