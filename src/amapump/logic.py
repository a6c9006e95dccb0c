"""Gate-level netlist of the logic strip, built from the sizing file and the topology's conduction table."""

from dataclasses import dataclass, field

from .chargeflow import conduction

# RATIO[1:0] codes of each ratio, as the block's port table gives them
RATIO_CODES = {2: ("00", "01"), 3: ("10",), 4: ("11",)}

CONTROL_PORTS = ("CLK", "EN", "RATIO1", "RATIO0")
MIM_ROW_L_NM = 4000            # longest capacitor side a logic row holds
BOOST_OUTPUTS = ("G", "BT", "BB")
GATE_CELLS = ("inv", "nand", "nor", "delay")   # one output, Y


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    name: str
    cell: str                  # inv, nand, nor, delay, nfet, pfet, mim, boost, dffr
    params: tuple              # (argument, value) pairs of the cell's plan and subcircuit, sorted
    pins: tuple                # (pin, net) pairs, in the cell's port order
    group: str                 # clock, flops, decode, drivers, boost

    @property
    def param(self):
        return dict(self.params)

    @property
    def net(self):
        return dict(self.pins)


# The clock-phase wires, which run side by side as the phase bus, bottom track
# first where the channel's constraints allow. A net and its inverse switch at
# the same moment the opposite way, which doubles the charge that their
# coupling takes from VOUT, so no two of them are neighbours; neighbours switch
# the same way together (phase_b and pb, pa and phase_a, pa_b and pal_b as B
# begins) or at different moments.
PHASE_BUS = ("pb_b", "pal_b", "pa_b", "phase_b", "pb", "pal", "pa", "phase_a")


@dataclass
class LogicNetlist:
    name: str
    ports: tuple
    gates: list = field(default_factory=list)
    bus: tuple = ()

    def nets(self):
        found = set()
        for gate in self.gates:
            found.update(net for _, net in gate.pins)
        return found


class _Builder:
    def __init__(self, unit, delay):
        self.unit = unit
        self.delay_size = delay       # {res_um, cap_l_um} of the delay cell
        self.gates = []
        self.count = {}
        self.polarity = {}       # net -> net of the opposite level, once built
        self.group = "clock"

    def _name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def add(self, prefix, cell, params, pins):
        gate = Gate(self._name(prefix), cell, tuple(sorted(params.items())), tuple(pins), self.group)
        self.gates.append(gate)
        return gate

    def logic_size(self):
        n, p = self.unit["nfet"], self.unit["pfet"]
        return {"wn_um": n["w_um"], "wp_um": p["w_um"], "l_um": n["l_um"]}

    def inv(self, a, y, fingers=1, logic=True):
        self.add("inv", "inv", dict(self.logic_size(), fingers=fingers), [("A", a), ("Y", y)])
        # delay and driver stages are never taken as a net's inverse
        if logic:
            self.polarity.setdefault(a, y)
            self.polarity.setdefault(y, a)
        return y

    def nand(self, inputs, y):
        pins = [(pin, net) for pin, net in zip("ABC", inputs)]
        self.add("nand", "nand", dict(self.logic_size(), inputs=len(inputs)), pins + [("Y", y)])
        return y

    def nor(self, inputs, y):
        pins = [(pin, net) for pin, net in zip("ABC", inputs)]
        self.add("nor", "nor", dict(self.logic_size(), inputs=len(inputs)), pins + [("Y", y)])
        return y

    def inverse(self, net):
        """The opposite level of a net, adding an inverter the first time."""
        if net not in self.polarity:
            name = f"{net}_b"
            while any(g.net.get("Y") == name for g in self.gates):
                name += "b"
            self.inv(net, name)
        return self.polarity[net]

    def delay(self, a, y):
        """y follows a, both edges delayed by the cell's resistor and load."""
        self.add("dly", "delay", dict(self.logic_size(), **self.delay_size), [("A", a), ("Y", y)])
        return y

    def flop(self, prefix, d, clock, clear, q, qb):
        """Edge-triggered D flop with an asynchronous clear, active low."""
        self.add(f"{prefix}_dff", "dffr", {}, [("D", d), ("CK", clock), ("CLRB", clear), ("Q", q), ("QB", qb)])
        self.polarity[q], self.polarity[qb] = qb, q


