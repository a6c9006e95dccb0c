# The logic strip

The logic strip makes every switch's gate signal from CLK, EN and RATIO[1:0], and is supplied from VOUT. It is cell `indoor_pump_logic_strip`, written by `amapump netlist` and drawn by `amapump tile` from the sizing file and the topology's conduction table, and it is signed off as a cell of its own (drc, lvs with pins and device sizes, pex).

## Circuit

All logic is nfet_01v8 and pfet_01v8_hvt, at the sizing file's unit inverter (0.42/0.15 and 0.84/0.15 um).

- **Clock.** CLK is buffered by two inverters and split by a cross-coupled NOR latch. CLK high is phase A. Each NOR waits for the other phase's enabled form (`pa`, `pb`) to fall and then for one delay cell, so the dead time adds to the latency of the enable gating rather than racing it. The delay cell is a unit inverter followed by a stage whose pull-down is one nfet_01v8 of 0.42 x `delay_l_um` (5 um in the specification), so only the falling edge that opens the other phase is slow. The pull-up stays short, because the hvt pfet is nearly off at 0.9 V in the slow cold corner.
- **EN synchroniser and RATIO latch.** Three edge-triggered D flops with an asynchronous clear (`dffr`, a master-slave flop with transmission gates), clocked by the rising edge of phase A and cleared while EN is low. The EN flop's output `en_s` enables the pump only at the start of phase A. A second delay makes `en_t`, which enables the switches that close late (the `closes: late` switches of the topology, S_top[1..3]), so on that edge each S_bot[k] closes one delay before its S_top[k] (R11). RATIO is taken on the same edge, so a new code meets phase A, which is the same connection at every ratio (R16).
- **Decoder.** It is generated from the conduction table, so a new topology needs no new code. For each switch the tool forms one term for the ratios where it conducts in phase A, one for phase B and one for the ratios where it is parked closed (AB). A phase term takes in the parked ratios where that leaves no ratio select at all. The terms are ORed as NAND of NANDs or NOR of NORs, whichever gives the polarity that the driver needs. The ratio selects are merged product terms of the RATIO codes of the port table (00 and 01 select ratio 2, 10 ratio 3, 11 ratio 4).
- **Drivers.** Each plain switch has its own inverter chain of the sizing file's stage sizes. An nfet's gate is high when on, a pfet's low, and with EN low every nfet gate sits at VSS and every pfet gate at VOUT.
- **Bootstrapped gates.** S_top[1..3] and S_in each have a boost cell and a MIM boost capacitor (`bt`, `bb`), described below.

### Boost circuit

| Device | Between | Gate | Body | Job |
|---|---|---|---|---|
| MX | BT and G | X | BT | joins the capacitor's top to the gate |
| MC | VOUT and BT | G | BT | recharges the capacitor to VOUT while the gate is low |
| MXP | VOUT and X | ON | VOUT | holds MX off while off |
| MXN | X and BB | ON | VSS | pulls X to the capacitor's bottom while on |
| MBB | FAR and BB | G | VSS | lets the bottom follow the switch's far terminal |
| MBE | FAR and MBB | LIFT | VSS | parkable switches only: no lift while parked |
| MBD | BB and VSS | OFF or LIFTB | VSS | holds the bottom at VSS while off or parked |
| MGC | G and PD | VOUT | VSS | cascode of the gate's pull-down |
| MGD | PD and VSS | OFF | VSS | the gate's pull-down |

While the switch is off, G and BB are at VSS and MC charges the capacitor to VOUT. When ON rises, X falls to BB and MX puts the charged capacitor on the gate, so the switch closes with its gate at about VOUT. MBB, whose gate is the switch's own gate, then lets the capacitor's bottom follow the switch's far terminal (the flying capacitor's plate), so the gate rises to about VOUT above that terminal. The boost therefore waits by itself until the far terminal has moved, and the gate-drain voltage stays near VOUT even in the first phase A after a long disable with the flying capacitors at 0 V, or when S_in closes onto C1's bottom at VSS in every phase B (R22). X follows BB through MXN, so MX never sees more than VOUT, and the cascode keeps the pull-down's drain-source voltages within VOUT (R20). MX and MC sit in an n-well of their own on BT, which is at most VIN + VOUT (2.4 V) above the substrate, against the 3.3 V junction rating.

A switch that the ratio parks closed keeps ON high and LIFT low, so its bottom plate stays at VSS and its gate is held near VOUT by MX and MC without boost (R21). With EN low, ON, LIFT and G are low.

## Layout

The strip is two rows of row cells facing one routing channel, inside a p+ guard ring on VSS with contacts and met1 along its whole length. A met2 ring lies over the ring's met1 on a row of via1 at a 0.6 um pitch all round, and carries the VSS port on the left side. No met2 of the strip crosses the ring, because the channel and the cells keep their met2 inside it and the ports leave in met4.

