"""The device grid: every finger size that the tiler may place.

nfet_01v8_lvt fingers stop at 1 um, because the kit's width bins leak several
times more per um above it (finding R3 of the plan's design review). The
characterisation drops any size whose model fails at a corner.
"""

DEVICE_GRID = {
    "nfet_01v8_lvt": {
        "w_um": [0.42, 0.5, 0.6, 0.7, 0.84, 1.0],
        "l_um": [0.15, 0.18],
    },
    "pfet_01v8_lvt": {
        "w_um": [0.42, 0.5, 0.55, 0.6, 0.7, 0.84, 1.0, 1.5, 2.0],
        "l_um": [0.35, 0.5, 0.75, 1.0, 1.5],
    },
}

# logic and gate-driver devices
LOGIC_GRID = {
    "nfet_01v8": {
        "w_um": [0.42, 0.65, 1.0, 2.0],
        "l_um": [0.15, 0.5],
    },
    "pfet_01v8_hvt": {
        "w_um": [0.42, 0.84, 1.0, 2.0],
        "l_um": [0.15, 0.5],
    },
}


def on_grid(value_um, step_nm=5):
    nanometres = value_um * 1000
    return abs(nanometres - round(nanometres)) < 1e-6 and round(nanometres) % step_nm == 0
