# Doubler with two flying capacitors in parallel, for the charge split by capacitance.

name: flow_split_doubler
ratios: [2]
nodes: [VIN, VOUT, VSS, CT, CB]

capacitors:
  - {name: C1, top: CT, bottom: CB}
  - {name: C2, top: CT, bottom: CB}

switches:
  - {name: S_top, a: VIN, b: CT, kind: nfet_01v8_lvt, drive: boost, body: VSS, conducts: {2: A}}
  - {name: S_bot, a: CB, b: VSS, kind: nfet_01v8_lvt, drive: vout, body: VSS, conducts: {2: A}}
  - {name: S_in, a: VIN, b: CB, kind: nfet_01v8_lvt, drive: boost, body: VSS, conducts: {2: B}}
  - {name: S_out, a: CT, b: VOUT, kind: pfet_01v8_lvt, drive: vss, body: VOUT, conducts: {2: B}}
