#!/usr/bin/env python3
# Second sizing study runner

import argparse
import importlib.util
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
FIRST = STUDY.parent / "sizing"
sys.path.insert(0, str(STUDY.parent))
sys.path.insert(0, str(FIRST))
sys.path.insert(0, str(STUDY))
import cell_resistance  # noqa: E402
import cells  # noqa: E402
import hold  # noqa: E402
import model_sets  # noqa: E402
import stress  # noqa: E402
from floorplan import wiring  # noqa: E402
from trigger import ModelError, trigger_hand  # noqa: E402
from ngspice_common import CORNERS, corner_libraries, lines, missing_tools, read_figures, run_ngspice, say  # noqa: E402

SPEC = importlib.util.spec_from_file_location("first_sizing", FIRST / "run.py")
first = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(first)

ROOT = STUDY.parents[1]
BUILD = ROOT / "build" / "study" / "sizing2"
RESULTS = STUDY / "results.txt"
WORKERS = 7

# junction model sets: the kit's PSP junctions, and the kit's ESD diodes in their place
SETS = {"psp": "first set, PSP junctions", "esd": "second set, ESD diodes scaled by area",
        "esd_perimeter": "second set, diode resistance scaled by perimeter"}

# the drawn sizing (the first sizing's v3_ng24), stripe widths in um
Z2 = cells.INNER_UM
DRAWN = {"local_w": 50.0, "local_ng": 5, "vdp_w": 30.0, "vdp_ng": 3, "up_w": 120.0, "up_l": 0.18, "up_ng": 24,
         "rail_w": 500.0, "rail_ng": 50, "cap_side": 51.6, "res_l": 319.7, "local_drain_um": Z2,
         "up_drain_um": Z2, "vdp_drain_um": Z2, "dp_area": 0.0, "dn_area": 0.0, "hold": "none", "wiring": "rule"}
DOWN_AREA_UM2 = 4.0
DOWN_PERIMETER_UM = 8.0
PAD_JUNCTIONS = ("local_drain", "vdp_source", "up_drain", "stripe_p", "stripe_n")

# Dedicated diode stripes are drawn 2 um wide, so their perimeter in um is about their area in um2.
STRIPE_WIDTH_UM = 2.0


def variant(**changes):
    return dict(DRAWN, **changes)


CANDIDATES = {
    "drawn_rc": variant(wiring="rc"),
    "drawn_rule": variant(),
    "keep_l4": variant(hold="keep_w0p15_l4"),
    "keep_l8": variant(hold="keep_w0p15_l8"),
    "keep_l2": variant(hold="keep_w0p15_l2"),
    "detect": variant(hold="detect_r2000_c30"),
    "detect_p2": variant(hold="detect_r2000_c30_p2"),
    "keep_drains2": variant(hold="keep_w0p15_l4", local_drain_um=0.72, vdp_drain_um=0.72, up_drain_um=0.72),
    "keep_fingers2": variant(hold="keep_w0p15_l4", local_ng=10, vdp_ng=6),
    "keep_fingers2_drains2": variant(hold="keep_w0p15_l4", local_ng=10, vdp_ng=6, local_drain_um=0.72,
                                     vdp_drain_um=0.72),
    "detect_drains2": variant(hold="detect_r2000_c30", local_drain_um=0.72, vdp_drain_um=0.72, up_drain_um=0.72),
    "detect_fingers2": variant(hold="detect_r2000_c30", local_ng=10, vdp_ng=6),
    "detect_fingers2_drains2": variant(hold="detect_r2000_c30", local_ng=10, vdp_ng=6, local_drain_um=0.72,
                                       vdp_drain_um=0.72),
    "detect_fingers2_updrain1": variant(hold="detect_r2000_c30", local_ng=10, vdp_ng=6, up_drain_um=1.0),
    "detect_updrain2": variant(hold="detect_r2000_c30", up_drain_um=2.0),
    "detect_localdrain2": variant(hold="detect_r2000_c30", local_drain_um=2.0),
    "detect_diodes100": variant(hold="detect_r2000_c30", dp_area=100.0, dn_area=40.0),
    "detect_diodes_v41": variant(hold="detect_r2000_c30", dp_area=247.0, dn_area=110.0),
}
DESCRIPTIONS = {
    "drawn_rc": "the drawn sizing with the drawn cells' own resistance (rc extraction)",
    "drawn_rule": "the drawn sizing with cells drawn to the current rule, one cut column a stripe",
    "keep_l4": "drawn_rule with the weak keeper, W 0.15 um and L 4 um",
    "keep_l8": "drawn_rule with a weaker keeper, L 8 um",
    "keep_l2": "drawn_rule with a stronger keeper, L 2 um",
    "detect": "drawn_rule with the second RC detector, rppd 2000 um, cap_cmim 30 um, last inverter 20/5 um",
    "detect_p2": "detect with a last inverter of 2/0.15 um",
    "keep_drains2": "keep_l4 with every pad device's drains 0.72 um wide, two cut columns each",
    "keep_fingers2": "keep_l4 with twice the fingers on both pad clamps",
    "keep_fingers2_drains2": "keep_fingers2 with the clamps' drains 0.72 um wide",
    "detect_drains2": "detect with every pad device's drains 0.72 um wide, two cut columns each",
    "detect_fingers2": "detect with twice the fingers on both pad clamps",
    "detect_fingers2_drains2": "detect_fingers2 with the clamps' drains 0.72 um wide",
    "detect_fingers2_updrain1": "detect_fingers2 with the PMOS drains 1 um wide",
    "detect_updrain2": "detect with the PMOS drains 2 um wide, area without channel",
    "detect_localdrain2": "detect with the local clamp's drains 2 um wide, area without channel",
    "detect_diodes100": "detect with 100 um2 of dpantenna and 40 um2 of dantenna stripes",
    "detect_diodes_v41": "detect with the junction area of design review V4-1 (270 um2 P+, 110 um2 N+ in all)",
}

