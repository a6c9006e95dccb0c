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

- The netlist's 608 MIM capacitors have no body terminal and are not judged, and the 1279 `Cw` cards are wiring, not devices. A diode card, if extraction writes one, is judged as a junction. Any other card, a kit device without a rating (a 3.3 V device, for example), a second subcircuit or a cut file stops the check.
- Forward bias is not a rating, but the largest forward bias of each run is printed, because it marks a node driven outside the rails.
- Each run but the leak runs starts from uic with every node at 0 V except the sources, a start that no real rail makes. The first 1 us, with EN still low, is therefore not judged, and its worst figure is printed (2.107 V on X255, 0.4 ns into the run).
- A missing tool, netlist, bench parameter file or specification entry, a time-out (900 s), an ngspice error or unconverged step, a waveform file that is missing, cut, garbled or ends before the run's stop, a device net that the waveforms lack, a written step longer than its window allows (below) and a leak run that does not hold still all fail the check.

## Runs

Every run uses gear integration and a reltol of 1e-4 as in the load bench, and one ngspice thread. The runs at 125 kHz and the held-rail runs take a maximum time step of 1 ns over their whole length. The light-load runs hold it to 1 ns in a window round every CLK and EN edge, and the leak runs, which have no edge, follow the leak bench (both below). Phase A is CLK high.

| Run | Corners | VIN | Ratio | Rail | Start | Length | Gating |
|---|---|---|---|---|---|---|---|
| `load_*` | all five locked | 0.45 V | 3 | 20 pF and 100 nA, as in the load bench | the predicted steady state of `indoor_pump_bench.spice`, EN at a quarter period | 2.5 periods at 125 kHz | yes |
| `light_*` | all five locked | 0.45 V | 3 | 20 pF and 10 nA, as in the load bench | the predicted steady state at 10 nA, EN at a quarter period | 2.5 periods at 9 kHz | yes |
| `enable_r3_0.6_*` | tt_27, ss_0, ff_60 | 0.6 V | 3 | 1.8 V held | every flying capacitor at 0 V, EN 0.5 us before the first phase A | 2 periods after it | yes |
| `enable_r4_0.45_*` | tt_27, ss_0, ff_60 | 0.45 V | 4 | 1.8 V held | as above | 2 periods | yes |
| `enable_r4_0.6_tt_27` | tt_27 | 0.6 V | 4 | 1.8 V held | as above | 2 periods | no, printed |
| `ratio_*` | tt_27, ss_0, ff_60 | 0.45 V | 3, with the pins changed to 4 in the middle of the first phase A and back to 3 in the middle of the second phase B, each taking effect at the next phase A | 1.8 V held | C1 and C2 at VIN, both plates of the parked C3 at VOUT | 3 periods | yes |
| `ratio_drifted_tt_27` | tt_27 | 0.45 V | as above | 1.8 V held | C1 and C2 at VIN, the parked C3 with its top at VOUT and its bottom at VSS | 3 periods | no, printed |
| `leak_*` | tt_27, ss_0, ff_60 | 0.6 V | pins low | 1.8 V held | ngspice's operating point with EN low, then the leak bench's 100 s | one period at 125 kHz after the 100 s | yes |

The load points come from the limits file, the binding rows for `load_*` and the stretch row efficiency_10n for `light_*`, and each clock from the sizing file's `load_clocks` (125 kHz and 9 kHz). The held runs and the leak runs take VIN from `operating: vin_max` and the rail from `operating: vout_max`. Ratio 4 at VIN 0.6 V is outside the rated range, because its stack reaches 2.4 V by design (Operating range in the architecture), so that run is printed and gates nothing. The gating RATIO runs start the parked capacitor with both plates near VOUT, as after a long disable. The printed one starts it charged to the rail, which is the drift of the design review's finding R21 (the parked C3 drifting towards VOUT while its bottom is held at VSS) that holding the parked gate at VOUT prevents.

## Time step of the light-load runs

