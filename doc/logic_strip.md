# The logic strip

The logic strip makes every switch's gate signal from CLK, EN and RATIO[1:0], and is supplied from VOUT. It is cell `indoor_pump_logic_strip`, written by `amapump netlist` and drawn by `amapump tile` from the sizing file and the topology's conduction table, and it is signed off as a cell of its own (drc, lvs with pins and device sizes, pex).

## Circuit

All logic is nfet_01v8 and pfet_01v8_hvt, at the sizing file's unit inverter (0.42/0.15 and 0.84/0.15 um).

- **Clock.** CLK is buffered by two inverters (`clk_b`, `clk_p`) and split by a cross-coupled NOR latch. CLK high is phase A. Each NOR waits for the other phase's enabled form (`pa`, `pb`) to fall and then for one delay cell, so the dead time adds to the latency of the enable gating rather than racing it. In each NOR the clock input gates the pfet on VOUT and the delayed phase the pfet at the output, so the node inside the stack is never left floating at the rail.
- **Delay cell.** A unit inverter drives five xhigh_po lanes in series (`delay_res_um`, 55 um of resistor body in the specification) into the gate of an nfet load of 1.4 x `delay_cap_l_um` (1.15 um), whose width sets the dead time (below), and a second unit inverter reads that node inside the cell. Both edges are delayed alike. No long channel switches, so no channel charge lands on the slow node, and the node never runs along the channel beside the phase nets.
- **EN synchroniser and RATIO latch.** Three edge-triggered D flops with an asynchronous clear (`dffr`, a master-slave flop with transmission gates), clocked by the rising edge of phase A and cleared while EN is low. The EN flop's output `en_s` enables the pump only at the start of phase A. `en_t`, which enables the switches that close late (the `closes: late` switches of the topology, S_top[1..3]), is a NOR latch that the first delayed phase A sets and EN's fall clears, so on that edge each S_bot[k] closes one delay before its S_top[k] (R11). RATIO is taken on the same edge, so a new code meets phase A, which is the same connection at every ratio (R16).
- **Decoder.** It is generated from the conduction table, so a new topology needs no new code. For each switch the tool forms one term for the ratios where it conducts in phase A, one for phase B and one for the ratios where it is parked closed (AB). A phase term takes in the parked ratios where that leaves no ratio select at all. The terms are ORed as NAND of NANDs or NOR of NORs, whichever gives the polarity that the driver needs. The ratio selects are merged product terms of the RATIO codes of the port table (00 and 01 select ratio 2, 10 ratio 3, 11 ratio 4).
- **Drivers.** Each plain switch has its own inverter chain of the sizing file's stage sizes. An nfet's gate is high when on, a pfet's low, and with EN low every nfet gate sits at VSS and every pfet gate at VOUT.
- **Bootstrapped gates.** S_top[1..3] and S_in each have a boost cell, a MIM boost capacitor (`bt`, `bb`) drawn as one plate at most 4 um tall, a lift nfet and a pre-charge nfet, described below.

### Boost circuit

| Device | Between | Gate | Body | Job |
|---|---|---|---|---|
| MX | BT and G | X | BT | joins the capacitor's top to the gate |
| MC | VOUT and BT | G | BT | recharges the capacitor to VOUT while the gate is low |
| MXP | VOUT and X | ON | VOUT | holds MX off while off |
| MXN | X and BB | ON | VSS | pulls X to the capacitor's bottom while on |
| MBB | FAR and BB | G | VSS | plain cell only: lets the bottom follow the switch's far terminal |
| MBD | BB and VSS | OFF, or LIFTB when parkable | VSS | holds the bottom at VSS while off or parked |
| MGC | G and PD | VOUT | VSS | cascode of the gate's pull-down |
| MGD | PD and VSS | OFF | VSS | the gate's pull-down |
| lift nfet (own cell) | FAR and BB | ON, or LIFT when parkable | VSS | ties the bottom to the far terminal as the gate closes |
| pre-charge nfet (own cell) | VOUT and G | ON | VSS | lifts the gate to VOUT less a threshold with ON |