# the candidates that also run with the diode resistance scaled by perimeter
PERIMETER_CANDIDATES = ("drawn_rule", "detect", "detect_diodes_v41")

# in-cell resistance scales of the budget runs
BUDGET_SCALES = (1.0, 1.5, 2.0, 3.0)
BUDGET_ZAPS = ("hbm_ps", "hbm_ns", "hbm_pd", "hbm_nd")

# the drawn candidate against the extracted cells themselves, and the tolerance of the study's issue
EXTRACTED_ZAPS = ("hbm_ps", "hbm_nd")
EXTRACTED_CORNER = "ss"
EXTRACTED_TOLERANCE_V = 0.020

# hold-stage runs: supply ramps and the held supplies of the latch runs
HOLD_RAMPS = {"after10": 10e-6, "after1": 1e-6}
HOLD_SUPPLY_V = 1.32
LATCH_SUPPLIES = {"latch132": 1.32, "latch145": 1.45}

# cross-check tolerances
# The gates on TRIG (about 680 um of channel at L 0.13 um) add about 1.5 pF to the MIM's 4 pF,
# which the hand RC leaves out, so the release comes 1.0 to 1.8 times later.
SUPPLY_TOLERANCE = 0.1
RELEASE_BAND = (1.0, 1.8)

ZAPS = first.ZAPS
RAMPS = first.RAMPS
GATE_LIMIT_V = first.GATE_LIMIT_V
VDD_LIMIT_V = first.VDD_LIMIT_V


class StudyError(Exception):
    pass


# devices and their terminals

def devices(candidate):
    """Every MOS of the macro and its hold stage as (name, type, drain, gate, source, bulk, channel vector)."""
    pad = {"local": ("local_d", "trig", "local_s", "local_b"), "vdd_to_pad": ("vdp_d", "trig", "vdp_s", "vdp_b"),
           "pmos": ("up_d", "trigb", "up_s", "up_b")}
    found = stress.macro_devices(pad, ("rail_d", "rail_s", "rail_b", "vdd_dev", "vss_dev"))
    return found + [(*entry, None) for entry in hold.hold_devices(candidate["hold"])]


# candidate decks

def geometry(candidate):
    """Junction area (um2) and perimeter (um) of each device's drain and source."""
    found = {}
    for name in ("local", "vdp", "up", "rail"):
        width, fingers = candidate[f"{name}_w"], candidate[f"{name}_ng"]
        drain = candidate.get(f"{name}_drain_um", Z2)
        shape = model_sets.mos_geometry(width, fingers)
        if drain != Z2:
            shape = model_sets.stretched_drain(shape, width, fingers, drain)
        found[name] = shape
    return found


def cell_devices(candidate):
    """Devices of the cells as the rule's resistance model takes them."""
    return {name: {"w_um": candidate[f"{name}_w"], "ng": candidate[f"{name}_ng"],
                   "l_um": candidate["up_l"] if name == "up" else 0.13,
                   "drain_um": candidate.get(f"{name}_drain_um", Z2), "source_um": Z2}
            for name in ("local", "vdp", "up", "rail")}


def in_cell(candidate, setting, extracted, scale=1.0):
    """In-cell port resistances of one candidate at one corner, ohm."""
    if candidate["wiring"] == "rc":
        if extracted is None:
            raise StudyError("the rc-extracted cells are missing, so the drawn cells have no resistance")
        values = dict(extracted)
    elif candidate["wiring"] == "rule":
        values = cells.rule_resistances(cell_devices(candidate), setting["res"], cells.read_rules())
    else:
        raise StudyError(f"unknown wiring {candidate['wiring']}")
    return {key: max(value * scale, 1e-6) for key, value in values.items()}


def candidate_deck(name, candidate, corner, extracted, scale=1.0):
    setting = CORNERS[corner]
    candidate = dict(candidate, **hold.hold_params(candidate["hold"]))
    values = wiring(first.FLOORPLANS["even"], setting["res"], setting["temp"])
    values.update(in_cell(candidate, setting, extracted, scale))
    text = [f"* candidate {name}"]
    for device in ("local", "vdp", "up", "rail"):
        text.append(f".param {device}_w={candidate[f'{device}_w']}u {device}_ng={candidate[f'{device}_ng']}")
        shape = geometry(candidate)[device]
        text.append(f".param {device}_ad={shape['ad']:.6g}p {device}_as={shape['as']:.6g}p "
                    f"{device}_pd={shape['pd']:.6g}u {device}_ps={shape['ps']:.6g}u")
    text.append(f".param up_l={candidate['up_l']}u cap_side={candidate['cap_side']}u res_l={candidate['res_l']}u")
    text += [f".param {key}={value:.6g}" for key, value in values.items()]
    return "\n".join(text) + "\n"


def junction_entries(candidate):
    """(pad column entries, rail clamp entries) of the second set: every junction on an ESD path."""
    shape = geometry(candidate)
    pad = [("local_drain", "n", "local_b", "local_d", shape["local"]["ad"], shape["local"]["pd"]),
           ("vdp_drain", "n", "vdp_b", "vdp_d", shape["vdp"]["ad"], shape["vdp"]["pd"]),
           ("vdp_source", "n", "vdp_b", "vdp_s", shape["vdp"]["as"], shape["vdp"]["ps"]),
           ("up_drain", "p", "up_d", "up_b", shape["up"]["ad"], shape["up"]["pd"])]
    if candidate["dp_area"] > 0:
        pad.append(("stripe_p", "p", "pad_bus", "vdd_bus", candidate["dp_area"],
                    2 * candidate["dp_area"] / STRIPE_WIDTH_UM))
    if candidate["dn_area"] > 0:
        pad.append(("stripe_n", "n", "vss_bus", "pad_bus", candidate["dn_area"],
                    2 * candidate["dn_area"] / STRIPE_WIDTH_UM))
    rail = [("rail_drain", "n", "rail_b", "rail_d", shape["rail"]["ad"], shape["rail"]["pd"])]
    return pad, rail