At 9 kHz a run held to 1 ns throughout takes about 111,000 steps a period. A run of `light_tt_27` to 115 us with a 1 ns maximum step took 471 s, so the whole run would run past the 900 s time-out. The light-load deck therefore adds a PWL source, `VGRID`, whose points lie 1 ns apart from 10 ns before each CLK and EN edge to 200 ns after it. ngspice ends a step at every source breakpoint, so no step in a window is longer than 1 ns, and elsewhere it may take up to a hundredth of a period (1.1 us). The CLK and EN references of the light-load deck are PWL sources whose corners are written with the same text as points of the grid. With the corners written to nine digits and the grid to twelve, a corner and a grid point fell 2 fs apart in a trial run, and ngspice took a step between them that wrdata printed as two rows with one time. The light-load and leak runs also write their waveforms with sixteen digits, because nine resolve only 1 ps at their late times, and in a trial run ngspice cut its step below that 35 ns after a CLK edge.

The check does not rely on the deck. It reads the time column of the written waveforms and fails a run if any step that lies partly in a window is longer than 1 ns, within the resolution of the written times (1e-12 of the time, about 0.3 fs at the end of a light-load run). The runs that hold 1 ns throughout are read the same way over their whole length, within 1e-8 of the time, since wrdata prints nine digits there.

The window was chosen from `light_tt_27` run by hand on 2026-12-22 with windows of 1000 points. The table gives the last time after each edge at which any device net still moved faster than a given rate.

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

## Leak runs

The leak bench holds the rail with EN, CLK and RATIO low, starts from ngspice's operating point, where leakage alone sets the flying nodes, and reads its figure at the end of a 100 s transient with steps of up to 1 s. A leak run repeats that transient at a 1.8 V rail and VIN 0.6 V, with the bench's gmin (1e-18 S) and abstol (1e-15 A), and is judged over one period of the design clock after it (8 us, with a breakpoint every 80 ns). The flying nodes therefore start where the leak bench has them when it reads its figure, after a long disable. The enable runs already judge the disabled pump with every flying capacitor at 0 V (from 1 to 1.5 us). Every net must hold within 5 mV over the judged period, because the state is static.

| Run | Start | c1t | c1b | c2t | c2b | c3t | c3b |
|---|---|---:|---:|---:|---:|---:|---:|
| leak_tt_27 | operating point | 1.787 | 0.034 | 1.798 | 1.786 | 1.800 | 1.786 |
| leak_ss_0 | transient fallback, then 100 s | 1.503 | 1.458 | 1.783 | 1.689 | 1.791 | 1.737 |
| leak_ff_60 | operating point | 1.797 | 0.035 | 1.799 | 1.796 | 1.800 | 1.795 |

The flying nodes in volts where the judged period begins (`make stress`, 2026-12-22). At tt_27 (by true gmin stepping) and at ff_60 ngspice finds the operating point, and the flying nodes move by less than 0.1 mV over the 100 s. At ss_0 every stepping method fails. It failed as well with gmin from 1e-15 to 1e-17 S, abstol of 1e-12 and 1e-17 A, a reltol of 1e-3, 1000 iterations and a nodeset of every node from the tt_27 operating point, all tried by hand on 2026-12-22. ngspice then starts from its transient fallback, with every flying node at 0.04 to 0.06 V, and over the 100 s they rise to the figures above and are still moving. The ss_0 run therefore judges the pump on its way to the leakage state. A longer settling needs a larger step, and with a maximum step of 10 s or more the fallback itself stopped on a time step too small.

With every node static and between VSS and the held rail, no pair can see more than 1.8 V, so a leak run exceeds a rating only if a node is held outside the rails.

## Results

`make stress` on 2026-12-22, on the committed sizing, two runs at a time on 2 cores (`taskset -c 0,1 make stress STRESS_JOBS=2`): 15 minutes 40 seconds from the layout to the report. Other jobs kept the machine's load average near 3 during that run, and the runs took about twice as long as in the run of the same 16 before these were added (6 minutes 21 seconds, 41 to 49 s a load run). In it the load runs took 87 to 95 s, the enable runs 83 to 104 s and the RATIO runs 123 to 133 s. The light-load runs took 23 to 34 s and the leak runs 4 to 41 s, 197 s of ngspice in all against 1599 s for the others, so the eight new runs add about an eighth to `make stress`. CI therefore runs the light-load runs at all five locked corners.

