# Device voltage stress

`amapump stress` judges every transistor of the flat extracted pump (`build/extracted/indoor_pump.spice`, written by `signoff extract`) against the device ratings of the specification. It writes its own ngspice decks on that netlist, saves the voltage of every net that a device touches, and reports for each run the worst device with its terminal nets, the terminal pair, the voltage, the time and the clock phase. `make stress` extracts the pump and runs it, and exits non-zero on any excess in a gating run that `signoff/pending` does not list, on a failed hand check and on any run that can't be judged. signoff does not judge voltages across devices, so this check is the project's own.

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
- Each run starts from uic with every node at 0 V except the sources, a start that no real rail makes. The first 1 us, with EN still low, is therefore not judged, and its worst figure is printed (2.107 V on X255, 0.4 ns into the run).
- A missing tool, netlist, bench parameter file or specification entry, a time-out (900 s), an ngspice error or unconverged step, a waveform file that is missing, cut, garbled or ends before the run's stop, and a device net that the waveforms lack all fail the check.

## Runs

Every run uses a maximum time step of 1 ns over its whole length, gear integration and a reltol of 1e-4 as in the load bench, and one ngspice thread. Phase A is CLK high.

| Run | Corners | VIN | Ratio | Rail | Start | Length | Gating |
|---|---|---|---|---|---|---|---|
| `load_*` | all five locked | 0.45 V | 3 | 20 pF and 100 nA, as in the load bench | the predicted steady state of `indoor_pump_bench.spice`, EN at a quarter period | 2.5 periods at 125 kHz | yes |
| `enable_r3_0.6_*` | tt_27, ss_0, ff_60 | 0.6 V | 3 | 1.8 V held | every flying capacitor at 0 V, EN 0.5 us before the first phase A | 2 periods after it | yes |
| `enable_r4_0.45_*` | tt_27, ss_0, ff_60 | 0.45 V | 4 | 1.8 V held | as above | 2 periods | yes |
| `enable_r4_0.6_tt_27` | tt_27 | 0.6 V | 4 | 1.8 V held | as above | 2 periods | no, printed |
| `ratio_*` | tt_27, ss_0, ff_60 | 0.45 V | 3, with the pins changed to 4 in the middle of the first phase A and back to 3 in the middle of the second phase B, each taking effect at the next phase A | 1.8 V held | C1 and C2 at VIN, both plates of the parked C3 at VOUT | 3 periods | yes |
| `ratio_drifted_tt_27` | tt_27 | 0.45 V | as above | 1.8 V held | C1 and C2 at VIN, the parked C3 with its top at VOUT and its bottom at VSS | 3 periods | no, printed |

The VIN of each run is taken from `operating: vin_max` and the rail from `operating: vout_max`. Ratio 4 at VIN 0.6 V is outside the rated range, because its stack reaches 2.4 V by design (Operating range in the architecture), so that run is printed and gates nothing. The gating RATIO runs start the parked capacitor with both plates near VOUT, as after a long disable. The printed one starts it charged to the rail, which is the drift of the design review's finding R21 (the parked C3 drifting towards VOUT while its bottom is held at VSS) that holding the parked gate at VOUT prevents.

## Results

`make stress` on 2026-12-22, on the committed sizing, two runs at a time on 2 cores: 6 minutes 21 seconds from the layout to the report. The runs took 41 to 49 s (load), 36 to 42 s (enable) and 51 to 59 s (RATIO) each.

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

The worst junction figure of every run is the same event seen from X699's n-well (1.577 to 2.377 V reverse), well within 3.3 V. The boost wells reach 1.48 V above VSS at the load bench's rail and 2.17 V at a 1.8 V rail and VIN 0.6 V. The worst gate-body figure of an off device is 1.90 V (X34, ss_0).

The five load runs pass. All nine gating runs at the 1.8 V rail exceed the oxide rating. Each stands in `signoff/pending` as `stress:RUN` with its worst figure, so `make stress` passes with listed misses, and it fails on an excess in any other run, on a listed run whose worst figure grows by more than 5 mV, and on a listed run that no longer exceeds.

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

- The load bench's 10 nA point (9 kHz) and the leak bench are not run, although the architecture asks for every bench. At 1 ns steps one period of the 10 nA clock takes 111,000 steps. The leak bench's state (EN low, static pins) is judged only from 1 to 1.5 us of every held run at a 1.8 V rail, and with the flying capacitors where the run starts them, not where leakage leaves them.
- A listed run is held only to its worst figure, so a new excess below that figure on another device of the same run would not fail the check.
- The load runs last 2.5 periods, so that `make stress` stays near 7 minutes on 2 cores. Their worst figure is in the first period after EN in every corner.
- The threshold that defines off is one number for all four kinds. It decides the verdict only on the boosted nfets (S_top, S_in and their cells' MBB), whose gates reach 2.02 to 2.18 V above VSS while their channels are formed with 1.42 to 1.58 V of overdrive. A threshold above 1.42 V would fail them.
- The waveforms of one `make stress` take 640 MB in `build/stress`.