def stripes_text(candidate, stock):
    """Dedicated diode stripes of the first set: the kit's dpantenna and dantenna, as drawn."""
    if not stock:
        return "* no stripes in this run\n"
    text = []
    if candidate["dp_area"] > 0:
        text.append(f"xstripe_p pad_bus vdd_bus dpantenna w={STRIPE_WIDTH_UM}u "
                    f"l={candidate['dp_area'] / STRIPE_WIDTH_UM:.4g}u")
    if candidate["dn_area"] > 0:
        text.append(f"xstripe_n vss_bus pad_bus dantenna w={STRIPE_WIDTH_UM}u "
                    f"l={candidate['dn_area'] / STRIPE_WIDTH_UM:.4g}u")
    return "\n".join(text) + "\n" if text else "* no stripes\n"


def set_files(mset, folder, candidate, corner, stock):
    """Run-folder files that differ between the junction model sets."""
    setting = CORNERS[corner]
    libraries = corner_libraries(setting)
    if mset == "psp":
        down = first.DOWN["stock" if stock else "bare"]
        return {"corner.inc": "\n".join([f"* corner {corner}, {SETS[mset]}", f".param vsupply={setting['vdd']}",
                                         *libraries, ""]),
                "down.inc": down, "stripes.inc": stripes_text(candidate, stock),
                "pad_junctions.inc": "* PSP junctions\n", "rail_junctions.inc": "* PSP junctions\n"}
    scaling = "area" if mset == "esd" else "perimeter"
    card = model_sets.write_card(folder, setting)
    libraries = [line for line in libraries if not line.startswith(".lib cornerMOSlv.lib")] + card
    pad, rail = junction_entries(candidate)
    down = [("down", "n", "anode", "cathode", DOWN_AREA_UM2, DOWN_PERIMETER_UM)]

    def junctions(entries):
        return "\n".join(model_sets.junction_lines(entries, scaling, folder)) + "\n"

    # The kit's cornerDIO sections load the ESD diodes, so only the perimeter copy is added.
    extra = [model_sets.esd_include(scaling, folder)] if scaling == "perimeter" else []
    # The guard goes into corner.inc, which every deck includes first, so its op runs ahead of the deck's own.
    return {"corner.inc": "\n".join([f"* corner {corner}, {SETS[mset]}", f".param vsupply={setting['vdd']}",
                                     *libraries, *extra, model_sets.guard_lines()]),
            "down.inc": f".subckt down_diode anode cathode\n{junctions(down)}.ends down_diode\n",
            "stripes.inc": "* stripes are junctions of this set\n",
            "pad_junctions.inc": junctions(pad), "rail_junctions.inc": junctions(rail)}


# runs

def tag(extra):
    """The key part of a run's extras: an in-cell resistance scale or a simulator setting."""
    return extra.get("scale") or extra.get("options")


def run_label(run):
    deck, corner, name, mset, extra = run
    mark = tag(extra)
    parts = [deck, corner, name, mset] + ([f"x{mark:g}" if isinstance(mark, float) else mark] if mark else [])
    return "_".join(parts)


def simulate(run, extracted=None):
    deck, corner, name, mset, extra = run
    label = run_label(run)
    folder = BUILD / label
    candidate = CANDIDATES.get(name, CANDIDATES["drawn_rc"])
    found = devices(candidate)
    stock = deck in ("leak", "signal", "cap")
    source = FIRST / f"{deck}.cir"
    if deck == "cap_kit":
        return simulate_kit(run)
    files = {"macro.spice": STUDY / "macro.spice", "hold.inc": hold.hold_text(candidate["hold"]),
             "decouple.inc": f".param c_decouple={first.DEFAULT_DECOUPLING}\n",
             "saves.ctl": stress.saves_control(found), "clamps.ctl": stress.clamps_control(found),
             "stress.ctl": stress.stress_control(found) if deck in ZAPS else ""}
    if deck in RAMPS:
        ramp_time, follow = RAMPS[deck]
        files["ramp.inc"] = (f".param ramp_time={ramp_time:g} pads_follow={follow}\n"
                             f".csparam ramp_stop={ramp_time + 2e-6:g}\n")
        source = FIRST / "ramp.cir"
    if deck in HOLD_RAMPS:
        files["hold_ramp.inc"] = hold.ramp_settings(HOLD_SUPPLY_V, HOLD_RAMPS[deck])
        source = STUDY / "hold_ramp.cir"
    if deck in LATCH_SUPPLIES:
        files["latch.inc"] = hold.latch_settings(LATCH_SUPPLIES[deck])
        source = STUDY / "latch.cir"
    if name == "drawn_extracted":
        files.update(cell_resistance.extracted_files(BUILD / "extracted_r"))
        files["macro.spice"] = cell_resistance.COLUMN
        files["stress.ctl"] = ""
        files["saves.ctl"] = ""
        files["clamps.ctl"] = ""

    # The second set's card is written beside the run folder, which ngspice's runner empties.
    start = time.monotonic()
    problems = []
    try:
        files.update(set_files(mset, (BUILD / "models" / label).resolve(), candidate, corner, stock))
        files["candidate.inc"] = candidate_deck(name, candidate, corner, extracted, extra.get("scale", 1.0))
        options = first.OPTIONS[extra.get("options", "bare")] if deck in ZAPS else ""
        files["options.ctl"] = options
        code, text = run_ngspice(folder, source, files)
        values, problems = read_log(deck, code, text, found if files["stress.ctl"] else None, mset)
    except (StudyError, cells.CellError, model_sets.ModelError, cell_resistance.ExtractionError, ValueError,
            OSError) as error:
        values, problems = {}, [str(error)]
    print(f"  done {label}, {time.monotonic() - start:.1f} s: {'ok' if not problems else 'FAILED'}", flush=True)
    return run, values, problems, folder