| Run | Corner | Worst device | Pair | Volts | At (us) | Phase |
|---|---|---|---|---:|---:|---|
| load_tt_27 | tt_27 | X699 (d xlogic_en_s_d, g xlogic_en_s_d_m, s VOUT, b VOUT) | drain-source | 1.634 | 4.0100 | A +10.0 ns |
| load_ss_0 | ss_0 | X699, same nets | drain-source | 1.676 | 4.0191 | A +19.1 ns |
| load_ss_60 | ss_60 | X699 | drain-source | 1.637 | 4.0128 | A +12.8 ns |
| load_ff_0 | ff_0 | X699 | drain-source | 1.624 | 4.0076 | A +7.6 ns |
| load_ff_60 | ff_60 | X699 | drain-source | 1.577 | 4.0062 | A +6.2 ns |
| enable_r3_0.6_tt_27 | tt_27 | X699 | drain-source | 2.330 | 2.0028 | A +2.8 ns |
| enable_r3_0.6_ss_0 | ss_0 | X699 | drain-source | 2.377 | 2.0036 | A +3.6 ns |
| enable_r3_0.6_ff_60 | ff_60 | X699 | drain-source | 2.264 | 2.0023 | A +2.3 ns |
| enable_r4_0.45_tt_27 | tt_27 | X699 | drain-source | 2.335 | 2.0028 | A +2.8 ns |
| enable_r4_0.45_ss_0 | ss_0 | X699 | drain-source | 2.373 | 2.0036 | A +3.6 ns |
| enable_r4_0.45_ff_60 | ff_60 | X699 | drain-source | 2.269 | 2.0023 | A +2.3 ns |
| enable_r4_0.6_tt_27 (printed) | tt_27 | X699 | drain-source | 2.333 | 2.0028 | A +2.8 ns |
| ratio_tt_27 | tt_27 | X699 | drain-source | 2.332 | 2.0028 | A +2.8 ns |
| ratio_ss_0 | ss_0 | X699 | drain-source | 2.377 | 2.0036 | A +3.6 ns |
| ratio_ff_60 | ff_60 | X699 | drain-source | 2.263 | 2.0023 | A +2.3 ns |
| ratio_drifted_tt_27 (printed) | tt_27 | X699 | drain-source | 2.331 | 2.0028 | A +2.8 ns |
| light_tt_27 | tt_27 | X699 | drain-source | 1.611 | 55.5665 | A +10.9 ns |
| light_ss_0 | ss_0 | X699 | drain-source | 1.653 | 55.5773 | A +21.7 ns |
| light_ss_60 | ss_60 | X699 | drain-source | 1.613 | 55.5694 | A +13.9 ns |
| light_ff_0 | ff_0 | X699 | drain-source | 1.603 | 55.5638 | A +8.2 ns |
| light_ff_60 | ff_60 | X699 | drain-source | 1.538 | 55.5623 | A +6.8 ns |
| leak_tt_27 | tt_27 | X55 (d xlogic_xen_dff1_m2, g EN, s VOUT, b VOUT) | gate-source | 1.800 | after 100 s | disabled |
| leak_ss_0 | ss_0 | X55 | gate-source | 1.800 | after 100 s | disabled |
| leak_ff_60 | ff_60 | X55 | gate-source | 1.800 | after 100 s | disabled |

The worst junction figure of every run but the leak runs is the same event seen from X699's n-well (1.538 to 2.377 V reverse), well within 3.3 V. In the leak runs it is a pfet's n-well at the held rail, 1.800 V above VSS. The boost wells reach 1.48 V above VSS at the load bench's rail and 2.17 V at a 1.8 V rail and VIN 0.6 V. The worst gate-body figure of an off device is 1.90 V (X34, ss_0).

The five load runs and the five light-load runs pass. At 10 nA the worst figure is the same delay-stage event as at 100 nA, 23 mV lower at ss_0, and every light-load run has it in the first phase A. The three leak runs pass with 1.800 V, the held rail across EN's gate, and no node more than 1 mV outside the rails. All nine gating runs at the 1.8 V rail with the pump enabled exceed the oxide rating, and their excesses are listed misses (below).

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

