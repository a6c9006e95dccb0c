# Sizing the indoor pump

`amapump size specs/indoor_pump.yaml` turns the specification into the committed sizing, `designs/indoor_pump.json`. It predicts every binding row at each corner from device tables, a charge-flow analysis of the topology and a loss model, and it searches the discrete layout grid for the sizing with the best worst-corner efficiency at the binding point (VIN 0.45 V, ratio 3, 100 nA) that meets every row with its design margin. CI reruns it and compares the result with the committed file byte for byte (`make check-size`), so the committed sizing is always what the tool makes of the specification.

Every figure below is a prediction of the tool. None is a simulation of the pump, and the extracted pump is first measured in the whole-pump work.

## Device tables

`amapump characterise` runs ngspice once for each finger size of the switch grid (nfet_01v8_lvt, pfet_01v8_lvt) and the logic grid (nfet_01v8, pfet_01v8_hvt) at tt, ss and ff, each at 0, 27 and 60 C. It writes `data/devices/sky130.json` with:

- on-resistance at 10 mV against gate-source voltage and source-body voltage;
- off current with the gate at the body, against source-body and drain-source voltage, at both terminals, so that the body current is kept;
- gate charge and junction charge against voltage.

ngspice's default gmin (1 pS across every junction) and abstol (1 pA) are the size of an off finger's leakage. In a first run they showed up as a pfet junction current of exactly 1 pS times its voltage, and as an nfet off current that fell with drain voltage. The decks set both far lower.