def simulate_kit(run):
    """The kit pad's capacitance, as the first sizing study runs it."""
    deck, corner, name, mset, extra = run
    folder = BUILD / run_label(run)
    files = {"corner.inc": first.corner_deck(corner),
             "corner_hv.inc": f".lib cornerMOShv.lib {CORNERS[corner]['mos']}\n"}
    start = time.monotonic()
    code, text = run_ngspice(folder, FIRST / "cap_kit.cir", files)
    values, problems = first.read_log(deck, code, text)
    print(f"  done {run_label(run)}, {time.monotonic() - start:.1f} s: {'ok' if not problems else 'FAILED'}",
          flush=True)
    return run, values, problems, folder


def figures_of(deck):
    if deck in HOLD_RAMPS:
        return hold.RAMP_FIGURES
    if deck in LATCH_SUPPLIES:
        return hold.LATCH_FIGURES
    return first.FIGURES["ramp" if deck in RAMPS else deck]


def read_log(deck, code, text, found, mset):
    """(figures, problems) of one run; a missing figure, a stall, a short sweep or a failed guard is a problem."""
    if deck in HOLD_RAMPS:
        values, problems = hold.read_log("hold_ramp", code, text, HOLD_RAMPS[deck] + hold.AFTER_RAMP_S)
    elif deck in LATCH_SUPPLIES:
        values, problems = hold.read_log("latch", code, text, hold.LATCH_STOP_S)
    else:
        values, problems = read_zap_log(deck, code, text, found)
    if mset != "psp":
        guard, _ = read_figures(text, 0, ["guard_current"], [])
        values.update(guard)
        problems += model_sets.guard_problems(values)
    return values, problems


def read_zap_log(deck, code, text, found):
    """(figures, problems) of a deck of the first study."""
    wanted = list(figures_of(deck))
    if found is not None:
        wanted += stress.stress_figures(found)
    values, problems = read_figures(text, code, wanted, first.FAILURE_MARKS)
    tstop = first.TSTOP.get(deck)
    if tstop and "end_time" in values and values["end_time"] < tstop * 0.999:
        problems.append(f"stalled at {values['end_time'] * 1e9:.4g} ns of {tstop * 1e9:g} ns")
    if deck == "cap":
        points, cap_problems = first.read_log("cap", 0, text)
        problems += cap_problems
        values.update({name: points[name] for name in ("cap_0v", "cap_max") if name in points})
    if deck == "hbm_vdd" and values.get("edge_time", 0) >= 1.0:
        problems.append("the rail clamp never carried half the source current")
    return values, problems


def planned_runs():
    runs = [("cap_kit", corner, "kit", "psp", {}) for corner in CORNERS]
    for name in CANDIDATES:
        for corner in CORNERS:
            for mset in ("psp", "esd"):
                runs += [(zap, corner, name, mset, {}) for zap in ZAPS]
                runs += [(deck, corner, name, mset, {}) for deck in ("leak", "signal", "cap", *RAMPS)]
            if name in PERIMETER_CANDIDATES:
                runs += [(zap, corner, name, "esd_perimeter", {}) for zap in ZAPS]
    for name in sorted({hold_owner(name) for name in CANDIDATES}):
        for corner in CORNERS:
            runs += [(deck, corner, name, "psp", {}) for deck in (*HOLD_RAMPS, *LATCH_SUPPLIES)]
    runs += [(zap, EXTRACTED_CORNER, name, "psp", {"options": "stock"}) for zap in EXTRACTED_ZAPS
             for name in ("drawn_rc", "drawn_extracted")]
    return runs


def budget_runs(name):
    return [(zap, corner, name, "psp", {"scale": scale}) for scale in BUDGET_SCALES[1:]
            for corner in CORNERS for zap in BUDGET_ZAPS]


def run_all(runs, extracted):
    order = sorted(runs, key=lambda run: not run[0].startswith("hbm"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda run: simulate(run, extracted), order))


# pickers

def key(deck, corner, name, mset, scale=None):
    return (deck, corner, name, mset, scale)


def worst(results, deck, figure, name, mset, corners=None, scale=None):
    """(largest value, its corner) of one figure over corners; None where a run failed."""
    found = []
    for corner in corners or CORNERS:
        values = results.get(key(deck, corner, name, mset, scale))
        if values is None or figure not in values:
            return None
        found.append((values[figure], corner))
    return max(found)


def largest(found):
    """Largest of (value, where...) entries; None if any entry is None."""
    if not found or any(entry is None for entry in found):
        return None
    return max(found)


def stress_rows(results, name, mset):
    """(oxide, device, zap, corner) and (off ratio, device, zap, corner), the largest over every zap and corner."""
    found = devices(CANDIDATES[name])
    oxide = ratio = None
    for zap in ZAPS:
        for corner in CORNERS:
            values = results.get(key(zap, corner, name, mset))
            if values is None:
                return None, None
            gate, gate_device, off, off_device = stress.stress_summary(found, values)
            oxide = max(oxide or (gate, "", "", ""), (gate, gate_device, zap, corner))
            ratio = max(ratio or (off, "", "", ""), (off, off_device, zap, corner))
    return oxide, ratio


def cap_ratio(results, name, mset):
    """Largest PADP capacitance over the kit pad's at the same corner, the largest over corners.

    The kit pad is taken in the first set in both, because its second-set figure belongs to the
    hbm_kit bench."""
    ratios = []
    for corner in CORNERS:
        ours = results.get(key("cap", corner, name, mset))
        kit = results.get(key("cap_kit", corner, "kit", "psp"))
        if ours is None or kit is None:
            return None
        ratios.append(ours["cap_max"] / kit["cap_max"])
    return max(ratios)


