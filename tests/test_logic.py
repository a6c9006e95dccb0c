import dataclasses

import pytest

from amapump.chargeflow import conduction
from amapump.logic import LogicError, _ratio_terms, build, phase_levels, settle


def evaluate(netlist, fixed):
    levels = settle(netlist, fixed)
    assert levels is not None, "the logic did not settle"
    return levels


def switch_states(design, netlist, levels):
    """Whether each switch's gate asks it to conduct."""
    spec = {s["name"]: s for s in design.topology["switches"]}
    states = {}
    for switch in design.switches:
        if spec[switch.name]["drive"] == "boost":
            # the boost cell closes its switch while its ON input is high
            on = [g.net["ON"] for g in netlist.gates if g.cell == "boost" and g.net["G"] == switch.gate]
            assert len(on) == 1
            states[switch.name] = levels[on[0]]
        elif switch.kind.startswith("nfet"):
            states[switch.name] = levels[switch.gate]
        else:
            states[switch.name] = not levels[switch.gate]
    return states


def fixed_levels(ratio, phase, enabled=True):
    return phase_levels(ratio, phase, enabled)


@pytest.mark.parametrize("ratio", [2, 3, 4])
@pytest.mark.parametrize("phase", ["A", "B", "dead"])
def test_decoder_follows_the_conduction_table(design, ratio, phase):
    netlist = build(design)
    levels = evaluate(netlist, fixed_levels(ratio, phase))
    table = conduction(design.topology)
    states = switch_states(design, netlist, levels)
    for switch in design.switches:
        phases = table[switch.name].get(ratio, set())
        wanted = phases == {"A", "B"} if phase == "dead" else phase in phases
        assert states[switch.name] == wanted, (switch.name, ratio, phase)


@pytest.mark.parametrize("phase", ["A", "B", "dead"])
def test_every_switch_is_off_while_disabled(design, phase):
    netlist = build(design)
    for ratio in (2, 3, 4):
        levels = evaluate(netlist, fixed_levels(ratio, phase, enabled=False))
        assert not any(switch_states(design, netlist, levels).values())


def test_parked_switches_are_held_without_boost(design):
    netlist = build(design)
    # S_top3 is parked at ratios 2 and 3: its bottom plate follows the far terminal only through
    # its lift nfet, whose gate is the boost term of the switching ratio alone
    lift = [g for g in netlist.gates if g.cell == "nfet" and g.net["D"] == "C3T"]
    assert len(lift) == 1
    boost = [g for g in netlist.gates if g.cell == "boost" and g.net["G"] == "G_TOP3"]
    assert len(boost) == 1 and boost[0].param["parkable"] and "FAR" not in boost[0].net
    for ratio in (2, 3):
        levels = evaluate(netlist, fixed_levels(ratio, "A"))
        assert levels[lift[0].net["G"]] is False
    levels = evaluate(netlist, fixed_levels(4, "A"))
    assert levels[lift[0].net["G"]] is True


def test_ratio_codes_merge_to_the_fewest_terms():
    assert _ratio_terms([2]) == [{0: "0"}]
    assert _ratio_terms([3, 4]) == [{0: "1"}]
    assert _ratio_terms([4]) == [{0: "1", 1: "1"}]
    assert len(_ratio_terms([2, 3])) == 2


def test_every_port_and_phase_bus_net_is_used(design):
    netlist = build(design)
    used = netlist.nets()
    assert set(netlist.ports) - {"VSS"} <= used | {"VOUT"}
    assert netlist.bus and set(netlist.bus) <= used


def test_a_sizing_without_drivers_or_logic_is_refused(design):
    with pytest.raises(LogicError, match="drivers"):
        build(dataclasses.replace(design, drivers=()))
    with pytest.raises(LogicError, match="logic"):
        build(dataclasses.replace(design, logic=None))
