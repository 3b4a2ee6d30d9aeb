# In-cell resistance of cells drawn to the ESD current rule

import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
from floorplan import SPREAD, FloorplanError, stack_ohm  # noqa: E402

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
KIT = "ihp-sg13g2"

# A cell's columns stop at a Metal2 plate of their net, where the floorplan's straps begin.
LEVELS = ("Cont", "Via1")

# pulse current of a cut (architecture, Cells) and the whole peak of a 500 V zap on one path
CUT_PULSE_A = {"Cont": 0.010, "Via1": 0.020}
PATH_PEAK_A = 0.333

# stripe widths of the kit's MOS subcircuit: an outer stripe z1, a shared one z2
OUTER_UM = 0.34
INNER_UM = 0.38

# guard ring: one row of cuts at this gap from the device's diffusion on every side
RING_GAP_UM = 1.0

# ports of each device: the path, the net it comes from, and the stripes or ring it lands on
PATHS = {
    "local": {"drain": "drain", "source": "source", "bulk": "ring"},
    "vdp": {"drain": "drain", "source": "source", "bulk": "ring"},
    "up": {"drain": "drain", "source": "source", "bulk": "ring"},
    "rail": {"drain": "drain", "source": "source", "bulk": "ring"},
}


class CellError(Exception):
    pass


def read_rules(root=None):
    """Cut sizes, spaces and enclosures of the kit's rule file, in um."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    path = Path(root) / KIT / RULE_FILE
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CellError(f"{path}: cannot read the rule table ({error})") from None
    names = {"cont_size": "Cnt_a", "cont_space": "Cnt_b", "cont_activ": "Cnt_c", "cont_gate": "Cnt_f",
             "via1_size": "V1_a", "via1_space": "V1_b", "via1_end": "V1_c1"}
    rules = {}
    for key, name in names.items():
        value = table.get(name)
        if not isinstance(value, (int, float)) or value <= 0:
            raise CellError(f"{path}: rule {name} is missing or not a positive number")
        rules[key] = float(value)
    return rules


def cuts_along(length_um, size_um, space_um, end_um):
    """Cuts of one row in a run of the given length with an enclosure at each end."""
    room = length_um - 2 * end_um - size_um
    if room < 0:
        raise CellError(f"a run of {length_um:g} um holds no cut of {size_um:g} um with {end_um:g} um at each end")
    return math.floor(room / (size_um + space_um) + 1e-9) + 1


def stripes(ng):
    """(drain stripes, source stripes) of a MOS with ng fingers, the drains shared inside."""
    if ng < 1 or int(ng) != ng:
        raise CellError(f"finger count {ng} is not a positive whole number")
    if ng % 2:
        return (ng + 1) // 2, (ng + 1) // 2
    return ng // 2, ng // 2 + 1


def columns(width_um, rules):
    """Contact columns that fit across a stripe between two gates."""
    room = width_um - 2 * rules["cont_gate"] - rules["cont_size"]
    if room < 0:
        raise CellError(f"a stripe of {width_um:g} um holds no contact")
    return math.floor(room / (rules["cont_size"] + rules["cont_space"]) + 1e-9) + 1


def stripe_cuts(finger_um, width_um, rules):
    """Contacts and Via1 cuts of one stripe, Via1 straight above the contacts."""
    across = columns(width_um, rules)
    return {
        "Cont": across * cuts_along(finger_um, rules["cont_size"], rules["cont_space"], rules["cont_activ"]),
        "Via1": across * cuts_along(finger_um, rules["via1_size"], rules["via1_space"], rules["via1_end"]),
    }


def ring_cuts(finger_um, ng, length_um, rules):
    """One row of cuts of each level around the device at the ring's gap."""
    device = ng * length_um + (ng - 1) * INNER_UM + 2 * OUTER_UM
    perimeter = 2 * (device + finger_um) + 8 * RING_GAP_UM
    return {
        "Cont": math.floor(perimeter / (rules["cont_size"] + rules["cont_space"])),
        "Via1": math.floor(perimeter / (rules["via1_size"] + rules["via1_space"])),
    }


def path_cuts(device, rules):
    """Cut counts of each level on the drain, source and bulk paths of one device.

    `device` holds w_um, ng, l_um and the drain and source stripe widths in um."""
    finger = device["w_um"] / device["ng"]
    drains, sources = stripes(device["ng"])
    drain = stripe_cuts(finger, device["drain_um"], rules)
    source = stripe_cuts(finger, device["source_um"], rules)
    return {
        "drain": {level: drains * count for level, count in drain.items()},
        "source": {level: sources * count for level, count in source.items()},
        "bulk": ring_cuts(finger, device["ng"], device["l_um"], rules),
    }


def cut_ohm(counts, spread):
    """Series sum over the levels of each level's cuts in parallel."""
    try:
        return stack_ohm(LEVELS, counts, spread)
    except FloorplanError as error:
        raise CellError(str(error)) from None


def current_check(counts, peak_a=PATH_PEAK_A):
    """Levels whose cuts carry less than the path's peak at the rule's current per cut."""
    return [f"{level}: {counts[level]} cuts carry {counts[level] * CUT_PULSE_A[level] * 1e3:.0f} mA, "
            f"under {peak_a * 1e3:.0f} mA" for level in LEVELS if counts[level] * CUT_PULSE_A[level] < peak_a]


def rule_resistances(devices, res_corner, rules):
    """Candidate parameters r_<device>_<path> of cells drawn to the rule, at one resistor case.

    Each column of cuts goes straight up to a Metal2 plate of its net, and the floorplan's
    straps land on the whole plate, so the plate adds no lateral run. The bulk path stops at the
    ring's cuts, because no extraction gives the well's own resistance."""
    if res_corner not in SPREAD:
        raise CellError(f"unknown resistor case {res_corner}")
    spread = SPREAD[res_corner]
    values = {}
    for name, device in devices.items():
        for path, counts in path_cuts(device, rules).items():
            values[f"r_{name}_{path}"] = cut_ohm(counts, spread)
    return values