def binding(results, name, mset):
    """(row, figure, bound, unit) of every binding row of one candidate in one set; None where a run failed."""
    rows = []
    for zap in ZAPS:
        limit = VDD_LIMIT_V if zap == "hbm_vdd" else GATE_LIMIT_V
        found = worst(results, zap, "protected_peak", name, mset)
        rows.append((zap, found and found[0], limit, "V"))
    oxide, ratio = stress_rows(results, name, mset)
    rows.append(("hbm_oxide", oxide and oxide[0], GATE_LIMIT_V, "V"))
    rows.append(("hbm_off_bv", ratio and ratio[0], 1.0, ""))
    pads = largest([worst(results, "leak", f"pad_{state}_{temp}", name, mset)
                    for state in ("0v", "1v32") for temp in ("25c", "125c")])
    rows.append(("leak_pad", pads and pads[0] * 1e9, first.PAD_LIMIT_NA, "nA"))
    supply = largest([worst(results, "leak", f"vdd_0v_{temp}", name, mset) for temp in ("25c", "125c")])
    rows.append(("leak_vdd", supply and supply[0] * 1e6, first.VDD_LEAK_LIMIT_UA, "uA"))
    ramps = largest([worst(results, ramp, "clamps_peak", name, mset) for ramp in ("ramp10_low", "ramp10_follow")])
    rows.append(("ramp", ramps and ramps[0] * 1e6, first.RAMP_LIMIT_UA, "uA"))
    edge = worst(results, "hbm_vdd", "edge_time", name, mset)
    rows.append(("edge", edge and edge[0] * 1e9, first.EDGE_LIMIT_NS, "ns"))
    signal = worst(results, "signal", "local_peak", name, mset)
    rows.append(("signal", signal and signal[0] * 1e6, first.SIGNAL_LIMIT_UA, "uA"))
    rows.append(("cap_ratio", cap_ratio(results, name, mset), 1.0, ""))
    return rows


def stretch(results, name, mset):
    """(row, figure, bound, unit) of the stretch rows."""
    ramps = largest([worst(results, ramp, "clamps_peak", name, mset) for ramp in ("ramp1_low", "ramp1_follow")])
    pads = largest([worst(results, zap, "protected_peak", name, "esd") for zap in BUDGET_ZAPS])
    return [("ramp_fast", ramps and ramps[0] * 1e6, first.RAMP_LIMIT_UA, "uA"),
            ("cap_ratio_goal", cap_ratio(results, name, mset), 0.5, ""),
            ("hbm_diode_model", pads and pads[0], GATE_LIMIT_V, "V")]


def meets(rows):
    return all(value is not None and value <= limit for _, value, limit, _ in rows)


def hold_refusals(results, name):
    """Reasons that refuse a candidate's hold stage: a latched or failed latch run, by corner and supply."""
    reasons = []
    for deck in LATCH_SUPPLIES:
        for corner in CORNERS:
            values = results.get(key(deck, corner, name, "psp"))
            if values is None:
                reasons.append(f"{deck} at {corner} did not run to its end")
                continue
            reason = hold.latched(values)
            if reason:
                reasons.append(f"{deck} at {corner}: {reason}")
    return reasons


def choose(results, names):
    """The candidate that meets every binding row of the first set with a hold stage that never latches,
    the least pad capacitance first and the lowest second-set PS peak next; None if no candidate does."""
    ranked = []
    for name in names:
        if CANDIDATES[name]["wiring"] != "rule" or hold_refusals(results, hold_owner(name)):
            continue
        rows = binding(results, name, "psp")
        if not meets(rows):
            continue
        ps = worst(results, "hbm_ps", "protected_peak", name, "esd")
        ranked.append((dict((row, value) for row, value, _, _ in rows)["cap_ratio"],
                       ps[0] if ps else float("inf"), name))
    return min(ranked)[2] if ranked else None


def hold_owner(name):
    """The candidate whose runs stand for the hold stage of `name`."""
    wanted = CANDIDATES[name]["hold"]
    return next(owner for owner, candidate in CANDIDATES.items() if candidate["hold"] == wanted)


def budget_scale(results, name):
    """Largest in-cell resistance scale at which every pad zap holds at every corner, and the runs missing."""
    passing = 0.0
    for scale in BUDGET_SCALES:
        marker = None if scale == 1.0 else scale
        peaks = [worst(results, zap, "protected_peak", name, "psp", scale=marker) for zap in BUDGET_ZAPS]
        if any(peak is None for peak in peaks):
            return passing, scale
        if any(peak[0] > GATE_LIMIT_V for peak in peaks):
            return passing, None
        passing = scale
    return passing, None


# report

def trigger_area(candidate):
    """Plate and bar area of the trigger and its hold stage, um2."""
    side = hold.hold_params(candidate["hold"]).get("cap_side", candidate["cap_side"])
    return side ** 2 + 0.5 * candidate["res_l"] + hold.hold_area_um2(candidate["hold"])


def row_table(title, results, rows_of, mset, names):
    """The first study's table of rows, for one junction model set."""
    return first.row_table(title, results, lambda found, name: rows_of(found, name, mset), names)


def corner_table(title, results, deck, figure, scale, unit, limit, names, msets):
    say(f"| {title}, {unit} | set | " + " | ".join(CORNERS) + " | worst |")
    say("|---|---|" + "---|" * (len(CORNERS) + 1))
    for name in names:
        for mset in msets:
            cells_text = []
            for corner in CORNERS:
                values = results.get(key(deck, corner, name, mset))
                if values is None or figure not in values:
                    cells_text.append("FAILED" if (deck, corner, name, mset) in RAN else "not run")
                    continue
                value = values[figure] * scale
                cells_text.append(f"{value:.4g}" + (" over" if limit is not None and value > limit else ""))
            found = worst(results, deck, figure, name, mset)
            cells_text.append("none" if found is None else f"{found[0] * scale:.4g} ({found[1]})")
            say(f"| {name} | {mset} | " + " | ".join(cells_text) + " |")
    say()


RAN = set()


