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


def test_latch_stacks_put_the_clock_input_on_the_vout_side(design):
    # the clock input rises first when a phase falls, so with it on the pfet at VOUT the node
    # inside the stack is still joined to the output when the delayed input turns off
    netlist = build(design)
    latch = {g.net["Y"]: g for g in netlist.gates if g.cell == "nor" and g.net["Y"] in ("phase_a", "phase_b")}
    assert (latch["phase_a"].net["A"], latch["phase_a"].net["B"]) == ("pb_d", "clk_b")
    assert (latch["phase_b"].net["A"], latch["phase_b"].net["B"]) == ("pa_d", "clk_p")


def test_delays_are_resistor_cells_and_no_long_channel_remains(design):
    netlist = build(design)
    delays = {g.net["Y"]: g.net["A"] for g in netlist.gates if g.cell == "delay"}
    assert delays == {"pa_d": "pa", "pb_d": "pb"}
    assert all(dict(g.params).get("l_um", 0.15) <= 0.5 for g in netlist.gates if g.cell in ("nfet", "pfet"))


def test_en_t_is_set_by_the_first_delayed_phase_a_and_cleared_with_en(design):
    netlist = build(design)
    fixed = {"en_s": True, "en_s_b": False}
    levels = evaluate(netlist, dict(fixed, pa_d=False, en_t=False))
    assert levels["en_t_n"] is True
    levels = evaluate(netlist, dict(fixed, pa_d=True, en_t_n=False))
    assert levels["en_t"] is True
    # with EN low en_s_b alone holds en_t low, whatever the latch held
    for held in (True, False):
        levels = evaluate(netlist, {"en_s": False, "en_s_b": True, "pa_d": False, "en_t_n": held})
        assert levels["en_t"] is False


def test_every_boost_has_its_lift_and_its_precharge(design):
    netlist = build(design)
    spec = {s["name"]: s for s in design.topology["switches"]}
    for switch in design.switches:
        if spec[switch.name]["drive"] != "boost":
            continue
        cell = [g for g in netlist.gates if g.cell == "boost" and g.net["G"] == switch.gate][0]
        lift = [g for g in netlist.gates if g.cell == "nfet" and g.net.get("S") == cell.net["BB"]]
        pre = [g for g in netlist.gates if g.cell == "nfet" and g.net["D"] == switch.gate]
        assert len(lift) == 1 and lift[0].net["D"] == switch.b
        assert len(pre) == 1 and pre[0].param["source_to_vout"] and pre[0].net["G"] == cell.net["ON"]
        if not cell.param["parkable"]:
            assert lift[0].net["G"] == cell.net["ON"]