- Row cells (`src/amapump/tile/logic_cells.py`, `flop_cell.py`) are 5.5 um tall with met1 rails, a p+ tap under VSS and an n+ tap in n-well under VOUT in every cell, so the taps are continuous along each row. The upper row is mirrored so its pins face the channel. The boost cell and the single pfets of the boost circuits keep their own n-well 1.27 um from the row's well.
- Every pin leaves its cell as a met3 stub to a met2 track in the channel. Tracks are assigned by a left-edge algorithm that honours the vertical constraints between the rows' stubs. The clock-phase wires (`phase_a`, `phase_b`, `pa`, `pa_b`, `pal`, `pal_b`, `pb`, `pb_b`) run on neighbouring tracks as the phase bus, at the specification's `phase_bus_pitch_um` (0.65 um), which is also the pitch of the rest of the channel.
- The cell order is searched to shorten the nets once folded into the two rows, with the nets that switch every period weighted ten times.
- The VSS rails join the guard ring's met1 at both ends, and the VOUT rails of both rows join one met3 strap at the left end. Every other port leaves through a met4 strap from one of its pins across its row to the top or bottom edge.
- A boost capacitor longer than the row holds (4.5 um) is drawn as equal MIM pieces side by side.

The planted fault `phase_bus_spacing` widens the first phase-bus wire to 0.1 um from the next one, under met2.2's 0.14 um, and must fail drc of the strip.

## Transistor-level runs

`make logic-runs` extracts the logic strip, the switch strip and the capacitor array with `signoff extract` and runs `amapump logic-runs` on them at tt, ss_0 and ff_60, one ngspice thread a run, with a time step of 1 ns or less. The run of 2026-12-22 on the committed sizing wrote `doc/logic_runs.md` (a copy of its `build/logic/report.md`). CI runs the dead-time runs at ff_60 with a 1.8 V rail and the leakage run (`make logic-check`) and fails on a miss.

The dead-time check (`src/amapump/deadtime.py`) counts a switch as conducting once its gate is 0.3 V past its lower terminal (nfet) or under its higher one (pfet), and checks every pair of switches that one ratio puts in phase A only and in phase B only. A RATIO change is judged by the old ratio's pairs up to the middle of the first phase A of the new one, and by the new ratio's after. Each ratio runs from a VIN at which it charges the rail (for example ratio 3 from 0.6 V into 1.8 V), and ratio 2 is left out at a 1.8 V rail, which it can never reach. In a first run at one VIN for all ratios, ratio 2 at VIN 0.45 V pumped a 1.8 V rail back and pulled C1's bottom to -0.52 V, which the check took for S_in conducting.

| Corner | Least dead time (ns), rail 0.9 / 1.2 / 1.8 V | Boosted gate-source when switching, rail 1.2 V (V) | Peak gate-source, gate-drain at 1.8 V (V) | Logic leakage, EN low (nA) |
|---|---|---|---|---|
| tt_27 | 39.86 / 8.96 / 2.60 | 1.019 to 1.134 | 1.74, 1.74 | 0.002 |
| ss_0 | 187.17 / 13.96 / 3.72 | 0.995 to 1.123 | 1.75, 1.73 | 0.001 |
| ff_60 | 18.33 / 6.62 / 2.39 | 1.000 to 1.129 | 1.79, 1.74 | 0.144 |

The least dead time falls to 2.39 ns at ff_60 with a 1.8 V rail, against the 2 ns limit. A switch parked closed (S_top3 at ratio 3) is held at 0.46 to 0.63 V of gate-source voltage, about VOUT times its capacitor's share rather than VOUT.

The control current at tt, VIN 0.45 V, ratio 3 and a 1.2 V rail is 70.6 nA against the sizing tool's 35.6 nA, 1.98 times as much. The tool's logic estimate is the pre-layout one. The extracted strip has 364 fF of signal wiring, of which the phase bus takes 131 fF and each boosted gate with its capacitor top 23 fF. The same run on the strip's schematic netlist, which has no wiring, drew 21.2 nA, so the wiring takes about 49 of the 71 nA.

| Design point at ss_0 | With these drivers (nA) | With ideal switches (nA) | Share |
|---|---:|---:|---:|
| Ratio 2, 0.60 V into 1.0 V | 867.4 | 1291.1 | 0.67 |
| Ratio 3, 0.60 V into 1.2 V | 1334.9 | 1350.2 | 0.99 |
| Ratio 4, 0.35 V into 1.2 V | 116.7 | 202.6 | 0.58 |

The first drawn strip, with the boost capacitors that a sizing made with 2 fF of gate wiring (2 to 4 um), reached 0.03, 0.42 and 0.30 of ideal at these points: its boosted gates sat only 0.6 to 0.9 V above VIN, because the capacitor closes the gate by sharing its charge with the gate's wiring. The committed sizing takes 25 fF of wiring and the share into account.

## Weaknesses

- The control current is twice the sizing tool's estimate, and most of it charges wiring of the routing channel. With the strip's extracted figures as the estimate, the sizing tool found no sizing within the area row (`doc/sizing.md`).
- A parked switch is held well under VOUT, because MC recharges the capacitor only to about VOUT less a threshold and the share divides it again.
- The least dead time at ff_60 and a 1.8 V rail has 0.39 ns of margin.
- The boost cell and the flop are hand-placed for 0.42/0.15 um devices and are not parametric.
- The leakage run takes the strip alone, its far-terminal pins on VSS, because the operating point of the whole stage with its floating flying capacitors did not converge reliably. Even for the strip alone ngspice's reading of the supply current broke the sum of currents by up to 11 nA, so the leakage is read at the VSS return, less what the input pins deliver, with gmin at 1e-14 S so that ss_0 converges. The stage's own leakage belongs to the leak bench.
- Antenna rules are not run by `signoff`.
