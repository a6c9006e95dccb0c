"""Subcircuits of the logic strip's row cells, ports in the order of their plans."""

from .tile import logic_cells as cells

KIT_PREFIX = "sky130_fd_pr__"
NFET = KIT_PREFIX + "nfet_01v8"
PFET = KIT_PREFIX + "pfet_01v8_hvt"
MIM = KIT_PREFIX + "cap_mim_m3_1"
RESISTOR = KIT_PREFIX + "res_xhigh_po_0p35"


def _number(value):
    return f"{value:g}"


def _fet(name, drain, gate, source, body, model, w_um, l_um):
    return f"{name} {drain} {gate} {source} {body} {model} w={_number(w_um)} l={_number(l_um)}"


def _subckt(plan, body):
    ports = " ".join(list(plan.pins) + ["VOUT", "VSS"])
    return [f".subckt {plan.name} {ports}"] + body + [f".ends {plan.name}"]


def inv_subckt(wn_um, wp_um, l_um=0.15, fingers=1):
    """Ports A Y VOUT VSS."""
    plan = cells.plan_inv(wn_um, wp_um, l_um, fingers)
    body = []
    for finger in range(1, fingers + 1):
        body.append(_fet(f"XMN{finger}", "Y", "A", "VSS", "VSS", NFET, wn_um, l_um))
    for finger in range(1, fingers + 1):
        body.append(_fet(f"XMP{finger}", "Y", "A", "VOUT", "VOUT", PFET, wp_um, l_um))
    return _subckt(plan, body)


def _stack(prefix, inputs, top, rail, model, w_um, l_um):
    nodes = ["Y"] + [f"{prefix.lower()}{index}" for index in range(1, len(inputs))] + [rail]
    return [_fet(f"XM{prefix}{index}", nodes[index - 1], pin, nodes[index], top, model, w_um, l_um)
            for index, pin in enumerate(inputs, start=1)]


def _parallel(prefix, inputs, rail, model, w_um, l_um):
    return [_fet(f"XM{prefix}{index}", "Y", pin, rail, rail, model, w_um, l_um)
            for index, pin in enumerate(inputs, start=1)]


def nand_subckt(inputs, wn_um, wp_um, l_um=0.15):
    """Ports A B [C] Y VOUT VSS; the nfet stack runs from Y through A to VSS."""
    plan = cells.plan_nand(inputs, wn_um, wp_um, l_um)
    names = list(plan.pins)[:-1]
    body = _stack("N", names, "VSS", "VSS", NFET, wn_um, l_um)
    body += _parallel("P", names, "VOUT", PFET, wp_um, l_um)
    return _subckt(plan, body)


def nor_subckt(inputs, wn_um, wp_um, l_um=0.15):
    """Ports A B [C] Y VOUT VSS; the pfet stack runs from Y through A to VOUT."""
    plan = cells.plan_nor(inputs, wn_um, wp_um, l_um)
    names = list(plan.pins)[:-1]
    body = _parallel("N", names, "VSS", NFET, wn_um, l_um)
    body += _stack("P", names, "VOUT", "VOUT", PFET, wp_um, l_um)
    return _subckt(plan, body)


def nfet_subckt(w_um, l_um=0.15, fingers=1, source_to_vss=False, source_to_vout=False):
    """Ports D G S VOUT VSS, or D G VOUT VSS with the source on VSS or VOUT."""
    plan = cells.plan_nfet(w_um, l_um, fingers, source_to_vss, source_to_vout)
    source = "VSS" if source_to_vss else "VOUT" if source_to_vout else "S"
    body = [_fet(f"XM{finger}", "D", "G", source, "VSS", NFET, w_um, l_um)
            for finger in range(1, fingers + 1)]
    return _subckt(plan, body)


def pfet_subckt(w_um, l_um=0.15, fingers=1, source_to_vout=False, own_well=False):
    """Ports D G [S] [W] VOUT VSS; S goes with the source on VOUT, W is an own well's tap."""
    plan = cells.plan_pfet(w_um, l_um, fingers, source_to_vout, own_well)
    source = "VOUT" if source_to_vout else "S"
    body_net = "W" if own_well else "VOUT"
    body = [_fet(f"XM{finger}", "D", "G", source, body_net, PFET, w_um, l_um)
            for finger in range(1, fingers + 1)]
    return _subckt(plan, body)


def delay_subckt(res_um, cap_l_um, wn_um=0.42, wp_um=0.84, l_um=0.15):
    """Ports A Y VOUT VSS; Y is A delayed by the resistor chain into the MOS load, read by a second inverter."""
    plan = cells.plan_delay(res_um, cap_l_um, wn_um, wp_um, l_um)
    lanes = cells.RES_LANES
    nodes = ["M"] + [f"R{index}" for index in range(1, lanes)] + ["D"]
    body = [_fet("XMN", "M", "A", "VSS", "VSS", NFET, wn_um, l_um),
            _fet("XMP", "M", "A", "VOUT", "VOUT", PFET, wp_um, l_um)]
    body += [f"XR{index} {nodes[index - 1]} {nodes[index]} VSS {RESISTOR} l={_number(res_um / lanes)}"
             for index in range(1, lanes + 1)]
    body.append(_fet("XMC", "VSS", "D", "VSS", "VSS", NFET, cells.CAP_W / 1000, cap_l_um))
    body += [_fet("XMON", "Y", "D", "VSS", "VSS", NFET, wn_um, l_um),
             _fet("XMOP", "Y", "D", "VOUT", "VOUT", PFET, wp_um, l_um)]
    return _subckt(plan, body)


def mim_subckt(w_um, l_um):
    """Ports T B VOUT VSS, the top plate first."""
    plan = cells.plan_mim(w_um, l_um)
    return _subckt(plan, [f"XC1 T B {MIM} w={_number(w_um)} l={_number(l_um)}"])


def boost_subckt(parkable):
    """Ports G FAR ON OFF BT BB VOUT VSS, or G ON OFF BT BB LIFTB VOUT VSS when parkable; X and PD stay inside."""
    plan = cells.plan_boost(parkable)
    w, l = cells.BOOST_W / 1000, cells.BOOST_L / 1000
    body = [
        _fet("XMX", "G", "X", "BT", "BT", PFET, w, l),
        _fet("XMC", "BT", "G", "VOUT", "BT", PFET, w, l),
        _fet("XMXP", "X", "ON", "VOUT", "VOUT", PFET, w, l),
        _fet("XMXN", "X", "ON", "BB", "VSS", NFET, w, l),
    ]
    if not parkable:
        body.append(_fet("XMBB", "FAR", "G", "BB", "VSS", NFET, w, l))
    body += [
        _fet("XMBD", "BB", "LIFTB" if parkable else "OFF", "VSS", "VSS", NFET, w, l),
        _fet("XMGC", "G", "VOUT", "PD", "VSS", NFET, w, l),
        _fet("XMGD", "PD", "OFF", "VSS", "VSS", NFET, w, l),
    ]
    return _subckt(plan, body)
