import re

import pytest

from amapump.netlist import KIT_PREFIX, netlists
from amapump.tile import array_plan


def instances(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}$", text, re.M | re.S).group(0)
    return [line.split() for line in body.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_array_instances(which, request):
    design = request.getfixturevalue(which)
    text = netlists(design, "test")[design.cell("cap_array")]
    rows = instances(text, design.cell("cap_array"))
    unit = design.cell("unit_cap")
    assert all(row[-1] == unit for row in rows)
    for name, units in design.capacitors:
        assert sum(1 for row in rows if row[1:3] == [f"{name}T", f"{name}B"]) == units
    assert sum(1 for row in rows if row[1:3] == ["VSS", "VSS"]) == array_plan(design).dummies
    assert len(rows) == sum(units for _, units in design.capacitors) + array_plan(design).dummies


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_strip_fingers_are_repeated_devices(which, request):
    design = request.getfixturevalue(which)
    text = netlists(design, "test")[design.cell("switch_strip")]
    for switch in design.switches:
        rows = instances(text, design.cell(switch.name))
        assert len(rows) == switch.fingers
        for row in rows:
            assert row[5] == KIT_PREFIX + switch.kind
            assert f"w={switch.w_um:g}" in row and f"l={switch.l_um:g}" in row
    top = instances(text, design.cell("switch_strip"))
    assert len(top) == len(design.switches)


def test_no_multiplier_on_own_subcircuits(design):
    for text in netlists(design, "test").values():
        for line in text.splitlines():
            if not line.startswith("X"):
                continue
            words = line.split()
            model = next(word for word in reversed(words) if "=" not in word)
            if not model.startswith(KIT_PREFIX):
                assert not any(re.match(r"m\s*=", word, re.I) for word in words), line


def test_only_kit_devices_at_the_leaves(design):
    texts = netlists(design, "test")
    defined = set()
    used = set()
    for text in texts.values():
        defined |= set(re.findall(r"^\.subckt (\S+)", text, re.M))
        for line in text.splitlines():
            if line.startswith("X"):
                used.add(next(word for word in reversed(line.split()) if "=" not in word))
            elif line and line[0].upper() in "RCLVIEGFHBD":
                pytest.fail(f"element that is not a kit device: {line}")
    assert all(name in defined or name.startswith(KIT_PREFIX) for name in used)


def test_ports_match_the_drawn_labels(design, drawn):
    from layout_facts import labels
    from amapump.netlist import array_ports, strip_ports
    for cell, ports in ((design.cell("cap_array"), array_ports(design)),
                        (design.cell("switch_strip"), strip_ports(design))):
        layout = drawn[cell]
        drawn_ports = set()
        for metal in ("met2", "met3", "met4"):
            drawn_ports |= set(labels(layout, cell, metal))
        assert drawn_ports == set(ports)
