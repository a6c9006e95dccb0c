# amapump

The indoor pump is a fully integrated switched-capacitor step-up converter on SKY130. It takes 0.3 to 0.6 V from an indoor solar cell and charges a 1.2 V storage rail at a ratio of 2, 3 or 4, chosen by two pins. Three flying capacitors built from cap_mim_m3_1 units are charged to VIN in phase A and stacked on VIN in phase B. The switches are finger arrays of nfet_01v8_lvt and pfet_01v8_lvt inside a guard ring. amapump is the tool that sizes the pump and compiles its netlists and layout from one sizing file.

## Running it

On a fresh machine, from the clone:

```
make setup signoff     # builds every layout and netlist, then runs signoff
make setup test        # the unit tests
```

`.ci/run` does both, from an empty build folder, and prints the pending list.

The project needs these tools on PATH: `signoff` (the machine's sign-off command), Magic, Netgen, ngspice and KLayout, with the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). Python 3.11 or newer; `make setup` installs the Python packages into `.venv`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which is not a sign-off.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `amapump tile designs/indoor_pump.json -o build/gds` | sizing file | one GDS file per cell |
| `amapump netlist designs/indoor_pump.json -o build/spice` | sizing file | one SPICE file per cell |
| `amapump floorplan designs/indoor_pump.json` | sizing file | each cell's size, from the tiler's own floorplan |

`make layout` and `make netlist` run the first two. A design file that is missing, garbled, names a kit that is not installed, or breaks the device grid stops the command with a message and writes nothing.

## The sizing file

`designs/indoor_pump.json` is the starting sizing, written by hand from the plan's budget. `amapump size`, once built, replaces it with the optimiser's result. It holds:

- three flying capacitors of 180 units each, 37.2 pF at tt, in an array of 18 rows;
- a 10 x 10 um unit capacitor (206.6 fF at tt);
- every switch of the series-parallel stage, as a finger count on the device grid: nfet_01v8_lvt fingers of 1 x 0.15 um (S_bot 1 finger, S_top and S_in 4), pfet_01v8_lvt fingers of 1 x 1 um (S_ser 6, S_out 4);
- the clock, 150 kHz.

The finger counts hold every conducting switch at 12 kOhm or less at ss and 0 C at the binding point (VIN 0.45 V, ratio 3), against 358 kOhm of slow-switching output impedance. One finger measured these values in `benches/probes/on_resistance.sp` (run on 2026-12-21):

| Finger | Bias | Ohms |
|---|---|---|
| S_bot, nfet 1 x 0.15 um | gate 1.2 V, source at VSS | 1.41 k |
| S_top or S_in, nfet 1 x 0.15 um | gate 1.2 V, source at VIN 0.45 V | 42.2 k |
| S_top or S_in, nfet 1 x 0.15 um | gate 1.0 V, source at VIN 0.60 V (ratio-2 design point) | 867 M |
| S_out, pfet 1 x 1 um | gate at VSS, source and well at 1.2 V | 24.8 k |
| S_ser[1], pfet 1 x 1 um | gate at VSS, source at 0.90 V, well at 1.2 V | 69.7 k |

The ratio-2 line is case 3 of the second plan review, which the drivers must mend (see `doc/design_review.rst`).

The topology (nodes, capacitors, switches and the phases in which each conducts) is data, in `src/amapump/topologies/series_parallel.yaml`.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `indoor_pump_unit_cap` | capm over met3, via3 field, met4 plate | TOP, BOT |
| `indoor_pump_cap_array` | one band of columns per capacitor, one ring of dummy units on VSS, one met2 bottom strap and one met4 top strap per capacitor | C1T C1B C2T C2B C3T C3B VSS |
| `indoor_pump_switch_strip` | one finger array per switch, nfets in a p+ ring on VSS, pfets in an n+ ring in n-well on VOUT, met3 buses | VIN VOUT VSS C1T C1B C2T C2B C3T C3B and one gate per switch |

Every rule value the tiler uses is in `src/amapump/tile/rules.py`, under the rule's name in the kit's KLayout deck, or Magic's name where the deck does not check it.

The run of `signoff run signoff/indoor_pump.toml` on 2026-12-21 measured these areas: 105.68 um2 for the unit, 76,423 um2 for the array (349.6 x 218.6 um) and 1,324.1 um2 for the switch strip.

## Status

`signoff run` ends with `SIGNOFF OPEN`. DRC, LVS and extraction pass on the three cells, and both planted faults (C1's strap cut, the guard ring removed) are caught by LVS. The logic strip, the top cell, the benches and the sizing tool are not built, so every spec row is pending. `signoff/pending` lists each open item with its reason, and `doc/design_review.rst` tracks the review findings.

`benches/probes/` holds short ngspice probes of the power stage under ideal phase sources, run by hand after `make netlist` (for example `ngspice -b benches/probes/ratio2_drive.sp`).
