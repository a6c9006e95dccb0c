from .logic_subckts import NFET, PFET, _fet
from .tile.flop_cell import L, WN, WP, plan_dffr

# index, then drain, gate and source of the nfet and of its pfet partner
PAIRS = (
    # clock inverter
    ("1", "ckb", "CK", "VSS", "ckb", "CK", "VOUT"),
    # master input gate, open while CK is low
    ("2", "D", "ckb", "m1", "D", "CK", "m1"),
    # master NAND with CLRB, then its inverter and the feedback gate open while CK is high
    ("3", "m2", "m1", "m_stack", "m2", "m1", "VOUT"),
    ("4", "m_stack", "CLRB", "VSS", "m2", "CLRB", "VOUT"),
    ("5", "m3", "m2", "VSS", "m3", "m2", "VOUT"),
    ("6", "m1", "CK", "m3", "m1", "ckb", "m3"),
    # slave input gate, open while CK is high
    ("7", "s1", "CK", "m3", "s1", "ckb", "m3"),
    # slave NAND with CLRB, the Q inverter and the feedback gate open while CK is low
    ("8", "QB", "s1", "s_stack", "QB", "s1", "VOUT"),
    ("9", "s_stack", "CLRB", "VSS", "QB", "CLRB", "VOUT"),
    ("10", "Q", "QB", "VSS", "Q", "QB", "VOUT"),
    ("11", "s1", "ckb", "Q", "s1", "CK", "Q"),
)


def dffr_subckt():
    """Ports D CK CLRB Q QB VOUT VSS."""
    plan = plan_dffr()
    body = []
    for index, n_drain, n_gate, n_source, p_drain, p_gate, p_source in PAIRS:
        body.append(_fet(f"XMN{index}", n_drain, n_gate, n_source, "VSS", NFET, WN / 1000, L / 1000))
        body.append(_fet(f"XMP{index}", p_drain, p_gate, p_source, "VOUT", PFET, WP / 1000, L / 1000))
    ports = " ".join(list(plan.pins) + ["VOUT", "VSS"])
    return [f".subckt {plan.name} {ports}"] + body + [f".ends {plan.name}"]