def report(results, failures, extracted, chosen, budget):
    names = list(CANDIDATES)
    say("# Second sizing study of bc_rx_pair, schematic netlists")
    say()
    say("Kit models at all five corners of the specification, in two junction model sets. The first")
    say("is the kit's PSP junctions. The second turns them off (swjuncap 0 in a copy of the kit's")
    say("parameter card, written into each run folder and included by absolute path) and puts the")
    say("kit's ESD diodes (diodevdd_mod for P+/NWell, diodevss_mod for N+/PWell) at the area of every")
    say("junction on an ESD path, the down diode included. Its series resistance scales with area, as")
    say("the kit scales its 2 kV and 4 kV devices; a sensitivity scales it by perimeter instead. Every")
    say("second-set run prints a guard figure, the drawn PMOS drain at 1 V forward with its channel off,")
    say("and fails above 1 uA. Neither set models snapback, avalanche or the lateral PNP of a PMOS whose")
    say("source sits on its well, and the NWell-to-substrate junction is left out of both.")
    say("HBM source 100 pF at 500 V, 2.5 uH and 1.5 kOhm, run for 2 us, 100 pF of decoupling. Peaks are")
    say("taken on the receiver gate at the far end of the PAD route, against the node that the zap")
    say("grounds. First-set zaps leave the stock dantenna and dpantenna out, because the stock models")
    say("stall; their leakage and capacitance runs keep them. A figure marked over is past its bound.")
    say()

    say("## Candidates")
    say("The trigger's area is the plate of its cap_cmim and the bar of every rppd, the hold stage's")
    say("included, without spacing.")
    say("| Candidate | Devices | In-cell wiring | Hold stage | Trigger area, um2 |")
    say("|---|---|---|---|---|")
    for name, candidate in CANDIDATES.items():
        say(f"| {name} | {DESCRIPTIONS[name]} | {candidate['wiring']} | {candidate['hold']} | "
            f"{trigger_area(candidate):.0f} |")
    say()

    say("## In-cell resistance")
    say("The drawn cells' figures are the resistance from each port's label to its devices' terminals")
    say("of that path, shorted together, in the rc extraction of build/gds (Magic's values, the same at")
    say("every corner). Magic puts a port at its label, so a rail bar reads as one point, which")
    say("overstates a path that a strap meets along the whole bar. bc_down_diode_s keeps capacitance")
    say("only, because Magic's resistance extraction crashes on it.")
    if extracted is None:
        say("FAILED: no rc extraction")
    else:
        say("| Parameter | drawn cells, Ohm | rule, res_bcs | rule, res_typ | rule, res_wcs |")
        say("|---|---|---|---|---|")
        devices_rule = cell_devices(CANDIDATES["drawn_rule"])
        rules = cells.read_rules()
        per_case = {case: cells.rule_resistances(devices_rule, case, rules) for case in cells.SPREAD}
        for parameter in sorted(extracted):
            say(f"| {parameter} | {extracted[parameter]:.4g} | " +
                " | ".join(f"{per_case[case][parameter]:.4g}" for case in cells.SPREAD) + " |")
    say()
    say("A cell drawn to the current rule takes every stripe's current straight up through its own")
    say("contacts and Via1 to a Metal2 plate of its net, where the floorplan's straps begin, so its")
    say("path resistance is the contact and Via1 resistance of the process specification (minimum,")
    say("target and maximum for bcs, typ and wcs) over the cuts of the path. The bulk path ends at one")
    say("row of cuts around the device. Cut counts of the drawn sizing:")
    say("| Device | path | contacts | Via1 | current rule at 333 mA |")
    say("|---|---|---|---|---|")
    rules = cells.read_rules()
    for device, spec in cell_devices(CANDIDATES["drawn_rule"]).items():
        for path, counts in cells.path_cuts(spec, rules).items():
            short = cells.current_check(counts)
            say(f"| {device} | {path} | {counts['Cont']} | {counts['Via1']} | {'; '.join(short) or 'passes'} |")
    say()

    say("## Binding rows, worst over the five corners, first set")
    passing = row_table("", results, binding, "psp", names)
    say(f"Candidates that meet every binding row in the first set: {', '.join(passing) or 'none'}")
    say()
    say("## The same rows in the second set (stretch: none of them gates)")
    passing_second = row_table("", results, binding, "esd", names)
    say(f"Candidates that meet every one in the second set: {', '.join(passing_second) or 'none'}")
    say()
    say("## Stretch rows")
    row_table("", results, stretch, "psp", names)

    say("## Zaps, peak on the receiver gate, both sets")
    for zap in ZAPS:
        limit = VDD_LIMIT_V if zap == "hbm_vdd" else GATE_LIMIT_V
        corner_table(zap, results, zap, "protected_peak", 1, "V", limit, names, ("psp", "esd"))
    say("## Second set with the diode resistance scaled by perimeter, beside area scaling")
    for zap in BUDGET_ZAPS:
        corner_table(zap, results, zap, "protected_peak", 1, "V", GATE_LIMIT_V, PERIMETER_CANDIDATES,
                     ("esd", "esd_perimeter"))

    say("## Cost of each candidate")
    say("Pad capacitance is the largest over 0 to 1.32 V at 10 MHz, the largest over corners. Junction")
    say("area on PAD counts every junction on PAD, the down diode's 4 um2 included.")
    say("| Candidate | PAD junction area, um2 | pad C, first set, fF | PS at ss, first set, V | "
        "PS at ss, second set, V | ND at ss, second set, V |")
    say("|---|---|---|---|---|---|")
    for name in names:
        pad, _ = junction_entries(CANDIDATES[name])
        area = DOWN_AREA_UM2 + sum(entry[4] for entry in pad if entry[0] in PAD_JUNCTIONS)
        cap = worst(results, "cap", "cap_max", name, "psp")
        cells_text = ["FAILED" if cap is None else f"{cap[0] * 1e15:.1f}"]
        for zap, mset in (("hbm_ps", "psp"), ("hbm_ps", "esd"), ("hbm_nd", "esd")):
            values = results.get(key(zap, "ss", name, mset))
            cells_text.append("FAILED" if values is None else f"{values['protected_peak']:.4g}")
        say(f"| {name} | {area:.1f} | " + " | ".join(cells_text) + " |")
    say()

    say("## Stress on the macro's own MOS, over every zap and corner")
    say("| Candidate | set | oxide, V | device, zap, corner | off ratio | device, zap, corner |")
    say("|---|---|---|---|---|---|")
    for name in names:
        for mset in ("psp", "esd"):
            oxide, ratio = stress_rows(results, name, mset)
            if oxide is None:
                say(f"| {name} | {mset} | FAILED | | FAILED | |")
                continue
            say(f"| {name} | {mset} | {oxide[0]:.4g}{' over' if oxide[0] > GATE_LIMIT_V else ''} | "
                f"{oxide[1]}, {oxide[2]}, {oxide[3]} | {ratio[0]:.4g}{' over' if ratio[0] > 1 else ''} | "
                f"{ratio[1]}, {ratio[2]}, {ratio[3]} |")
    say()

    say("## Hold stages")
    say("Supply current 5 us after a ramp of VDD from 0 to 1.32 V in 10 us and in 1 us, pads at 0 V, and")
    say("latch runs with TRIG started at VDD and VDD held at 1.32 V and 1.45 V for 20 us. A candidate whose")
    say("TRIG stays above 0.43 V, or whose supply draws over 100 uA at the end, is latched and refused.")
    owners = sorted({hold_owner(name) for name in names}, key=names.index)
    for deck, figure, scale, unit in (("after10", "supply_after", 1e6, "uA"), ("after1", "supply_after", 1e6, "uA"),
                                      ("latch132", "trig_end", 1e3, "mV"), ("latch145", "trig_end", 1e3, "mV"),
                                      ("latch132", "release_time", 1e9, "ns"),
                                      ("latch145", "release_time", 1e9, "ns")):
        corner_table(f"{deck} {figure}", results, deck, figure, scale, unit, None,
                     [CANDIDATES[owner]["hold"] and owner for owner in owners], ("psp",))
    for owner in owners:
        reasons = hold_refusals(results, owner)
        say(f"- {CANDIDATES[owner]['hold']}: " + ("refused, " + "; ".join(reasons) if reasons else "never latched"))
    say()

    say("## Leakage, ramps, signal and capacitance, both sets")
    for state in ("0v", "1v32"):
        corner_table(f"PADP leak, pads at {state}, 125 C", results, "leak", f"pad_{state}_125c", 1e9, "nA",
                     first.PAD_LIMIT_NA, names, ("psp", "esd"))
    corner_table("VDD leak, 125 C", results, "leak", "vdd_0v_125c", 1e6, "uA", first.VDD_LEAK_LIMIT_UA, names,
                 ("psp", "esd"))
    for ramp in RAMPS:
        corner_table(ramp, results, ramp, "clamps_peak", 1e6, "uA", first.RAMP_LIMIT_UA, names, ("psp", "esd"))
    corner_table("edge", results, "hbm_vdd", "edge_time", 1e9, "ns", first.EDGE_LIMIT_NS, names, ("psp", "esd"))
    corner_table("signal", results, "signal", "local_peak", 1e6, "uA", first.SIGNAL_LIMIT_UA, names,
                 ("psp", "esd"))
    corner_table("PADP capacitance", results, "cap", "cap_max", 1e15, "fF", None, [*names], ("psp", "esd"))
    corner_table("sg13g2_IOPadAnalog capacitance", results, "cap_kit", "cap_max", 1e15, "fF", None, ["kit"],
                 ("psp",))

    say("## The drawn candidate against its extracted cells")
    say(f"First set at {EXTRACTED_CORNER}: drawn_rc lumps each port's extracted resistance, drawn_extracted")
    say("runs the rc-extracted cells themselves (no hold stage in either).")
    for zap in EXTRACTED_ZAPS:
        lumped = results.get(key(zap, EXTRACTED_CORNER, "drawn_rc", "psp", "stock"))
        whole = results.get(key(zap, EXTRACTED_CORNER, "drawn_extracted", "psp", "stock"))
        if lumped is None or whole is None:
            say(f"- {zap}: FAILED")
            failures.append((f"{zap} extracted comparison", EXTRACTED_CORNER, ["a run is missing"], BUILD))
            continue
        difference = lumped["protected_peak"] - whole["protected_peak"]
        state = "within" if abs(difference) <= EXTRACTED_TOLERANCE_V else "OUTSIDE"
        say(f"- {zap}: lumped {lumped['protected_peak']:.4g} V, extracted {whole['protected_peak']:.4g} V, "
            f"difference {difference * 1e3:+.1f} mV, {state} {EXTRACTED_TOLERANCE_V * 1e3:.0f} mV")
        if state == "OUTSIDE":
            failures.append((f"{zap} extracted comparison", EXTRACTED_CORNER,
                             [f"{difference * 1e3:+.1f} mV"], BUILD))
    say()

    report_cross_checks(results, failures, chosen)

    say("## The choice")
    if chosen is None:
        say("No candidate with cells drawn to the rule meets every binding row of the first set with a")
        say("hold stage that never latches.")
    else:
        say(f"Chosen: {chosen}, {DESCRIPTIONS[chosen]}.")
        scale, missing = budget
        say(f"In-cell resistance budget: every pad zap holds at every corner with the rule's in-cell")
        say(f"resistance scaled by {scale:g}" + (f" (the run at {missing:g} failed)" if missing else "") + ".")
        say("| Parameter | rule at res_wcs, Ohm | budget, Ohm |")
        say("|---|---|---|")
        at_wcs = cells.rule_resistances(cell_devices(CANDIDATES[chosen]), "res_wcs", cells.read_rules())
        for parameter, value in at_wcs.items():
            say(f"| {parameter} | {value:.4g} | {value * scale:.4g} |")
        say()
        for zap in BUDGET_ZAPS:
            say(f"| {zap}, scale | " + " | ".join(f"{scale:g}" for scale in BUDGET_SCALES) + " |")
            say("|---|" + "---|" * len(BUDGET_SCALES))
            peaks = [worst(results, zap, "protected_peak", chosen, "psp", scale=None if scale == 1.0 else scale)
                     for scale in BUDGET_SCALES]
            say("| worst peak, V | " + " | ".join("FAILED" if peak is None else f"{peak[0]:.4g} ({peak[1]})"
                                                 for peak in peaks) + " |")
            say()

    say("## Failed runs")
    for deck, corner, problems, folder in failures:
        say(f"- {deck} at {corner} FAILED ({'; '.join(problems)}), log in {folder.relative_to(ROOT)}")
    if not failures:
        say("none")


