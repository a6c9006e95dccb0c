"""A device table with simple physics, for checks of the loss model by hand.

Every finger conducts with a fixed resistance, leaks a current that saturates
within a few tens of mV of drain-source voltage whatever its source-body
voltage, and has gate and junction capacitances that don't depend on bias.
"""

import math

from amapump.corners import Corner

BIAS = {
    "ron_vds": 0.01,
    "ron_vgs": [round(0.2 + 0.1 * i, 2) for i in range(19)],
    "ron_vsb": [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2],
    "off_vsb": [0.0, 0.15, 0.3, 0.45, 0.6, 0.9, 1.2],
    "off_vds": [round(0.01 * i, 2) for i in range(10)] + [round(0.1 * i, 1) for i in range(1, 21)],
    "gate_v": [0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4],
    "junction_v": [0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4],
}
CORNER = Corner("tt_27", "tt", 27, 1.2)


def _size(w, l, ron, leak, gate_f, junction_f):
    off = [[leak * (1 - math.exp(-vds / 0.02)) for vds in BIAS["off_vds"]] for _ in BIAS["off_vsb"]]
    return {"w_um": w, "l_um": l, "corners": {"tt_27": {
        "ron_ohm": [[ron] * len(BIAS["ron_vgs"]) for _ in BIAS["ron_vsb"]],
        "off_high_a": off, "off_low_a": off,
        "gate_charge_c": [gate_f * v for v in BIAS["gate_v"]],
        "junction_charge_c": [junction_f * v for v in BIAS["junction_v"]],
    }}}


def table(ron=10e3, leak=0.0, gate_f=0.0, junction_f=0.0, bottom=0.0, top=0.0, parallel=0.0):
    """The table in the characteriser's layout, at one corner (tt_27) and a few sizes of each kind."""
    def kind(polarity, role, sizes, switch=True):
        return {"role": role, "polarity": polarity, "dropped": [],
                "sizes": [_size(w, l, ron, leak if switch else 0.0, gate_f, junction_f) for w, l in sizes]}

    return {
        "generator": "tests/synthetic_devices.py",
        "kit": "sky130A",
        "processes": ["tt"],
        "temps": [27],
        "bias": BIAS,
        "devices": {
            "nfet_01v8_lvt": kind("n", "switch", [(0.42, 0.15), (1.0, 0.15)]),
            "pfet_01v8_lvt": kind("p", "switch", [(0.42, 0.35), (1.0, 1.0)]),
            "nfet_01v8": kind("n", "logic", [(0.42, 0.15)], switch=False),
            "pfet_01v8_hvt": kind("p", "logic", [(0.84, 0.15)], switch=False),
        },
        "mim": {"cap_mim_m3_1": {"typ": {"area_f_per_um2": 2e-15, "dw_um": 0.0}}},
        "plates": {"cell": "indoor_pump_unit_cap", "w_um": 10.0, "l_um": 10.0, "capacitance_f": 2e-13,
                   "bottom_ratio": bottom, "top_ratio": top, "parallel_ratio": parallel},
    }


def control_table(path, topology, bottom=0.0, top=0.0, parallel=0.0, clock_gates=0.0):
    """A control table with no logic, wiring or couplings, and the given plate ratios on every capacitor."""
    import json

    quiet = {"wire_f": 0.0, "n_gate": 0.0, "p_gate": 0.0, "n_junction": 0.0, "p_junction": 0.0}
    switches = topology["switches"]
    content = {
        "generator": "amapump control-table (tests/synthetic_devices.py)",
        "cells": 0,
        "ratios": {str(ratio): {"logic": dict(quiet, nets=0), "boost_inner": dict(quiet, nets=0),
                                "boost_bottom_wire_f": 0.0} for ratio in topology["ratios"]},
        "stage_wire_f": 0.0,
        "gates": {s["name"]: {"wire_f": 0.0, "top_f": 0.0, "fingers": 1, "reach_um": 0.0} for s in switches},
        "gate_wire_per_finger_f": 0.0,
        "gate_wire_per_um_f": 0.0,
        "boost": {s["name"]: dict(quiet, top_wire_f=0.0) for s in switches if s.get("drive") == "boost"},
        "clock_input": dict(quiet, n_gate=clock_gates, p_gate=clock_gates),
        "plates": {cap["name"]: {"bottom_ratio": bottom, "top_ratio": top, "parallel_ratio": parallel}
                   for cap in topology["capacitors"]},
        "node_couplings": [],
    }
    path.write_text(json.dumps(content))
    return path
