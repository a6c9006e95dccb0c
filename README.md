# amapump

The indoor pump is a fully integrated switched-capacitor step-up converter on SKY130. It takes 0.3 to 0.6 V from an indoor solar cell and charges a 1.2 V storage rail at a ratio of 2, 3 or 4, chosen by two pins. Three flying capacitors built from cap_mim_m3_1 units are charged to VIN in phase A and stacked on VIN in phase B. The switches are finger arrays of nfet_01v8_lvt and pfet_01v8_lvt inside a guard ring. amapump is the tool that sizes the pump and compiles its netlists and layout from one sizing file. The logic runs from VOUT, so the pump keeps itself running only while the rail stays above its self-sustaining level, about 1.0 V (*Design review of the indoor pump plan*, finding R19). A rail that falls below it under load is not recovered: at ss_0, VIN 0.45 V, ratio 3 and 100 nA, a rail left at 0.9 V fails to climb back and the load drains it. Until the start-up path is built, such a rail must be recharged from outside. At VIN 0.30 V ratio 4's ideal output is 1.2 V, so no ratio charges a 1.2 V rail there.

## Running it

On a fresh machine, from the clone:

```
make setup signoff     # builds every layout and netlist, then runs signoff
make setup test        # the unit tests
make extract extract-pump test-extracted   # the tests that read the extracted pump
```

