import os
import re
from pathlib import Path

from amapump.tile.rules import RULES, SOURCE

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"


def test_klayout_rule_values_match_the_deck():
    deck = (KIT / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    for name, value in RULES.items():
        if SOURCE[name] != "klayout":
            continue
        found = re.findall(rf'output\("{re.escape(name)}", "[^"]*?: ([0-9.]+) ?um', deck)
        assert found, f"{name} is not a rule of the KLayout deck"
        assert value in {float(v) for v in found}, f"{name}: {value} against the deck's {found}"


def test_magic_rule_names_are_in_the_tech_file():
    tech = (KIT / "magic" / "sky130A.tech").read_text()
    for name, value in RULES.items():
        if SOURCE[name] != "magic":
            continue
        spelled = re.escape(name.replace("difftap.", "diff/tap."))  # Magic's spelling
        statements = re.findall(rf"\n\s*(\w[^\n]*(?:\\\n[^\n]*)*?\({spelled}[ )])", tech)
        assert statements, f"{name} is not named in Magic's tech file"
        nanometres = str(round(value * 1000))
        assert any(re.search(rf"\b{nanometres}\b", statement) for statement in statements), \
            f"{name}: {nanometres} nm appears in none of {statements}"

