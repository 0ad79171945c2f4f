# ------------------------------------------------------------------------------
# kit.py    SKY130 layers, drawing rules and device limits
# ------------------------------------------------------------------------------

import os
from pathlib import Path

NAME = "sky130"
VARIANT = "sky130A"
KITS = (NAME,)

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

ROUTING = ("li", "met1", "met2", "met3")

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------

RULES = {
    "grid":              0.005,
    "diff_space":        0.27,
    "nwell_enclose_diff": 0.18,
    "nwell_space":       1.27,
    "nwell_space_diff":  0.34,
    "nwell_width":       0.84,
    "tap_butt_length":   0.29,
    "tap_butt_space_gate": 0.30,
    "poly_width":        0.15,
    "poly_space":        0.21,
    "poly_endcap":       0.13,
    "poly_space_diff":   0.075,
    "licon":             0.17,
    "licon_space":       0.17,
    "diff_enclose_licon": 0.04,
    "diff_enclose_licon_end": 0.06,
    "licon_space_gate":  0.055,
    "tap_enclose_licon": 0.12,
    "poly_enclose_licon": 0.05,
    "poly_enclose_licon_end": 0.08,
    "poly_licon_space_diff": 0.19,
    "poly_licon_space_pdiff": 0.235,
    "npc_enclose_licon": 0.10,
    "npc_space":         0.27,
    "li_width":          0.17,
    "li_space":          0.17,
    "li_enclose_licon_end": 0.08,
    "li_area":           0.0561,
    "mcon":              0.17,
    "mcon_space":        0.19,
    "met1_enclose_mcon": 0.03,
    "met1_enclose_mcon_end": 0.06,
    "met1_width":        0.14,
    "met1_space":        0.14,
    "met1_area":         0.083,
    "via":               0.15,
    "via_space":         0.17,
    "met1_enclose_via":  0.055,
    "met1_enclose_via_end": 0.085,
    "met2_enclose_via":  0.055,
    "met2_enclose_via_end": 0.085,
    "met2_width":        0.14,
    "met2_space":        0.14,
    "met2_area":         0.0676,
    "via2":              0.20,
    "via2_space":        0.20,
    "met2_enclose_via2": 0.04,
    "met2_enclose_via2_end": 0.085,
    "met3_enclose_via2": 0.065,
    "met3_width":        0.30,
    "met3_space":        0.30,
    "met3_area":         0.24,
    "implant_enclose_diff": 0.125,
    "implant_width":     0.38,
    "implant_space":     0.38,
    "lvtn_enclose_gate": 0.18,
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Least W and L (um) that the kit's models and Magic's generators accept.
DEVICES = {
    "nfet_01v8":     {"type": "n", "wmin": 0.42, "lmin": 0.15, "wmax": 100.0, "lmax": 100.0},
    "nfet_01v8_lvt": {"type": "n", "wmin": 0.42, "lmin": 0.15, "wmax": 100.0, "lmax": 100.0},
    "pfet_01v8":     {"type": "p", "wmin": 0.42, "lmin": 0.15, "wmax": 100.0, "lmax": 100.0},
    "pfet_01v8_lvt": {"type": "p", "wmin": 0.42, "lmin": 0.35, "wmax": 100.0, "lmax": 100.0},
}

PREFIX = "sky130_fd_pr__"


def check_model(role, model, kind):
    """Raise ValueError unless model is a known device of type kind, n or p."""
    if model not in DEVICES:
        raise ValueError(f"unknown {role} device {model!r}; known: {', '.join(DEVICES)}")
    if DEVICES[model]["type"] != kind:
        raise ValueError(f"the {role} device must be a {kind}fet, not {model}")


def check_device(model, w, l):
    """Raise ValueError unless the model exists and W and L lie in its range."""
    if model not in DEVICES:
        raise ValueError(f"unknown device {model!r}; known: {', '.join(DEVICES)}")
    limits = DEVICES[model]
    for name, value in (("w", w), ("l", l)):
        low, high = limits[f"{name}min"], limits[f"{name}max"]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"{model} {name.upper()} = {value:g} um lies outside {low:g} to {high:g} um")
        if abs(round(value / RULES["grid"]) * RULES["grid"] - value) > 1e-9:
            raise ValueError(f"{model} {name.upper()} = {value:g} um is off the {RULES['grid']:g} um grid")


def number(value):
    """A length in um as the generators and netlists take it: three decimals at most."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def check_kit(name):
    if name != NAME:
        raise ValueError(f"unknown kit {name!r}; this package draws for {NAME} only")


# ------------------------------------------------------------------------------
# Installation
# ------------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / VARIANT
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist")
    return path


def magicrc():
    path = pdk_root() / "libs.tech" / "magic" / f"{VARIANT}.magicrc"
    if not path.is_file():
        raise RuntimeError(f"{path} does not exist")
    return path