`.ci/run` runs the tests, builds every view from an empty build folder, runs our own Magic DRC of the flat pump (`make drc-own`) and signs off. Beside the sign-off run, on the views just built, it checks the committed sizing (`make check-size`), runs the dead-time and leakage check of the extracted logic strip (`make logic-check`) and the voltage-stress check of the extracted pump (`make stress`, narrowed as `doc/stress.md` says), since the sign-off run ends on one core with the mismatch samples of a planted fault. After it, it compares the sign-off run's load and leak figures with the sizing model and a second simulation (`make bench-compare`), runs the tests that read the extracted pump (`make test-extracted`), prints the pending list and the time each step ended. On a clean clone under /work with 2 cores (`taskset -c 0,1`, an empty HOME) it took 2,428 s at commit 8df787f on 2026-12-23, where the sizing check ended at about 1,150 s, the dead-time and leakage check at about 1,200 s and the stress check at about 1,880 s (their log files' times). At commit 7e1e328 (the same checks; only documents had changed) it took 4,150 s on a slower machine, over the hour: the sign-off run went from 178 s to 4,129 s (signoff printed 2,794 s for its spec stage and 1,155 s for its planted faults), the sizing check ended at 1,723 s and the stress check at 2,840 s, and there `make size` took 487 s on one idle core against 276 s on the machine of the earlier run. At commit 26dbe67 on 2026-12-24 it took 2,856 s: the sign-off run went from 112 s to 2,840 s (2,064 s for its spec stage and 662 s for its planted faults), and the sizing check ended at about 1,105 s, the dead-time and leakage check at about 1,128 s and the stress check at about 2,123 s (their report files' times).

The project needs these tools on PATH: `signoff` (the machine's sign-off command), Magic, Netgen, ngspice and KLayout, with the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). Python 3.11 or newer; `make setup` installs the Python packages into `.venv`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which is not a sign-off.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `amapump characterise` | the kit's models, the locked corners, the extracted unit capacitor | `data/devices/sky130.json` |
| `amapump size specs/indoor_pump.yaml -o build/size` | specification, device tables, control table, locked limits | `pump.json` (a sizing file) and `report.md` |
| `amapump control-table designs/indoor_pump.json` | sizing file, specification, `build/extracted` (the pump and its two strips) | `data/control/indoor_pump.json`: the drawn logic strip's switched loads per ratio, each gate's wire, the boost cells and the array's plate wiring, which the sizing model takes (`make control-table`; committed, `doc/sizing.md`) |
| `amapump tile designs/indoor_pump.json -o build/gds` | sizing file | one GDS file per cell |
| `amapump netlist designs/indoor_pump.json --spec specs/indoor_pump.yaml -o build/spice` | sizing file, and with `--spec` the specification and device tables | one SPICE file per cell, and `indoor_pump_bench.spice`, the benches' clock and predicted steady state |
| `amapump floorplan designs/indoor_pump.json` | sizing file | each cell's size, from the tiler's own floorplan |
| `amapump logic-runs designs/indoor_pump.json` | sizing file, specification, `build/extracted` | `build/logic/report.md`: dead time, boosted gates, control current, leakage and design points of the extracted logic strip |
| `amapump bench --short --corner ss --temp 0` | `signoff/indoor_pump.toml`, the built layout and netlists | `signoff sim` of the load and leak benches at one locked corner, its progress and a table of the figures (`build/bench`) |
| `amapump mc --runs 40 --seed 11 --vin 0.40` | the same, and the reach voltage of the mismatch row in `signoff/indoor_pump.limits.toml` | `signoff sim` of the mc bench's samples at the row's own corner or at `--corner` (a locked corner, or a process with `--temp`), its progress, a table of each sample's vout and reach, and `build/mc/summary.md` with the least sample, the mean, sigma, the count reaching and the least sample's margin |
| `amapump settle --corner ss_0` | the same, and the conditions of row vout_ratio3 | `build/settle/report.md`: the load bench's vout from the predicted steady state and from 100 mV above and below it (the bench parameter `start_offset`), three `signoff sim` runs at once; it fails when either offset start ends more than 3 mV from the predicted one (`make settle`, run by hand on the final design) |
| `amapump drc build/gds/indoor_pump.gds indoor_pump` | a GDS file and a cell | Magic's full DRC rules on the cell, flattened with KLayout, run again after a crash up to four runs; it stands in for signoff's drc while Magic crashes at random there (`make drc-own`, run in CI) |
| `amapump bench-compare designs/indoor_pump.json` | sizing file, specification, the last sign-off run's load and leak runs, `signoff/pending` | `build/bench-compare/report.md`: Pin, Pout and the leakage at one point against the sizing model and a second simulation, and Vout and efficiency at every locked corner at 100 nA and 10 nA against the sizing model (within 10 mV and 2 points) |
| `amapump stress designs/indoor_pump.json` | sizing file, specification, `build/extracted/indoor_pump.spice`, the bench parameter file | `build/stress/report.md`: the worst voltage across every device of the extracted pump in 24 runs of its own (`doc/stress.md`); exits non-zero on any excess that `signoff/pending` does not list by run and device; `--gating-only` leaves out the two printed runs and `--load-corners` and `--light-corners` choose corners, as CI does |

`make characterise`, `make size`, `make layout`, `make netlist`, `make logic-runs`, `make bench-compare` and `make stress` run them, the last after extracting the whole pump, and `make mc-full` runs `amapump mc` with 500 samples. `amapump bench` and `amapump mc` take their corners, models and seeds from `signoff sim`, and stop with a message on a corner that is not locked, a kit that is not installed or a build that is missing. `make extract` writes the extracted netlists of the logic strip, the switch strip and the array with `signoff extract`, and `make logic-check` runs the dead-time runs at ff_60 with a 1.8 V rail and the leakage run, failing on any miss. `make check-size` sizes the pump afresh and compares the result with the committed sizing byte for byte, as CI does. A sizing takes 4 to 6 minutes on one core (`doc/sizing.md`), longer on the slower machine of the CI times above, and a characterisation about 150 s on six. A design file or specification that is missing, garbled, names a kit that is not installed, or breaks the device grid stops the command with a message and writes nothing.

## The sizing file

`designs/indoor_pump.json` is written by `amapump size` (its first line says so) and must not be edited by hand. It holds the flying capacitors as unit counts in an array of a given number of rows, every switch as a finger count and finger size on the device grid, the side of each bootstrapped switch's boost capacitor, each switch's driver as stage sizes in unit inverters, and the clock for each load (100 nA and 10 nA). `doc/sizing.md` describes the model and the search, and `build/size/report.md` gives every predicted figure at each corner.

The topology (nodes, capacitors, switches, the phases in which each conducts and the way each gate is driven) is data, in `src/amapump/topologies/`. The 1:3 Dickson reference is there too.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `indoor_pump` | the array over the switch strip and the logic strip, met3 node tracks and met4 wires in a channel under the array, and the gates on met2 tracks in a channel under both strips (`doc/pump.md`) | VIN VOUT VSS (met3, left edge), CLK EN RATIO[1] RATIO[0] (met4, bottom edge) |
| `indoor_pump_unit_cap` | capm over met3, via3 field, met4 plate | TOP, BOT |
| `indoor_pump_cap_array` | one band of columns per capacitor, one ring of dummy units on VSS, one met2 bottom strap and one met4 top strap per capacitor | C1T C1B C2T C2B C3T C3B VSS |
| `indoor_pump_switch_strip` | one finger array per switch, nfets in a p+ ring on VSS, pfets in an n+ ring in n-well on VOUT, each ring strapped in met2 along its left and right sides to its met3 bus | VIN VOUT VSS C1T C1B C2T C2B C3T C3B and one gate per switch |
| `indoor_pump_logic_strip` | clock input and non-overlap latch with two xhigh_po delay cells, EN synchroniser, RATIO latch, decoder, drivers and boost circuits in two rows of row cells, met2 routing channel with the phase bus, p+ guard ring on VSS strapped in met2 all round (`doc/logic_strip.md`) | VOUT VSS CLK EN RATIO1 RATIO0, one gate per switch, and the far terminals C1B C1T C2T C3T of the boosted switches |

Every rule value the tiler uses is in `src/amapump/tile/rules.py`, under the rule's name in the kit's KLayout deck, in Magic's tech file where the deck does not check it, or in the kit's rule manual where neither does. Signoff's drc does not check two of the manual's rules: its KLayout deck (`sky130A_mr.drc`) states neither psd.5a (psdm round p+ diffusion and tap) nor hvtp.3 (hvtp round an hvt pfet's gate), and Magic reads the implants into device types. `tests/test_top.py` checks both on the drawn pump.

The sign-off run in `.ci/run` of 2026-12-23 at commit 8df787f, on the committed sizing, measured these areas: 97,410 um2 for the whole pump, 105.68 um2 for the unit, 76,953 um2 for the array, 1,032.9 um2 for the switch strip and 6,382.5 um2 for the logic strip.

## Status

The indoor pump is not signed off: `signoff run` ends SIGNOFF OPEN. In the run of `.ci/run` of 2026-12-23 on a clean clone (2 cores, commit 8df787f), signoff's lock, drc, lvs and pex passed on all five cells, and every binding row was met at every corner after extraction: vout_ratio3 1.249 V at worst (ss_0 and ff_60, limit 1.20 V), efficiency_ratio3 39.11 % (ff_60, limit 35 %), reverse_leakage 0.587 nA (ff_60 at VIN 0, CLK stopped, limit 5 nA), mismatch_yield 1.00 with the least of the 40 samples at 1.11337 V (13.4 mV over 1.10 V), and 97,410 um2 of area. The sizing model now predicts the extracted pump within 5 mV and 1.6 points at every corner and load (`doc/pump.md`), but with the drawn control charge no sizing within the area keeps the plan's margins (`size:mismatch_margin`, `size:ratio4_dim_net`, `doc/sizing.md`), and the mismatch row fails at ss_0, a corner that sign-off does not sample (`crossing:mismatch_yield:ss_0`, `doc/crossings.md`). Three of the five planted faults were caught; `tenth_s_out` escapes as the plan's finding R8 expects, and Magic crashed in the patched copy's drc of `phase_bus_spacing`. Magic crashes at random in signoff's drc (`indoor_pump:drc:run` and `indoor_pump:faults:phase_bus_spacing`, 'tool:' rows); `make drc-own` and `tests/test_magic_drc.py` stand in. `make stress` finds one decoder nfet 15 and 22 mV over the oxide rating at ss_0 with a 1.8 V rail (two listed `stress:` rows, `doc/stress.md`); the least dead time is 3.69 ns at ff_60 with a 1.8 V rail; and the control current, 90.6 nA at tt, misses the 50 nA that the logic strip's redraw asked for (`logic:control_current`, `doc/logic_strip.md`). `signoff/pending` lists every open item, and no release is made while it holds a row.

`benches/probes/` holds short ngspice probes, run by hand with `ngspice -b` after `make netlist`. The first ones probe the power stage under ideal phase sources and were written for the hand sizing that came before `amapump size` (for example `benches/probes/ratio2_drive.sp`). Four probe one part of the logic strip or the stage alone at its worst corner, as drawn before and after the redraw at a 1.8 V rail: `delay_kick.sp`, `boost_dip.sp`, `stack_node.sp` and `pumpback_dip.sp` (`doc/stress.md`).