def resistive_copies(netlists, folder):
    """Copies of the extracted cells without their wiring capacitors.

    With Magic's aF capacitors on mOhm resistors, a zap of the extracted column takes steps of
    femtoseconds and never ends, so the comparison runs the wire resistance alone, in both the
    extracted and the lumped run."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, path in netlists.items():
        kept = [line for line in Path(path).read_text().splitlines() if not line.startswith("Cw")]
        (folder / f"{cell}.spice").write_text("\n".join(kept) + "\n")


def report_cross_checks(results, failures, chosen):
    """The hold stage's figures against a second calculation, each at one point."""
    say("## Cross-checks")
    checks = []

    # compare the supply current after the slow ramp with the DC leakage at the same supply and temperature
    owner = hold_owner(chosen or "detect")
    after = results.get(key("after10", "ff_hot", owner, "psp"))
    leak = results.get(key("leak", "ff_hot", owner, "psp"))
    if after and leak:
        checks.append((f"{owner}: supply 5 us after the 10 us ramp over the DC VDD leakage, ff_hot 125 C",
                       after["supply_after"] / leak["vdd_0v_125c"], 1 - SUPPLY_TOLERANCE, 1 + SUPPLY_TOLERANCE))

    # compare the release of TRIG without a hold stage with the trigger's RC from the kit's values
    plain = hold_owner("drawn_rule")
    latch = results.get(key("latch132", "tt", plain, "psp"))
    candidate = CANDIDATES[plain]
    try:
        resistance, capacitance = trigger_hand(CORNERS["tt"], candidate["res_l"], candidate["cap_side"])
    except ModelError as error:
        failures.append(("trigger hand calculation", "tt", [str(error)], BUILD))
        resistance = None
    if latch and resistance:
        hand = resistance * capacitance * math.log(LATCH_SUPPLIES["latch132"] / hold.RELEASE_V)
        say(f"TRIG without a hold stage, tt: R {resistance / 1e3:.1f} kOhm and C {capacitance * 1e12:.2f} pF from "
            f"the kit's values give a release after {hand * 1e9:.0f} ns from 1.32 V to 0.43 V")
        checks.append(("release time of TRIG without a hold stage over RC ln(1.32 / 0.43), tt",
                       latch["release_time"] / hand, *RELEASE_BAND))

    for title, ratio, low, high in checks:
        state = "within" if low <= ratio <= high else "OUTSIDE"
        say(f"- {title}: {ratio:.4f}, {state} {low:g} to {high:g}")
        if state == "OUTSIDE":
            failures.append(("cross-check", title, [f"ratio {ratio:.4f}"], BUILD))
    if len(checks) != 2:
        say(f"- {2 - len(checks)} of 2 cross-checks could not run (Failed runs)")
        failures.append(("cross-checks", "", [f"{2 - len(checks)} could not run"], BUILD))
    say()