def _ratio_terms(ratios):
    """Product terms (bit index -> level) of the RATIO codes that select any of these ratios."""
    codes = sorted(code for ratio in ratios for code in RATIO_CODES[ratio])
    terms = [dict(enumerate(code)) for code in codes]
    merged = True
    while merged:
        merged = False
        for i, first in enumerate(terms):
            for j in range(i + 1, len(terms)):
                second = terms[j]
                if first.keys() != second.keys():
                    continue
                differ = [bit for bit in first if first[bit] != second[bit]]
                if len(differ) == 1:
                    joined = {bit: level for bit, level in first.items() if bit != differ[0]}
                    terms = [t for k, t in enumerate(terms) if k not in (i, j)] + [joined]
                    merged = True
                    break
            if merged:
                break
    return terms


def build(design, name=None):
    """The logic strip of a sized design as a LogicNetlist of row cells."""
    if design.driver_unit is None or not design.drivers:
        raise LogicError("the sizing file has no drivers; rerun amapump size")
    table = conduction(design.topology)
    ratios = sorted(design.topology["ratios"])
    for ratio in ratios:
        if ratio not in RATIO_CODES:
            raise LogicError(f"ratio {ratio} has no RATIO code")
    spec = {s["name"]: s for s in design.topology["switches"]}
    boost = {switch: (w, l) for switch, w, l in design.boost}
    drivers = dict(design.drivers)
    unit = design.driver_unit
    if not design.logic:
        raise LogicError("the sizing file has no logic section; rerun amapump size")
    b = _Builder(unit, {"res_um": design.logic["delay_res_um"], "cap_l_um": design.logic["delay_cap_l_um"]})

    # CLOCK INPUT AND NON-OVERLAP LATCH
    # CLK high is phase A. Each phase waits for the other's enabled form to
    # fall and then for one delay, so the dead time adds to the gating's own.
    # The clock input, which rises first, gates the pfet on VOUT, so the node
    # inside the stack is never left floating at the rail.
    b.inv("CLK", "clk_b")
    b.inv("clk_b", "clk_p")
    b.nor(["pb_d", "clk_b"], "phase_a")
    b.nor(["pa_d", "clk_p"], "phase_b")

    # EN SYNCHRONISER AND RATIO LATCH, on the rising edge of phase A
    b.group = "flops"
    b.flop("en", "EN", "phase_a", "EN", "en_s", "en_s_b")
    b.flop("r1", "RATIO1", "phase_a", "EN", "r1", "r1_b")
    b.flop("r0", "RATIO0", "phase_a", "EN", "r0", "r0_b")
    # ENABLED PHASES
    b.group = "clock"
    b.nand(["phase_a", "en_s"], "pa_b")
    b.inv("pa_b", "pa")
    b.nand(["phase_b", "en_s"], "pb_b")
    b.inv("pb_b", "pb")
    b.delay("pa", "pa_d")
    b.delay("pb", "pb_d")

    # The tops wait one delay after the bottoms once the pump is enabled: en_t is
    # set by the first delayed phase A and held until EN falls. Each static input
    # gates the pfet on VOUT, which keeps the node inside the stack off the rail.
    b.group = "flops"
    b.nor(["pa_d", "en_t"], "en_t_n")
    b.nor(["en_t_n", "en_s_b"], "en_t")
    b.group = "clock"
    b.nand(["phase_a", "pa_d", "en_t"], "pal_b")
    b.inv("pal_b", "pal")
    b.group = "decode"
    bits = {0: ("r1", "r1_b"), 1: ("r0", "r0_b")}

    def positive(chosen):
        """Net that is high while the latched RATIO selects one of these ratios."""
        tag = "".join(str(r) for r in sorted(chosen))
        products = []
        for term in _ratio_terms(chosen):
            literals = [bits[bit][0] if level == "1" else bits[bit][1] for bit, level in sorted(term.items())]
            if len(literals) == 1:
                products.append(literals[0])
            else:
                low = f"sel_{tag}_t{len(products)}_b" if len(_ratio_terms(chosen)) > 1 else f"sel_{tag}_b"
                if low not in b.polarity:
                    b.nand(literals, low)
                    b.inv(low, low[:-2])
                products.append(low[:-2])
        if len(products) == 1:
            return products[0]
        net = f"sel_{tag}"
        if net not in b.polarity:
            b.nand([b.inverse(p) for p in products], net)
        return net

    def ratio_select(chosen):
        """High-active select of these ratios, from the smaller of the set and its complement; None for all."""
        chosen = set(chosen)
        rest = set(ratios) - chosen
        if not rest:
            return None
        if len(_ratio_terms(chosen)) <= len(_ratio_terms(rest)):
            return positive(chosen)
        return b.inverse(positive(rest))

    def term(first, select, high):
        """Net of the term first AND select, high or low while it holds."""
        if select is None:
            return first if high else b.inverse(first)
        out = f"t_{first}_{select}_{'p' if high else 'n'}"
        if out not in made:
            if high:
                b.nor([b.inverse(first), b.inverse(select)], out)
            else:
                b.nand([first, select], out)
            made.add(out)
        return out

    def either(terms, name, high=True):
        """OR of the terms in the level asked for, so no inverter is spent on the polarity."""
        if len(terms) == 1:
            return term(*terms[0], high)
        if high:
            return b.nand([term(*t, False) for t in terms], name)
        return b.nor([term(*t, True) for t in terms], name + "_n")

    # SWITCH SELECTS AND DRIVERS
    made = set()
    gate_on = {}
    boost_on = {}
    for switch in design.switches:
        late = spec[switch.name].get("closes") == "late"
        phase_a = "pal" if late else "pa"
        enable = "en_t" if late else "en_s"
        phases = table[switch.name]
        on_a = {r for r in ratios if phases.get(r, set()) == {"A"}}
        on_b = {r for r in ratios if phases.get(r, set()) == {"B"}}
        parked = {r for r in ratios if phases.get(r, set()) == {"A", "B"}}
        # a term is (phase or enable, ratio select); a phase term may take in the
        # parked ratios where that leaves no select at all, but the boost follows
        # the switching ratios alone
        terms, boosted = [], []
        for phase, switching in ((phase_a, on_a), ("pb", on_b)):
            if switching:
                widened = switching | parked
                terms.append((phase, ratio_select(widened if widened == set(ratios) else switching)))
                boosted.append((phase, ratio_select(switching)))
        if parked:
            terms.append((enable, ratio_select(parked)))
        if not terms:
            raise LogicError(f"{switch.name} never conducts")
        gate_on[switch.name] = terms
        # a parked switch is held at VOUT, so its boost follows the phase terms alone
        if spec[switch.name].get("drive") == "boost" and parked:
            if not boosted:
                raise LogicError(f"{switch.name} is boosted but never switches")
            boost_on[switch.name] = boosted

    b.group = "drivers"
    for switch in design.switches:
        drive = spec[switch.name].get("drive")
        if drive == "boost":
            continue
        stages = drivers[switch.name]
        # nfet gates are high when on, pfet gates low
        want_high = switch.kind.startswith("nfet")
        level_high = (len(stages) % 2 == 0) == want_high
        net = either(gate_on[switch.name], f"on_{switch.name.lower()}", level_high)
        for index, size in enumerate(stages):
            out = switch.gate if index == len(stages) - 1 else f"{switch.gate.lower()}_d{index}"
            b.inv(net, out, fingers=size, logic=False)
            net = out

    # BOOSTED GATES
    # one boost cell per switch holds its devices and internal nets
    b.group = "boost"
    for switch in design.switches:
        if spec[switch.name].get("drive") != "boost":
            continue
        if switch.name not in boost:
            raise LogicError(f"{switch.name} is boosted but the sizing file has no boost capacitor for it")
        on = either(gate_on[switch.name], f"on_{switch.name.lower()}")
        off = b.inverse(on)
        tag = switch.name.lower()
        top, bottom = f"bt_{tag}", f"bb_{tag}"
        pins = [("G", switch.gate), ("ON", on), ("OFF", off), ("BT", top), ("BB", bottom)]
        # A parked switch lifts its capacitor's bottom only while it switches, so
        # its lift has a term of its own and its cell no path from FAR.
        parkable = switch.name in boost_on
        if parkable:
            lift = either(boost_on[switch.name], f"boost_{switch.name.lower()}")
            pins.append(("LIFTB", b.inverse(lift)))
        else:
            lift = on
            pins.insert(1, ("FAR", switch.b))
        b.add("bst", "boost", {"parkable": parkable}, pins)
        # The lift nfet ties the capacitor's bottom to the far terminal as the gate
        # closes, so sharing the capacitor's charge with the gate can't pull the
        # bottom below VSS. In the plain cell MBB then lifts it the rest of the way.
        n = b.unit["nfet"]
        size = {"w_um": n["w_um"], "l_um": n["l_um"], "fingers": 1, "source_to_vss": False}
        b.add("lift", "nfet", dict(size, source_to_vout=False), [("D", switch.b), ("G", lift), ("S", bottom)])
        # The gate climbs to VOUT less a threshold through this nfet too, as a source
        # follower from VOUT, so it rises with ON however fast the lift is, and the
        # share takes less of the capacitor's charge. Once boosted it is cut off.
        b.add("pre", "nfet", dict(size, source_to_vout=True), [("D", switch.gate), ("G", on)])
        # A capacitor taller than a row holds is drawn as one plate of the same area
        # as tall as the row allows, so its plates need no wiring between pieces.
        w, l = boost[switch.name]
        w_nm, l_nm = round(w * 1000), round(l * 1000)
        if l_nm > MIM_ROW_L_NM:
            w_nm, l_nm = -(-w_nm * l_nm // MIM_ROW_L_NM // 5) * 5, MIM_ROW_L_NM
        b.add("cb", "mim", {"w_um": w_nm / 1000, "l_um": l_nm / 1000}, [("T", top), ("B", bottom)])

    ports = ("VOUT", "VSS") + CONTROL_PORTS + tuple(s.gate for s in design.switches) + tuple(
        sorted({s.b for s in design.switches if spec[s.name].get("drive") == "boost"}))
    gates = _prune(b.gates, ports)
    used = {net for gate in gates for _, net in gate.pins}
    netlist = LogicNetlist(name or design.cell("logic_strip"), ports, gates,
                           tuple(net for net in PHASE_BUS if net in used))
    _check(netlist)
    return netlist


def _prune(gates, ports):
    """Drop logic gates whose output nothing reads, until none is left."""
    gates = list(gates)
    while True:
        read = {net for gate in gates for pin, net in gate.pins if pin != "Y"}
        kept = [g for g in gates if g.cell not in GATE_CELLS
                or g.net["Y"] in read or g.net["Y"] in ports]
        if len(kept) == len(gates):
            return kept
        gates = kept


def _check(netlist):
    """Every net has one driver or is a port, and every input is driven."""
    outputs = {}
    for gate in netlist.gates:
        if gate.cell == "dffr":
            for pin in ("Q", "QB"):
                outputs[gate.net[pin]] = gate.name
        if gate.cell in GATE_CELLS:
            net = gate.net["Y"]
            if net in outputs:
                raise LogicError(f"{net} is driven by {outputs[net]} and {gate.name}")
            outputs[net] = gate.name
    # device cells drive their channel and plate nets, a boost cell its switch gate and capacitor
    for gate in netlist.gates:
        if gate.cell in GATE_CELLS + ("dffr",):
            continue
        for pin, net in gate.pins:
            driven = pin in BOOST_OUTPUTS if gate.cell == "boost" else pin != "G"
            if driven:
                outputs.setdefault(net, gate.name)
    for gate in netlist.gates:
        if gate.cell in GATE_CELLS:
            for pin, net in gate.pins:
                if pin != "Y" and net not in outputs and net not in netlist.ports:
                    raise LogicError(f"{gate.name}.{pin} reads {net}, which nothing drives")


# ACTIVITY

LOGIC_CELLS = {"inv": lambda levels: not levels[0], "nand": lambda levels: not all(levels),
               "nor": lambda levels: not any(levels), "delay": lambda levels: levels[0]}


def settle(netlist, fixed):
    """Logic levels of every gate output, with the nets in fixed held; None where a loop never settles."""
    levels = dict(fixed)
    gates = [g for g in netlist.gates if g.cell in LOGIC_CELLS and g.net["Y"] not in fixed]
    for _ in range(len(gates) + 1):
        changed = False
        for gate in gates:
            inputs = [levels.get(net) for pin, net in gate.pins if pin != "Y"]
            if None in inputs:
                continue
            out = LOGIC_CELLS[gate.cell](inputs)
            if levels.get(gate.net["Y"]) != out:
                levels[gate.net["Y"]] = out
                changed = True
        if not changed:
            return levels
    return None


def phase_levels(ratio, phase, enabled=True):
    """Held nets of the strip in one phase ("A", "B" or "dead") at a ratio, with the latch and flops cut open."""
    codes = {r: RATIO_CODES[r][-1] for r in RATIO_CODES}
    r1, r0 = (int(bit) for bit in codes[ratio])
    a, b = phase == "A", phase == "B"
    return {"CLK": a, "phase_a": a, "phase_b": b, "pa_d": a, "pb_d": b, "en_s": enabled, "en_s_b": not enabled,
            "en_t": enabled, "r1": bool(r1), "r1_b": not r1, "r0": bool(r0), "r0_b": not r0,
            "EN": enabled, "RATIO1": bool(r1), "RATIO0": bool(r0)}


def toggling(netlist, ratio):
    """Nets whose level changes in a period at this ratio, as far as the static levels tell."""
    states = [settle(netlist, phase_levels(ratio, phase)) for phase in ("A", "dead", "B", "dead")]
    if any(state is None for state in states):
        raise LogicError("the logic strip does not settle")
    found = set()
    for first, second in zip(states, states[1:] + states[:1]):
        found |= {net for net in first if net in second and first[net] != second[net]}
    return found
