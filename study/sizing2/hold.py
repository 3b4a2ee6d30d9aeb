# Hold stages of the rail clamp's trigger

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ngspice_common import FAILURE_MARKS, read_figures  # noqa: E402

RAIL = "xmacro.xrail"

# limits of the latch runs
RELEASE_V = 0.43
SUPPLY_LIMIT_A = 100e-6
NEVER_S = 1.0
LATCH_STOP_S = 20e-6
AFTER_RAMP_S = 5e-6

# keepers: sg13_lv_pmos from VDD to TRIG, gate on TRIGB, (W, L) in um
KEEPERS = {
    "keep_w0p15_l2": (0.15, 2),
    "keep_w0p15_l4": (0.15, 4),
    "keep_w0p15_l8": (0.15, 8),
}

# Detectors: rppd from VDD to the detector node and cap_cmim from it to VSS, so the node lags
# VDD, and three inverters from it to TRIG. Inverter widths are (PMOS, NMOS) in um at L 0.13 um.
# The coupling cap on TRIG shrinks to the side given, and the pull-down rppd on TRIG stays.
# The first inverter is skewed low (PMOS 0.15 um, NMOS 2 um), because a slow supply ramp keeps
# the node only slightly below VDD, and a balanced inverter then drives TRIG to VDD at the
# bottom of the ramp.
DETECTORS = {
    "detect_r2000_c30": {"res_l": 2000, "cap_side": 30, "inverters": ((0.15, 2), (2, 1), (20, 5)),
                         "coupling_side": 25.6},
    "detect_r2000_c30_p2": {"res_l": 2000, "cap_side": 30, "inverters": ((0.15, 2), (2, 1), (2, 0.15)),
                            "coupling_side": 25.6},
    "detect_r2500_c30": {"res_l": 2500, "cap_side": 30, "inverters": ((0.15, 2), (2, 1), (20, 5)),
                         "coupling_side": 25.6},
}

HOLDS = {"none": {"kind": "none"},
         **{name: {"kind": "keeper", "w": w, "l": l} for name, (w, l) in KEEPERS.items()},
         **{name: {"kind": "detector", **sizes} for name, sizes in DETECTORS.items()}}

LATCH_FIGURES = ["end_time", "trig_end", "supply_end", "release_time"]
RAMP_FIGURES = ["end_time", "trig_after", "supply_after"]

class HoldError(Exception):
    pass


def hold(name):
    if name not in HOLDS:
        raise HoldError(f"unknown hold stage '{name}' (known: {', '.join(HOLDS)})")
    return HOLDS[name]


def microns(value):
    """An um figure as an ngspice value."""
    return f"{value:g}u"


def hold_text(name):
    """Text of hold.inc, included inside subckt rail_clamp."""
    stage = hold(name)
    if stage["kind"] == "none":
        return "* no hold stage\n"
    if stage["kind"] == "keeper":
        return ("* keep TRIG up while TRIGB is low\n"
                f"xhold_keep TRIG TRIGB vdd_dev vdd_dev sg13_lv_pmos w={microns(stage['w'])} "
                f"l={microns(stage['l'])} ng=1\n")

    # detector node, then the three inverters down to TRIG
    text = ["* delay VDD into the detector node",
            f"xhold_res vdd_dev hold_det vss_dev rppd w=0.5u l={microns(stage['res_l'])}",
            f"xhold_cap hold_det vss_dev cap_cmim w={microns(stage['cap_side'])} l={microns(stage['cap_side'])}",
            "",
            "* drive TRIG high while the detector node lags"]
    for label, kind, drain, gate, source, bulk, width in detector_devices(stage):
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        text.append(f"{label} {drain} {gate} {source} {bulk} {model} w={microns(width)} l=0.13u ng=1")
    return "\n".join(text) + "\n"


INVERTER_NODES = (("hold_det", "hold_a"), ("hold_a", "hold_b"), ("hold_b", "TRIG"))


def detector_devices(stage):
    """(instance, type, drain, gate, source, bulk, width) of the inverters, on local nodes."""
    found = []
    for index, ((gate, drain), widths) in enumerate(zip(INVERTER_NODES, stage["inverters"]), 1):
        for kind, width in zip("pn", widths):
            rail = "vdd_dev" if kind == "p" else "vss_dev"
            found.append((f"xhold_inv{index}{kind}", kind, drain, gate, rail, rail, width))
    return found


def node_path(node):
    """A node of subckt rail_clamp as the stress table names it."""
    if node in ("TRIG", "TRIGB"):
        return node.lower()
    return f"{RAIL}.{node.lower()}"


def hold_devices(name):
    """Every MOS that the hold stage adds, as (name, type, drain, gate, source, bulk)."""
    stage = hold(name)
    if stage["kind"] == "none":
        return []
    if stage["kind"] == "keeper":
        return [(f"{RAIL}.xhold_keep", "p", "trig", "trigb", node_path("vdd_dev"), node_path("vdd_dev"))]
    return [(f"{RAIL}.{label}", kind, *(node_path(node) for node in (drain, gate, source, bulk)))
            for label, kind, drain, gate, source, bulk, _ in detector_devices(stage)]


def hold_params(name):
    """Candidate parameters that the hold stage changes, in um."""
    stage = hold(name)
    if stage["kind"] == "detector":
        return {"cap_side": stage["coupling_side"]}
    return {}


def hold_area_um2(name):
    """Drawn area of the detector's rppd bar and cap_cmim plate, without spacing."""
    stage = hold(name)
    if stage["kind"] != "detector":
        return 0.0
    return 0.5 * stage["res_l"] + stage["cap_side"] ** 2


# run-folder settings of the two decks

def ramp_settings(vsupply, ramp_time):
    return f".param vsupply_ramp={vsupply:g} ramp_time={ramp_time:g}\n"


def latch_settings(vhold):
    return f".param vhold={vhold:g}\n"


def read_log(deck, code, text, stop):
    """(figures, problems) of a hold_ramp or latch run; a stall before `stop` seconds is a problem."""
    wanted = {"hold_ramp": RAMP_FIGURES, "latch": LATCH_FIGURES}[deck]
    values, problems = read_figures(text, code, wanted, FAILURE_MARKS)
    if "end_time" in values and values["end_time"] < stop * 0.999:
        problems.append(f"stalled at {values['end_time'] * 1e6:.4g} us of {stop * 1e6:g} us")
    return values, problems


def latched(values):
    """Why a latch run's candidate is latched, or None; a missing or garbled figure raises HoldError."""
    figures = {}
    for key in ("trig_end", "supply_end", "release_time"):
        value = values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HoldError(f"latch figure {key} is missing or not a number: {value!r}")
        figures[key] = float(value)

    # judge TRIG, then the supply current
    reasons = []
    if figures["trig_end"] > RELEASE_V:
        reasons.append(f"TRIG still at {figures['trig_end']:.4g} V at the end, above {RELEASE_V} V")
    if figures["release_time"] >= NEVER_S:
        reasons.append("TRIG never fell below 0.43 V")
    if figures["supply_end"] > SUPPLY_LIMIT_A:
        reasons.append(f"supply current {figures['supply_end'] * 1e6:.4g} uA at the end, above "
                       f"{SUPPLY_LIMIT_A * 1e6:g} uA")
    return "; ".join(reasons) or None