def collect(outcomes):
    results, failures = {}, []
    for run, values, problems, folder in outcomes:
        deck, corner, name, mset, extra = run
        RAN.add((deck, corner, name, mset))
        if problems:
            failures.append((run_label(run), corner, problems, folder))
        else:
            results[key(deck, corner, name, mset, tag(extra))] = values
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/sizing2/run.py",
                                     description="Second sizing study of bc_rx_pair, both junction model sets")
    parser.parse_args(argv)
    if missing_tools(first.PAD_KIT_FILES):
        return 1

    # extract the drawn cells with their wire resistance
    print("extracting the drawn cells with parasitics rc", flush=True)
    extracted, early = None, []
    try:
        netlists = cell_resistance.extract(BUILD / "extracted")
        resistive_copies(netlists, BUILD / "extracted_r")
        resistances = {cell: cell_resistance.port_resistances(netlists[cell].read_text(), cell)
                       for cell in cell_resistance.PREFIXES}
        extracted = cell_resistance.lumped(resistances)
    except cell_resistance.ExtractionError as error:
        early.append(("rc extraction", "", [str(error)], BUILD))

    # run the study, then the budget runs of the chosen candidate
    runs = planned_runs()
    print(f"running {len(runs)} ngspice runs on {WORKERS} workers", flush=True)
    start = time.monotonic()
    results, failures = collect(run_all(runs, extracted))
    chosen = choose(results, CANDIDATES)
    budget = (0.0, None)
    if chosen:
        print(f"running the budget runs of {chosen}", flush=True)
        more, more_failures = collect(run_all(budget_runs(chosen), extracted))
        results.update(more)
        failures += more_failures
        budget = budget_scale(results, chosen)
    print(f"all runs took {time.monotonic() - start:.0f} s", flush=True)

    report(results, early + failures, extracted, chosen, budget)
    RESULTS.write_text("Generated by study/sizing2/run.py, do not edit.\n\n" + "\n".join(lines) + "\n")
    return 1 if early or failures else 0


if __name__ == "__main__":
    sys.exit(main())
