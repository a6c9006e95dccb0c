# amapump

The indoor pump is a fully integrated switched-capacitor step-up converter on SKY130. It takes 0.3 to 0.6 V from an indoor solar cell and charges a 1.2 V storage rail at a ratio of 2, 3 or 4, chosen by two pins. Three flying capacitors built from cap_mim_m3_1 units are charged to VIN in phase A and stacked on VIN in phase B. The switches are finger arrays of nfet_01v8_lvt and pfet_01v8_lvt inside a guard ring. amapump is the tool that sizes the pump and compiles its netlists and layout from one sizing file.

## Running it

On a fresh machine, from the clone:

```
make setup signoff     # builds every layout and netlist, then runs signoff
make setup test        # the unit tests
```

`.ci/run` runs the tests, builds every view from an empty build folder, checks the committed sizing (`make check-size`), signs off, runs the dead-time and leakage check of the extracted logic strip (`make logic-check`), compares the sign-off run's load and leak figures with the sizing model and a second simulation (`make bench-compare`) and prints the pending list.

The project needs these tools on PATH: `signoff` (the machine's sign-off command), Magic, Netgen, ngspice and KLayout, with the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). Python 3.11 or newer; `make setup` installs the Python packages into `.venv`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which is not a sign-off.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `amapump characterise` | the kit's models, the locked corners, the extracted unit capacitor | `data/devices/sky130.json` |
| `amapump size specs/indoor_pump.yaml -o build/size` | specification, device tables, locked limits | `pump.json` (a sizing file) and `report.md` |
| `amapump tile designs/indoor_pump.json -o build/gds` | sizing file | one GDS file per cell |
| `amapump netlist designs/indoor_pump.json --spec specs/indoor_pump.yaml -o build/spice` | sizing file, and with `--spec` the specification and device tables | one SPICE file per cell, and `indoor_pump_bench.spice`, the benches' clock and predicted steady state |
| `amapump floorplan designs/indoor_pump.json` | sizing file | each cell's size, from the tiler's own floorplan |
| `amapump logic-runs designs/indoor_pump.json` | sizing file, specification, `build/extracted` | `build/logic/report.md`: dead time, boosted gates, control current, leakage and design points of the extracted logic strip |
| `amapump bench --short --corner ss --temp 0` | `signoff/indoor_pump.toml`, the built layout and netlists | `signoff sim` of the load and leak benches at one locked corner, its progress and a table of the figures (`build/bench`) |
| `amapump mc --runs 40 --seed 11 --vin 0.40` | the same | `signoff sim` of the mc bench's samples, its progress and a table of each sample's vout and reach (`build/mc`) |
| `amapump bench-compare designs/indoor_pump.json` | sizing file, specification, the last sign-off run's load and leak runs, `signoff/pending` | `build/bench-compare/report.md`: Pin, Pout and the leakage at one point against the sizing model and a second simulation |
| `amapump stress designs/indoor_pump.json` | sizing file, specification, `build/extracted/indoor_pump.spice`, the bench parameter file | `build/stress/report.md`: the worst voltage across every device of the extracted pump in 24 runs of its own (`doc/stress.md`); exits non-zero on any excess that `signoff/pending` does not list by run and device |

`make characterise`, `make size`, `make layout`, `make netlist`, `make logic-runs`, `make bench-compare` and `make stress` run them, the last after extracting the whole pump, and `make mc-full` runs `amapump mc` with 500 samples. `amapump bench` and `amapump mc` take their corners, models and seeds from `signoff sim`, and stop with a message on a corner that is not locked, a kit that is not installed or a build that is missing. `make extract` writes the extracted netlists of the logic strip, the switch strip and the array with `signoff extract`, and `make logic-check` runs the dead-time runs at ff_60 with a 1.8 V rail and the leakage run, failing on any miss. `make check-size` sizes the pump afresh and compares the result with the committed sizing byte for byte, as CI does. A sizing takes about 4 minutes on one core, and a characterisation about 150 s on six. A design file or specification that is missing, garbled, names a kit that is not installed, or breaks the device grid stops the command with a message and writes nothing.

## The sizing file

`designs/indoor_pump.json` is written by `amapump size` (its first line says so) and must not be edited by hand. It holds the flying capacitors as unit counts in an array of a given number of rows, every switch as a finger count and finger size on the device grid, the side of each bootstrapped switch's boost capacitor, each switch's driver as stage sizes in unit inverters, and the clock for each load (100 nA and 10 nA). `doc/sizing.md` describes the model and the search, and `build/size/report.md` gives every predicted figure at each corner.

The topology (nodes, capacitors, switches, the phases in which each conducts and the way each gate is driven) is data, in `src/amapump/topologies/`. The 1:3 Dickson reference is there too.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `indoor_pump` | the array over the switch strip and the logic strip, met3 tracks and met4 wires in a channel under the array and one under the logic strip (`doc/pump.md`) | VIN VOUT VSS (met3, left edge), CLK EN RATIO[1] RATIO[0] (met4, bottom edge) |
| `indoor_pump_unit_cap` | capm over met3, via3 field, met4 plate | TOP, BOT |
| `indoor_pump_cap_array` | one band of columns per capacitor, one ring of dummy units on VSS, one met2 bottom strap and one met4 top strap per capacitor | C1T C1B C2T C2B C3T C3B VSS |
| `indoor_pump_switch_strip` | one finger array per switch, nfets in a p+ ring on VSS, pfets in an n+ ring in n-well on VOUT, each ring strapped in met2 along its left and right sides to its met3 bus | VIN VOUT VSS C1T C1B C2T C2B C3T C3B and one gate per switch |
| `indoor_pump_logic_strip` | clock input and non-overlap latch, EN synchroniser, RATIO latch, decoder, drivers and boost circuits in two rows of row cells, met2 routing channel with the phase bus, p+ guard ring on VSS strapped in met2 all round | VOUT VSS CLK EN RATIO1 RATIO0, one gate per switch, and the far terminals C1B C1T C2T C3T of the boosted switches |

Every rule value the tiler uses is in `src/amapump/tile/rules.py`, under the rule's name in the kit's KLayout deck, or Magic's name where the deck does not check it.

The run of `signoff run signoff/indoor_pump.toml` on 2026-12-22, on the committed sizing, measured these areas: 91,825 um2 for the whole pump, 105.68 um2 for the unit, 71,459 um2 for the array, 955.27 um2 for the switch strip and 5,310.1 um2 for the logic strip.

## Status

`signoff run` ends with `SIGNOFF OPEN`. DRC, LVS and extraction pass on the whole pump and its four cells. The load and leak benches (`benches/load.sp`, `benches/leak.sp`) run on the extracted pump at every locked corner, and vout_ratio3, efficiency_ratio3, reverse_leakage and area are met (worst 1.239 V at ss_0, 39.26 % at ff_60, 0.458 nA at ff_60, 91,825 um2; `doc/pump.md`). The mc bench meets mismatch_yield (40 of 40 samples at 1.10 V or more, least 1.10500 V). Four planted faults are caught (C1's strap cut and the guard ring removed by LVS, the narrowed phase bus by DRC, C1 cut to 147 units by the mismatch row), and the weakened S_out2 escapes the efficiency row, as the plan expects, and is a listed miss. `make stress`, the project's own voltage-stress check over every device of the extracted pump (`doc/stress.md`), finds the logic strip's delay stages and boost cells over the 1.95 V oxide rating for about a ns at each phase edge at a 1.8 V rail, and these excesses stand in `signoff/pending` as listed misses. `doc/logic_strip.md` gives the transistor-level runs of the extracted logic strip. `signoff/pending` lists each open item with its reason, and `doc/design_review.rst` tracks the review findings.

`benches/probes/` holds short ngspice probes of the power stage under ideal phase sources. They were written for the hand sizing that came before `amapump size`, and are run by hand after `make netlist` (for example `ngspice -b benches/probes/ratio2_drive.sp`).
