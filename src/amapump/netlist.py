"""Schematic netlists of the pump's cells, from the sizing file alone.

Each cell gets one SPICE file holding its own subcircuit and those of the
parts under it that are not cells of their own. Arrays are repeated instances.
"""

from .tile.capacitor import plan_array

KIT_PREFIX = "sky130_fd_pr__"
MIM = KIT_PREFIX + "cap_mim_m3_1"


def _number(value):
    return f"{value:g}"


def header(design, source, cell):
    return [f"* {cell}: written by amapump netlist from {source}; do not edit"]


def unit_cap(design, source):
    cell = design.cell("unit_cap")
    lines = header(design, source, cell)
    lines += [
        f".subckt {cell} TOP BOT",
        f"XC1 TOP BOT {MIM} w={_number(design.unit_w_um)} l={_number(design.unit_l_um)}",
        f".ends {cell}",
    ]
    return cell, lines


def array_ports(design):
    ports = []
    for name, _ in design.capacitors:
        ports += [f"{name}T", f"{name}B"]
    return ports + ["VSS"]


def cap_array(design, source):
    cell = design.cell("cap_array")
    unit = design.cell("unit_cap")
    plan = plan_array(design.unit_w_um, design.unit_l_um, design.array_rows, list(design.capacitors))
    lines = header(design, source, cell)
    lines.append(f".subckt {cell} {' '.join(array_ports(design))}")
    for name, units in design.capacitors:
        for index in range(1, units + 1):
            lines.append(f"X{name}_{index} {name}T {name}B {unit}")
    # the dummy ring has both plates on VSS
    for index in range(1, plan.dummies + 1):
        lines.append(f"XD{index} VSS VSS {unit}")
    lines.append(f".ends {cell}")
    return cell, lines


def strip_ports(design):
    nets = list(design.topology["nodes"])
    return nets + [switch.gate for switch in design.switches]


def switch_strip(design, source):
    cell = design.cell("switch_strip")
    lines = header(design, source, cell)
    for switch in design.switches:
        sub = design.cell(switch.name)
        lines.append(f".subckt {sub} A B G BODY")
        for finger in range(1, switch.fingers + 1):
            lines.append(f"XF{finger} A G B BODY {KIT_PREFIX}{switch.kind} "
                         f"w={_number(switch.w_um)} l={_number(switch.l_um)}")
        lines.append(f".ends {sub}")
    lines.append(f".subckt {cell} {' '.join(strip_ports(design))}")
    for switch in design.switches:
        lines.append(f"X{switch.name} {switch.a} {switch.b} {switch.gate} {switch.body} {design.cell(switch.name)}")
    lines.append(f".ends {cell}")
    return cell, lines


# the pump's ports, in the order of its subcircuit; RATIO[1] and RATIO[0] are the logic strip's RATIO1 and RATIO0
TOP_PORTS = ("VIN", "VOUT", "VSS", "CLK", "EN", "RATIO[1]", "RATIO[0]")
TOP_NETS = {"RATIO1": "RATIO[1]", "RATIO0": "RATIO[0]"}


def pump(design, source):
    """The whole pump: the array, the switch strip and the logic strip, each an instance of its own cell.

    The three subcircuits come from the cells' own files; every net inside
    the pump keeps the name of the port it joins.
    """
    from . import logic

    cell = design.name
    lines = header(design, source, cell)
    lines.append(f".subckt {cell} {' '.join(TOP_PORTS)}")
    lines.append(f"XARRAY {' '.join(array_ports(design))} {design.cell('cap_array')}")
    lines.append(f"XSWITCH {' '.join(strip_ports(design))} {design.cell('switch_strip')}")
    ports = logic.build(design).ports
    lines.append(f"XLOGIC {' '.join(TOP_NETS.get(port, port) for port in ports)} {design.cell('logic_strip')}")
    lines.append(f".ends {cell}")
    return cell, lines


def netlists(design, source):
    """Every cell's netlist as {cell: text}."""
    result = {}
    writers = [unit_cap, cap_array, switch_strip]
    # a hand-written sizing without drivers has no logic strip, and so no whole pump
    if design.drivers and design.logic:
        writers += [logic_strip, pump]
    for writer in writers:
        cell, lines = writer(design, source)
        result[cell] = "\n".join(lines) + "\n"
    return result


def logic_cell_lines(gate, name):
    """Subcircuit of a gate's row cell, renamed; its parameters are the writer's arguments too."""
    from . import logic_subckts
    from .flop_subckt import dffr_subckt
    writers = {"inv": logic_subckts.inv_subckt, "nand": logic_subckts.nand_subckt, "nor": logic_subckts.nor_subckt,
               "nfet": logic_subckts.nfet_subckt, "pfet": logic_subckts.pfet_subckt, "mim": logic_subckts.mim_subckt,
               "boost": logic_subckts.boost_subckt, "dffr": dffr_subckt, "delay": logic_subckts.delay_subckt}
    lines = writers[gate.cell](**gate.param)
    first = lines[0].split()
    return [" ".join([first[0], name] + first[2:])] + lines[1:-1] + [f".ends {name}"]


def logic_strip(design, source):
    """The logic strip: one subcircuit per distinct row cell, then the strip."""
    from . import logic
    from .tile.logic_strip import cell_plan

    strip = logic.build(design)
    cell = strip.name

    lines = header(design, source, cell)
    written = set()
    instances = []
    for gate in strip.gates:
        plan = cell_plan(gate)
        name = design.cell(plan.name)
        if name not in written:
            lines += logic_cell_lines(gate, name)
            written.add(name)
        nets = [gate.net[pin] for pin in plan.pins]
        instances.append(f"X{gate.name} {' '.join(nets)} VOUT VSS {name}")
    lines.append(f".subckt {cell} {' '.join(strip.ports)}")
    lines += instances
    lines.append(f".ends {cell}")
    return cell, lines