Sizes whose model aborts at a corner are dropped and named in the table. The run of 2026-12-21 dropped pfet_01v8_lvt 0.55 x 1.0 and 0.55 x 1.5 um at ff ("Pclm is not positive", the plan's finding R4) and pfet_01v8_hvt 0.42 x 0.5 um at ss ("Dsub is negative"). The MIM capacitance per corner comes from the kit's model at cap low, typ and high (179.96, 206.05 and 234.06 fF for the 10 x 10 um unit). The plate ratios come from `signoff extract` of the lone unit: 1.45 % bottom plate, 0.61 % top plate, and 4.0 % of met4 over met3 in parallel with the capacitor.

## Charge flow and losses

The topology is data (`src/amapump/topologies/`). For each ratio the tool solves the charge balance of both phases as linear algebra for the charge multipliers. Where the balance leaves freedom (a parked capacitor), it takes the flow with the least capacitor energy. The slow- and fast-switching impedances are combined as the root of the sum of their squares.

Every charge that does not reach the load is handled as an injection into the same network. The plate and junction charge of each node swinging between the phases, and the leakage of each off switch at its voltage, give both the charge they draw from VIN and the load-independent drop of Vout that their flow through the flying capacitors causes (the plan's finding R2). At the review's ratios (1.2 % and 0.36 %) and VIN 0.40 V this is 16.8 mV by hand and in the model. A time-stepping simulation in the tests agrees within 1.6 %.

The control current is drawn from VOUT, so the stage delivers it on top of the load:

- the gate charge of every switch that toggles at the ratio, with a driver tapered by a fan-out of 4 from a unit inverter of nfet_01v8 0.42/0.15 and pfet_01v8_hvt 0.84/0.15;
- for a boosted switch, the gate at VIN + VOUT times the boost capacitor's share k, and the recharge of that capacitor. A parked boosted switch is held at VOUT without boost (R21) and draws nothing;
- the clock generator, latches and decoder, taken as 24 unit gates that each switch once a period, plus 30 fF of phase bus. This is an estimate until the logic strip is extracted.

A boosted switch conducts with VOUT - VIN (1 - k) of gate drive (R15). Every nfet that carries charge must keep 0.5 V of drive at the slow corners. The disabled state (every switch off, the flying nodes floating) is solved for the node voltages at which each node's leakage balances. Each lone node is found by regula falsi, and each pair joined by a switch is found together.

## Search

The variables are the array's rows, the columns of each flying capacitor, the clock, each switch's finger count, width and length on the grid, and the side of each boost capacitor: 45 in all. scipy's differential evolution runs with seed 11 over 250 generations of 90 sizings. A coordinate search over one-step neighbours then polishes the result. The fitness is the negative of the worst-corner efficiency, with any shortfall against a constraint scored far worse. A weight of 1e-6 per um2 of switch gate and boost capacitor settles sizes that do not move the efficiency on the smaller one. Fitness values are rounded to 1e-9, so a tie breaks the same way on every machine. numpy and scipy are pinned for the same reason.

The constraints at each of the 9 corners (tt, ss and ff at 0, 27 and 60 C, each process with its locked res and cap setting) are:

| Row or point | Constraint |
|---|---|
| vout_ratio3 | Vout at least 1.22 V (20 mV of margin) |
| mismatch_yield | Vout at VIN 0.40 V at least 1.12 V |
| efficiency_ratio3 | at least 35 % |
| reverse_leakage | at most 2.5 nA at VIN 0, 0.3 and 0.6 V, half the limit |
| area | at most 95,000 um2 from the tiler's floorplan, while the logic strip and wiring are estimates |
| design points | ratio 4 from 0.35 V into 1.2 V, ratio 2 from 0.60 V into 1.0 V, ratio 3 from 0.60 V into 1.2 V: half the current of ideal switches and the binding rows' 100 nA net |
| drive | 0.5 V of gate drive on every charge-carrying nfet at ss |
| pumping back | while a ratio below a 1.8 V rail runs at the lowest VIN that charged the rail (ratio 3 at VIN 0.45 V, after ratio 4), every bottom plate stays within 1.95 V less the rail less `operating: pump_back_margin_v` (30 mV) of VSS, so 0.120 V |

The pump-back constraint is the model of an operating condition that the stress runs found: a rail charged to 1.8 V at VIN 0.6 V, then a dimmer input with the pins still at ratio 3. In phase B the rail charges every stacked capacitor above VIN, and in phase A each one hands its excess back to VIN through its top switch and up from VSS through its bottom switch, so its bottom plate falls below VSS by the bottom switch's share of the excess, set by the two on-resistances (`Model.pump_back` in `src/amapump/losses.py`). The first sizing gave S_bot2 one finger against six of S_top2, and C2's bottom fell to -0.24 V, which put 2.04 V across S_bot2 and S_ser1. `tests/test_losses.py` checks the model against a hand calculation at one point, and `benches/probes/pumpback_dip.sp` gives -0.23 V with one finger and -0.11 V with six in ngspice.

The clock for the 10 nA stretch row is then chosen as the one with the best worst-corner efficiency that keeps Vout at 1.22 V.

The search runs in one process and numpy's vectorised fitness keeps it on one core, so more cores do not shorten it. Before the pump-back constraint, `make size` on 2026-12-22 took 245.5 s with `taskset -c 0,1` (2 cores) and 231.6 s with all 8 cores of this machine free, with user time equal to wall time in both. With it, on the committed specification, `make size` took 358 s with `taskset -c 2` (one core) while CI and `make logic-runs` kept the other seven busy, user time again equal to wall time, and wrote a `pump.json` equal to `designs/indoor_pump.json`. This is a benchmark, not a timed test, and CI's `make check-size` runs the same command.

## The committed sizing

The run of `make size` on 2026-12-22 (its `build/size/report.md`; `make check-size` compared it byte for byte the same day) gave the committed `designs/indoor_pump.json`. It is the first sizing made with the pump-back constraint, which took a second finger for S_bot2 and shifted the rest of the search. It keeps the boosted-gate model of the previous sizing: 25 fF of wiring on each boosted gate and its capacitor's top, and a boosted gate that sits at k (VOUT + VIN) when on and near k VOUT when parked, k being the boost capacitor's share.

| Part | Size |
|---|---|
| C1, C2, C3 | 286, 156 and 104 units (61.3, 33.4 and 22.3 pF at tt_0) in 26 rows |
| S_bot1, S_bot2, S_bot3 | 2, 2 and 3 x 0.42/0.15 um nfet_01v8_lvt |
| S_top1, S_top2, S_top3, S_in | 3 x 0.6/0.15, 1 x 0.6/0.15, 2 x 0.42/0.15 and 4 x 0.6/0.18 um nfet_01v8_lvt, boosted |
| S_ser1, S_ser2 | 2 x 0.7/0.5, 1 x 0.6/1.5 um pfet_01v8_lvt |
| S_out1, S_out2, S_out3 | 5 x 0.42/0.75, 1 x 0.42/0.5, 1 x 0.42/1.5 um pfet_01v8_lvt |
| Boost capacitors | 10, 8, 6 and 8 um square MIM (S_top1, S_top2, S_top3, S_in) |
| Clock | 119 kHz at 100 nA, 10 kHz at 10 nA |

Its predicted worst corners are 1.267 V for vout_ratio3 (ff_60), 45.5 % for efficiency_ratio3 (tt_60), 1.120 V at VIN 0.40 V (ss_0 and ff_60), 0.46 nA of reverse leakage (ff_60, VIN 0) and 94,418 um2 of area. The pump-back dip is 117 to 120 mV against its 120 mV bound, so that constraint binds, and the mismatch row binds at its 20 mV margin. Plate and junction charge is the largest loss at the binding point (84 to 96 nW of 266 to 280 nW in), then control and boost (47 to 49 nW).

The control estimate (24 unit gates, 1.5 fF of wiring each, 30 fF of phase bus) is the one the first sizing was made with, 36 nA at tt. The drawn logic strip and the top cell's gate wiring draw more than twice that (`doc/logic_strip.md`). With the first strip's extracted figures in its place (23 gates of 5.9 fF and 138 fF of phase bus) a sizing run met no row set within the area: the best needed 102,990 um2 for 35.7 % at the binding point. The estimate is kept, and the miss is listed in `signoff/pending`.

Two predictions bear on the planted faults:

- With C1 cut as its planted patch cuts it, to 156 units (6 of its 11 columns of 26 rows, the fewest whole columns that hold half of its 286), Vout at VIN 0.40 V is 1.109 V at tt, above the 1.10 V of the mismatch row, which runs at tt. The fault is predicted to escape that row by 9 mV, because the tool takes the control current at its pre-layout estimate. On the extracted pump it is caught (`doc/pump.md`).
- S_out2 is one finger of the grid's smallest width, 0.42 x 0.5 um, so the tenth-width fault has no narrower size to go to. The prediction, like the planted patch, takes it to the grid's weakest size instead, 0.42 x 1.5 um (a third of its W/L), and efficiency moves by 0.4 point at most at any corner.

## Checks against ngspice

`tests/test_model_points.py` runs the schematic stage of the committed sizing with ideal phase sources and boosted gates at VIN + VOUT, and compares ngspice with the model with plates, wiring and control set to zero. The charging current into a 1.2 V rail at VIN 0.45 V and ratio 3 (tt, 27 C) and the disabled-state leakage at VIN 0 (ff, 60 C) must agree within 15 % and 25 %. On the committed sizing they gave 366.1 nA simulated against 361.0 nA predicted, and 0.314 nA against 0.312 nA (runs of 2026-12-22). The model proof on the extracted pump is not built.

## Weaknesses

- The plate ratios of the lone unit are pessimistic. In the extracted array (`signoff run`, 2026-12-21) each bottom plate has 0.77 % and each top plate 0.06 %. Plate loss is the largest loss at the binding point, so the predicted efficiency is probably low by several points.
- The control logic and phase bus are the pre-layout estimate, about half of what the drawn strip draws, and the boost's wait on the far terminal (R22) is not modelled.
- The impedance combination is the usual approximation. Its error at the sizing's ratio of fast- to slow-switching impedance (about 0.3) awaits the model proof.
- The search is not exhaustive. Runs of the first sizing with other search settings and the 50 nA design points of a first draft ended between 51.7 % and 53.3 % worst-corner efficiency.
- Stress is checked at ideal node voltages, and pumping back at VIN 0.45 V only. Edges, enable after disable and ratio changes belong to the stress check on extracted runs (`doc/stress.md`).