While the switch is off, G and BB are at VSS and MC charges the capacitor to VOUT. When ON rises, the pre-charge nfet lifts G towards VOUT less a threshold as a source follower, X falls to BB and MX puts the charged capacitor on the gate, so the switch closes with its gate near VOUT. The lift nfet, and in the plain cell MBB as well, lets the capacitor's bottom follow the switch's far terminal (the flying capacitor's plate), so the gate rises to about VOUT above that terminal. The boost therefore waits by itself until the far terminal has moved, and the gate-drain voltage stays near VOUT even in the first phase A after a long disable with the flying capacitors at 0 V, or when S_in closes onto C1's bottom at VSS in every phase B (R22). X follows BB through MXN, so MX never sees more than VOUT, and the cascode keeps the pull-down's drain-source voltages within VOUT (R20). MX and MC sit in an n-well of their own on BT, which is at most VIN + VOUT (2.4 V) above the substrate, against the 3.3 V junction rating.

Without the lift nfet, sharing the capacitor's charge with the gate pulled BT down and BB with it, to -0.37 V, before MBB could lift BB (`benches/probes/boost_dip.sp`). The pre-charge nfet came with the lift: the gate rises with ON however fast the lift is, and the share takes less of the capacitor's charge.

A switch that the ratio parks closed keeps ON high and LIFT low, so its bottom plate stays at VSS and its gate is held near VOUT by MX and MC without boost (R21). With EN low, ON, LIFT and G are low.

## Layout

The strip is two rows of row cells facing one routing channel, inside a p+ guard ring on VSS with contacts and met1 along its whole length. A met2 ring lies over the ring's met1 on a row of via1 at a 0.6 um pitch all round, and carries the VSS port on the left side. No met2 of the strip crosses the ring, because the channel and the cells keep their met2 inside it and the ports leave in met4.

- Row cells (`src/amapump/tile/logic_cells.py`, `flop_cell.py`) are 5.5 um tall with met1 rails, a p+ tap under VSS and an n+ tap in n-well under VOUT in every cell, so the taps are continuous along each row. The upper row is mirrored so its pins face the channel. The hvtp reaches 0.18 um past the pfets' diffusion, over the n-tap's nsdm, and the strip draws the psdm round each row's p-tap 0.125 um past the row's ends and outer edge, because the cells' tap runs to their edges. The boost cell and the single pfets of the boost circuits keep their own n-well 1.27 um from the row's well. The delay cell's resistor stretch has psdm, no hvtp and no n-well, and keeps 0.525 um from N+ diffusion as Magic asks.
- The node inside a series stack of a NAND or NOR is drawn as 1.6 um of diffusion, so its junction holds down the kick of the last channel to close (`benches/probes/stack_node.sp`).
- Every pin leaves its cell as a met3 stub to a met2 track in the channel. Tracks are assigned by a left-edge algorithm that honours the vertical constraints between the rows' stubs. The clock-phase wires (`phase_a`, `phase_b`, `pa`, `pa_b`, `pal`, `pal_b`, `pb`, `pb_b`) run on neighbouring tracks as the phase bus, at the specification's `phase_bus_pitch_um` (0.65 um), which is also the pitch of the rest of the channel. No net of the bus lies beside its own inverse, which would switch the other way at the same moment.
- The cell order is found by simulated annealing (100,000 moves from a fixed seed) that shortens the nets once folded into the two rows, with the nets that switch every period, the boost capacitors' plates and the ports weighted ten times. The gate ports are drawn towards the strip's left end, nearest the switch strip, and the cells that drive a gate or read a control port sit in the lower row, so every gate leaves downwards.
- The VSS rails join the guard ring's met1 at both ends, and the VOUT rails of both rows join one met3 strap at the left end. Every other port leaves through a met4 strap from one of its pins across its row to the top or bottom edge.

The planted fault `phase_bus_spacing` widens the first phase-bus wire to 0.1 um from the next one, under met2.2's 0.14 um, and must fail drc of the strip.

## Transistor-level runs

`make logic-runs` extracts the logic strip, the switch strip and the capacitor array with `signoff extract` and runs `amapump logic-runs` on them at tt, ss_0 and ff_60, one ngspice thread a run, with a time step of 1 ns or less. Its report is copied to `doc/logic_runs.md`. CI runs the dead-time runs at ff_60 with a 1.8 V rail and the leakage run (`make logic-check`) and fails on a miss.

The dead-time check (`src/amapump/deadtime.py`) counts a switch as conducting once its gate is 0.3 V past its lower terminal (nfet) or under its higher one (pfet), and checks every pair of switches that one ratio puts in phase A only and in phase B only. A RATIO change is judged by the old ratio's pairs up to the middle of the first phase A of the new one, and by the new ratio's after. Each ratio runs from a VIN at which it charges the rail (for example ratio 3 from 0.6 V into 1.8 V), and ratio 2 is left out at a 1.8 V rail, which it can never reach.

The figures below are from `make logic-runs` of 2026-12-23 on the committed strip of the resized pump, with the channel rule that keeps an inverting gate's output off its own inputs (`doc/stress.md`), 33 runs four at a time in 18 min 7 s (`doc/logic_runs.md`).

| Corner | Least dead time at a 0.9 / 1.2 / 1.8 V rail (ns) | Least boosted gate-source voltage, VOUT 1.2 V (V) | Leakage with EN low (nA) |
|---|---|---:|---:|
| tt_27 | 43.44 / 11.06 / 4.50 | 1.036 (S_top3, VIN 0.45 V, ratio 4) | 0.003 |
| ss_0 | 298.87 / 15.23 / 5.30 | 1.019 (S_top2, VIN 0.6 V, ratio 3) | 0.002 |
| ff_60 | 15.89 / 7.24 / 3.69 | 1.000 (S_top3, VIN 0.45 V, ratio 4) | 0.233 |

Every pair is exercised at every corner and rail. The least dead time, 3.69 ns, is at ff_60 with a 1.8 V rail (S_bot2 / S_out2), against the specification's 2 ns and the 3 ns that the redraw was asked to keep. The boosted gates' own stress run, every flying capacitor at 0 V when EN rises at a 1.8 V rail, puts at most 1.79 V across S_top1 (ff_60). The design points at ss_0 give 0.99 of the ideal stage's charging current at ratio2_low_rail and ratio3_bright, and 0.71 at ratio4_dim (VIN 0.35 V, ratio 4). The extracted strip holds 449 fF of signal wiring, 151 fF of it on the phase bus.

### Dead time at a 1.8 V rail

The dead time is the delay cell's RC delay, so it falls as the rail rises and the devices speed up. The first strip gave 2.39 ns at ff_60 with a 1.8 V rail. The redrawn delay cell, with its RC node inside the cell and an nfet load 0.84 um wide, gave 2.92 ns there (`make logic-runs` of 2026-12-22 before the fix), short of 3 ns, because the first strip's slow node had also carried its channel wire. Widening the load to 1.4 um adds gate capacitance in proportion and keeps the cell's width, so the annealed placement and the channel are unchanged: a run of the three 1.8 V dead-time cases on the wider load gave 3.96 ns at ff_60, 4.79 ns at tt_27 and 4.70 ns at ss_0, and `make logic-runs` above repeats them. The wider load costs about 1.1 nA of control current (68.2 to 69.3 nA in the strip), and `make stress` on it passes with the same worst devices within 3 mV (`doc/stress.md`).

## Control current

The control current is the logic strip's supply current in the control-current run of `make logic-runs` (tt, VIN 0.45 V, ratio 3, 100 nA, a 1.2 V rail and the committed clock) plus the top cell's switched gate wiring at C x V x f. The issue that redrew the strip asked for at most 50 nA. Three attempts were made and measured with the same run on a fresh extraction; none reached it.

| Build | Strip supply (nA) | Top-cell gate wiring (nA) | Sum (nA) | Clock |
|---|---:|---:|---:|---|
| First strip, before this redraw (first sizing) | 70.6 | about 20 (131.3 fF) | about 91 | 125 kHz |
| Attempt 1: cells placed by annealing with the switching nets weighted ten times, every gate leaving downwards from the strip's left end | 66.9 | 12.5 | 79.4 | 125 kHz |
| Attempt 1, with the channel at a 1.0 um pitch instead of 0.65 um (dropped) | 71.2 | not measured | | 125 kHz |
| Attempt 2: the resized pump (pump-back constraint) and the boost's pre-charge nfet, met3 gate tracks, 1.2 um stack nodes | 63.7 | 12.7 | 76.3 | 119 kHz |
| The stress fixes on top: delay cells read inside the cell, 1.6 um stack nodes, met2 gate tracks in four groups | 69.0 | 12.8 | 81.8 | 119 kHz |
| Attempt 3: the phase bus ordered so that no net lies beside its own inverse | 68.2 | 12.8 | 81.0 | 119 kHz |
| The dead-time fix on top: the delay cell's load 1.4 um wide instead of 0.84 um | 69.3 | 12.8 | 82.1 | 119 kHz |
| The pump resized with the control table (2026-12-23), the same cells with other drivers and another placement | 80.3 | 10.8 | 91.1 | 118 kHz |
| Committed: the channel rule on top, which moved some tracks and added one | 79.8 | 10.8 | 90.6 | 118 kHz |

Each figure is the control-current run at tt, VIN 0.45 V, ratio 3 and a 1.2 V rail on a fresh `signoff extract` of that build, read over the third period; the top wiring is each switching gate's wiring in the extracted top cell less what the two strips hold, at 1.2 V, or 1.65 V for a boosted gate, times the clock. The first six builds were made and measured on 2026-12-22 and the last two on 2026-12-23. The lowest figure, 76.3 nA, belongs to a build that the stress fixes then changed: it passed every gating run of `make stress` with 5 mV to spare, and the stress fixes cost 5.3 nA of the strip's supply; how that splits among them was not measured. Attempt 3 drew 81.0 nA, 0.8 nA less than the build before it, and the dead-time fix then added 1.1 nA, so the pump before the resize drew 82.1 nA. The resized pump drew 91.1 nA: its wider switches and its boost capacitor on S_in take more gate charge, and the annealed placement of the new driver cells gave the strip 57 fF more signal wiring. With the channel rule the committed pump draws 90.6 nA (`make logic-runs` above).

### Against the sizing model

The sizing model takes the control charge from the control table (`doc/sizing.md`), which was made from the drawing before the resize. At this point it predicted 86.4 nA for that drawing, against 82.1 nA measured (5.3 % high), and it predicts 95.3 nA for the committed drawing, against 90.6 nA measured (5.2 % high; 91.1 nA before the channel rule). `make logic-runs` holds the two within 10 %, and `tests/test_logicruns.py` holds the committed report to it. In a run of the strip of the drawing before with every wire capacitor taken out (2026-12-23), the strip drew 24.1 nA, so its wiring took 45.2 nA; the table puts the devices at 25.2 nA and the wiring at 49.0 nA, because it counts each coupling on both its nets.

What bounds it: the strip's schematic netlist, with the devices and none of the wiring, drew 18.6 nA in the same run before the dead-time fix, which adds about 1 nA of load gate to it. The 24 nets that switch at ratio 3 carry 242 fF of extracted wiring, each coupling counted on both its nets, about 35 nA at 1.2 V and 119 kHz, and about 1.2 fF of each is the pin itself (met1 pad, via1, met2 pad, via2 and the met3 stub to the channel) on about 100 switching pins. With no channel wire at all the strip would still draw about 18.6 + 17 nA, and the top cell's gate wires 12.8 nA more, near 48 nA (49 nA with the wider load). Reaching 50 nA therefore needs fewer switching nets and pins, not shorter wires: a decoder that lets fewer gates switch every period, or drivers placed by their switches, which takes the gate wires out of the top cell but carries the phase nets there instead. Neither has been drawn, and `logic:control_current` stays listed with the best figure.

On the drawing before the resize the load bench's charge balance at the same point gave 119.7 nA, and `doc/pump.md` says why the two differ. On the first strip and the first sizing (commit 1c78827, rebuilt, extracted and run with `amapump bench --corner tt_27` on 2026-12-23, its load bench then settling for 10 periods and measuring 10) it read 118.65 nA, with Vout 1.2579 V and an efficiency of 42.58 % at tt, against 1.256 V and 42.3 % now. The control current measured directly fell by about 9 nA, but the pump's own figures at tt did not rise with it: the resize for the pump-back constraint, made in the same issue, enlarged C1 to C3 (504 to 546 units) and widened S_bot2, S_bot3, S_in and S_out1, and each boost cell gained a lift and a pre-charge nfet, and all of these add charge drawn from VIN every period. How the 10 nA that the charge balance rose beyond the direct figure split among them was not measured. At VIN 0.40 V, where the mismatch row binds, the least sample rose from 1.1050 to 1.1084 V (`doc/pump.md`).

## Weaknesses

- The control current misses 50 nA (`logic:control_current` in `signoff/pending`).
- A parked switch is held well under VOUT, because MC recharges the capacitor only to about VOUT less a threshold and the share divides it again.
- The boost cell and the flop are hand-placed for 0.42/0.15 um devices and are not parametric.
- The worst stress figures come from coupling between wires and depend on the annealed cell order (`doc/stress.md`).
- The leakage run takes the strip alone, its far-terminal pins on VSS, because the operating point of the whole stage with its floating flying capacitors did not converge reliably. Even for the strip alone ngspice's reading of the supply current broke the sum of currents by up to 11 nA, so the leakage is read at the VSS return, less what the input pins deliver, with gmin at 1e-14 S so that ss_0 converges. The stage's own leakage belongs to the leak bench.
- Antenna rules are not run by `signoff`.