The nine gating runs at a 1.8 V rail hold 232 listed excesses on 34 devices (19 to 33 a run), all on the oxide rating, from the `make stress` of 2026-12-22. The report keeps its table of every device over a limit and adds the verdict of every row.

## Excesses

The first excess is not an artefact of the time step: rerun by hand with a 20 ps step and a reltol of 1e-5, it gave -0.548 V (gear) and -0.551 V (trapezoidal) on `xlogic_en_s_d` against -0.535 V in the check. Times over 1.95 V are the longest single stretch in any gating run.

- **Delay cells of the logic strip, at every CLK edge.** The output of each slow delay stage, whose pull-down is the 0.42 x 5 um nfet_01v8 (X255 on `xlogic_en_s_d` in the EN synchroniser, X46 on `xlogic_pa_d` and X739 on `xlogic_pb_d` in the non-overlap latch), is kicked outside the rails when that long nfet's gate switches: down to -0.58 V when it turns off and up to 0.43 V above VOUT when it turns on, because the long channel's charge lands on a node of a few fF. The stage's pfet (X699, X711, X426) and the gates that the node drives (X704, X125, X505, X717, X188, X562, X780) see 2.18 to 2.38 V from drain to source or across the gate oxide, for 0.4 to 0.9 ns at each phase edge, at every corner. At the 1.25 V rail of the load runs the same event gives 1.58 to 1.68 V.
- **Boost cells, at each boost.** When a boost cell's ON rises, X falls to BB and MX joins the charged boost capacitor to the switch's gate. The charge shared onto the gate pulls BT down by about 0.5 V and drags BB, and X with it, to -0.37 V before MBB lets BB follow the far terminal. MXP and MXN of every boost cell then see 2.10 to 2.17 V for about 0.9 ns (X850 and X58 of S_top3, X453 and X554 of S_top2, X38 and X392 of S_top1 at A +6.7 ns, X415 and X515 of S_in at B +7.6 ns, ss_0). BT falls 0.66 V below VOUT, which forward-biases MC's drain into its well (X289). In the same event MX and MC of S_in (X592, X836) and its cascode (X160) reach 1.98 V for 0.35 ns.
- **Floating nodes of series stacks, for half a period.** The node between the two series pfets of a NOR gate floats once both are off and stays where the last edge left it, 0.16 to 0.18 V above VOUT, and the node between MBB and MBE of a parkable boost cell stays 0.15 V below VSS while C3's top is at the rail. X478 (d xlogic_xnor2_p1, g xlogic_clk_p, s xlogic_phase_b), X340 (xlogic_xnor9_p1), X596 (xlogic_xnor6_p1) and X689 (xlogic_xnor1_p1) hold 1.95 to 1.98 V from drain to source for about 4 us, and X117 (d c3t, g xlogic_t_pal_sel_4_p, s xlogic_xbst3_bf) 1.98 V for 3.3 us. X608 (xlogic_xbst2_bf) holds 1.96 V for 6 ns.
- **C3 charged to the rail at the first phase A** (the printed drifted RATIO run only; with both of C3's plates at VOUT the gating runs stay within 1.95 V on S_bot3 and S_ser2). S_top3 pulls C3's top from 1.8 V to VIN faster than the single finger of S_bot3 holds its bottom, so `c3b` falls to -0.40 V at A +7.8 ns (ff_60). S_bot3 (X828, gate-drain) and S_ser2 (X71, gate-source) see 2.13 to 2.20 V, for 164 ns at tt.
- **Ratio 3 pumping back from the 1.8 V rail at VIN 0.45 V** (RATIO runs). In phase B the rail charges C1 and C2 above VIN (C2 to about 0.75 V), and at the next phase A `c2b` falls to -0.24 V at A +8.7 ns. S_bot2 (X148) sees 2.040 V and the four fingers of S_ser1 (X37, X132, X194, X197) 2.037 V, for 39 ns. This state is allowed (Operating range in the architecture), since the pins may hold ratio 3 while VIN is below a third of the rail.

The printed run (ratio 4 at VIN 0.6 V) holds the same delay and boost figures. On the power stage its worst is 2.014 V on S_top3 (X176, gate-source) and S_out3 (X587, gate-drain) at B +40 ns in the second period, when C3's top reaches 2.01 V before the held rail takes the charge.

The power-stage switches outside the last case stay within 1.95 V in every gating run: S_bot1 at 1.885 V, S_bot3 at 1.891 V, the bootstrapped switches at 1.924 V and less (S_top3 gate-source, ratio_ff_60), S_ser2 at 1.927 V and the output switches at 1.849 V and less.

## Fixes the excesses need

The delay stage drives its output through the long nfet's own gate, so the channel charge of that 0.42 x 5 um device lands on a node of a few fF. Two other pull-downs were drawn, checked in DRC and LVS and run in a scratch copy on 2026-12-22, and neither was kept:

| Pull-down of the delay node | Least dead time, ff_60, 1.8 V rail | Worst stress, gating runs | Why it was dropped |
|---|---|---|---|
| 0.42 x 5 um nfet driven by the stage's input (as built) | 2.39 ns | 2.377 V on the delay stage | the excess above |
| short switch on the node, over the long nfet with its gate at VOUT | 1.39 ns (1.23 ns at L 10 um) | 2.18 V, now on the boost cells | the node shares its charge with the long channel as the switch closes and falls at once, so the dead time misses 2 ns |
| long nfet with its gate at VOUT on the node, over a short switch to VSS | 2.71 ns | 2.262 V on pb_d | the long channel forms as the switch pulls its source down, and the inversion charge it takes from the node kicks it 0.45 V above VOUT |

A load capacitor on the delay node would hold the kick down, but about 40 fF on pa_d and pb_d adds about 11 nA of control current at a 1.2 V rail and 125 kHz, which costs about 5 mV of Vout at VIN 0.40 V, as much as the mismatch row's margin. The delay stage therefore needs a different structure, which is not drawn yet.

The boost cell's BB node needs a path that holds it at VSS while the boost capacitor's charge is shared onto the gate, or a smaller share of that charge taken from BB. This is not drawn either, so both stand as listed misses.

## Hand check

In phase B the k-th stacked capacitor's bottom sits on k - 1 capacitors charged to VIN, above VIN itself, so its bottom switch S_bot[k], off, holds k x VIN from drain to source. The enable runs hold the rail at exactly ratio x VIN, so no charge moves in phase B, and the check reads every finger of S_bot[k] in the middle of the last phase B against k x VIN within 5 %.

| Run | S_bot1 (V) | S_bot2 (V) | S_bot3 (V) | k x VIN (V) |
|---|---:|---:|---:|---|
| enable_r4_0.45, each corner | 0.450 | 0.893 to 0.894 | 1.339 to 1.341 | 0.45, 0.90, 1.35 |
| enable_r3_0.6, each corner | 0.600 | 1.195 to 1.196 | parked | 0.60, 1.20 |

Reading the wrong switch or the wrong terminal pair would give 0.45 or 0.90 V on S_bot3, and a factor of 2 would give 0.68 or 2.7 V. `tests/test_stress.py` repeats the ratio-4 figures on a 40-row excerpt of enable_r4_0.45_tt_27.

## Known weaknesses

- The light-load window of 200 ns after each edge was chosen at tt_27 alone and compared with a run held to 1 ns throughout only over its first 115 us. The other corners' worst figures fall between 6.8 and 21.7 ns after the edge, well inside it, but their tails were not measured.
- The leak run at ss_0 does not start from an operating point, because ngspice finds none, and after the leak bench's 100 s its flying nodes are still moving. It judges a state on the way to the leakage equilibrium at ss_0, not the equilibrium itself.
- The load and light-load runs last 2.5 periods, to keep `make stress` short. Their worst figure is in the first period after EN in every corner.
- The threshold that defines off is one number for all four kinds. It decides the verdict only on the boosted nfets (S_top, S_in and their cells' MBB), whose gates reach 2.02 to 2.18 V above VSS while their channels are formed with 1.42 to 1.58 V of overdrive. A threshold above 1.42 V would fail them.
- The waveforms of one `make stress` take 780 MB in `build/stress`.
