"""Layout rule values for sky130A, in um, keyed by rule name.

Names are those of the kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc).
Front-end rules that the deck does not check carry the name that Magic's
sky130A tech file prints for them. Those that neither deck states carry their
name in the kit's rule manual. SOURCE gives the source of each name.
"""

GRID_UM = 0.005

RULES = {
    # wells and implants
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "difftap.8": 0.18,     # nwell enclosure of pdiff
    "difftap.9": 0.34,     # ndiff spacing to nwell
    "difftap.10": 0.18,    # nwell enclosure of ntap
    "difftap.11": 0.13,    # ptap spacing to nwell
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "nsd.5a": 0.125,       # implant enclosure of diffusion across a junction
    "psd.5a": 0.125,       # psdm enclosure of p+ diffusion or tap, except a butting edge
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "lvtn.3a": 0.36,       # lvt fet to a fet without lvtn
    "lvtn.4b": 0.18,       # lvtn enclosure of the gate
    "hvtp.1": 0.38,
    "hvtp.2": 0.38,
    "hvtp.3": 0.18,        # hvtp enclosure of a pfet gate

    # diffusion and poly
    "difftap.1_a": 0.15,
    "difftap.3": 0.27,
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,       # poly spacing to diffusion
    "poly.7": 0.25,        # diffusion overhang of gate
    "poly.8": 0.13,        # poly overhang of gate
    "poly.9": 0.48,        # poly resistor spacing to diffusion and to other poly
    "urpm.1a": 1.27,
    "urpm.2": 0.84,
    "licon.1c": 2.16,      # contact head past a precision resistor's body, li.5 included

    # contacts and local interconnect
    "licon.3": 0.17,
    "licon.2": 0.17,
    "licon.4": 0.09,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,       # tap enclosure of licon, one direction
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.11": 0.055,     # diffusion licon to gate
    "licon.14": 0.19,      # poly licon to diffusion
    "licon.9": 0.235,      # poly licon to pdiff, psdm.5a included
    "licon.15": 0.1,       # npc enclosure of a poly licon
    "npc.1": 0.27,
    "npc.2": 0.27,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1_a": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.5": 0.06,
    "m1.6": 0.083,

    # metal stack
    "via.1a_a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a_a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,
    "via2.5": 0.085,
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.3cd": 0.4,
    "m3.4": 0.065,
    "m3.6": 0.24,
    "via3.1_a": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,
    "m4.5ab": 0.4,

    # MIM capacitor
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.2b_a": 1.2,      # bottom plate to other met3
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.8": 0.1,         # via2 spacing to capm
    "capm.11": 0.5,
}

MAGIC_ONLY = {
    "difftap.8", "difftap.9", "difftap.10", "difftap.11", "nsd.5a", "psd.5a", "lvtn.3a",
    "poly.4", "poly.7", "poly.8", "poly.9", "licon.1c", "licon.5a", "licon.5c", "licon.7", "licon.8",
    "licon.8a", "licon.9", "licon.11", "licon.14", "capm.8",
}

MANUAL_ONLY = {"lvtn.4b", "licon.15", "hvtp.3"}

SOURCE = {name: ("magic" if name in MAGIC_ONLY else "manual" if name in MANUAL_ONLY else "klayout")
          for name in RULES}


def rule(name):
    return RULES[name]


def nm(value_um):
    """Round a length in um to integer nm on the manufacturing grid."""
    nanometres = round(value_um * 1000)
    step = round(GRID_UM * 1000)
    return ((nanometres + step - 1) // step) * step


def rule_nm(name):
    return nm(RULES[name])
