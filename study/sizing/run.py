#!/usr/bin/env python3
# Sizing study runner

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY.parent))
sys.path.insert(0, str(STUDY))
import stress  # noqa: E402
from floorplan import wiring  # noqa: E402
from stress import BVDSS_V, THRESHOLD_V, device_stress, vector_name  # noqa: E402
from trigger import ModelError, trigger_hand  # noqa: E402
from ngspice_common import (CORNERS, FAILURE_MARKS, NGSPICE, NUMBER, SHORT_NOMINAL_A,  # noqa: E402
                            corner_libraries, lines, missing_tools, read_figures, run_ngspice, say)

ROOT = STUDY.parents[1]
BUILD = ROOT / "build" / "study" / "sizing"
RESULTS = STUDY / "results.txt"
WORKERS = 6

# kit files of the kit pad's capacitance run, beside those of every study
PAD_KIT_FILES = [*(f"{NGSPICE}/models/{name}.lib" for name in ("cornerMOShv", "sg13g2_moshv_mod",
                                                                 "sg13g2_svaricaphv_mod")),
                 "libs.ref/sg13g2_io/spice/sg13g2_io.spi"]


# floorplans of one column, strap widths in um and cut counts at each via level
FLOORPLANS = {
    "none": None,
    "even": {"vdd_strap_um": 32, "vss_strap_um": 32, "strap_cuts": 400, "pad_cuts": 600, "top_cuts": 70,
             "rail_cuts": 1000},
}

# devices of each candidate
V2 = {"local_w": "50u", "local_ng": 5, "vdp_on": 0, "vdp_w": "30u", "vdp_ng": 3,
      "up_w": "10u", "up_l": "0.18u", "up_ng": 1, "up_m": 12, "up_on_trigb": 0,
      "rail_w": "500u", "rail_ng": 50, "cap_side": "51.6u", "res_l": "319.7u"}
CANDIDATES = {
    "v2": dict(V2, plan="even"),
    "v2_vdp": dict(V2, vdp_on=1, plan="even"),
    "v2_trigb": dict(V2, up_on_trigb=1, plan="even"),
    "v3": dict(V2, vdp_on=1, up_on_trigb=1, plan="even"),
    "v3_bare_wiring": dict(V2, vdp_on=1, up_on_trigb=1, plan="none"),
    "v3_rail560": dict(V2, vdp_on=1, up_on_trigb=1, rail_w="560u", rail_ng=56, plan="even"),
    "v3_ng12": dict(V2, vdp_on=1, up_on_trigb=1, up_w="120u", up_ng=12, up_m=1, plan="even"),
    "v3_ng24": dict(V2, vdp_on=1, up_on_trigb=1, up_w="120u", up_ng=24, up_m=1, plan="even"),
    "v3_m24": dict(V2, vdp_on=1, up_on_trigb=1, up_w="5u", up_ng=1, up_m=24, plan="even"),
    "v3_ng24_rc": dict(V2, vdp_on=1, up_on_trigb=1, up_w="120u", up_ng=24, up_m=1, res_l="384u",
                       rail_w="400u", rail_ng=40, plan="even"),
}
DESCRIPTIONS = {
    "v2": "v2 sizing, PMOS gate on VDD, no VDD-to-pad clamp",
    "v2_vdp": "v2 and a 30 um VDD-to-pad clamp",
    "v2_trigb": "v2 with the PMOS gates on TRIGB",
    "v3": "both, the v3 starting point, 12 PMOS fingers of 10 um",
    "v3_bare_wiring": "v3 without wiring, as the architecture's exploration",
    "v3_rail560": "v3 with a 560 um rail clamp",
    "v3_ng12": "v3 with one PMOS of 12 fingers of 10 um, drains shared",
    "v3_ng24": "v3 with one PMOS of 24 fingers of 5 um, drains shared",
    "v3_m24": "v3 with 24 separate PMOS fingers of 5 um",
    "v3_ng24_rc": "v3_ng24 with rppd 384 um (RC 20 % longer) and a 400 um rail clamp",
}

# the sizing that the library will draw, which the cross-checks also use
DRAWN = "v3_ng24"

# down diode variants of every deck that carries it
# The stock dantenna stalls some zaps, so every zap also runs bare, without it. Its forward
# model carries under 1 mA, so the bare figures differ from the stock ones by little where
# both finish (Failed runs and the stock and bare tables).
DOWN = {
    "stock": ".subckt down_diode anode cathode\nxdiode anode cathode dantenna w=2u l=2u\n.ends down_diode\n",
    "bare": ".subckt down_diode anode cathode\n.ends down_diode\n",
}
DOWN["fine"] = DOWN["decap"] = DOWN["bare"]

# Simulator settings of the zaps for each variant. The stock dantenna's darea model steps its
# current by three decades at 77.8 mV reverse bias, and with its 700 ns transit time no small
# time step drains the charge step, so a fine-stepped run stalls on it. The stock runs take a
# 10 ns output step and a loose truncation tolerance, which steps over it. In trial runs of the
# PS zap at tt and ss their peaks came within 2.4 mV of finer-stepped runs.
OPTIONS = {
    "bare": ".control\noption method=gear\nlet zap_steps = 20000\nlet zap_limit = 40000\n.endc\n",
    "stock": ".control\noption trtol=50\nlet zap_steps = 200\nlet zap_limit = 40000\n.endc\n",
    "fine": ".control\noption method=gear\nlet zap_steps = 40000\nlet zap_limit = 80000\n.endc\n",
}
OPTIONS["decap"] = OPTIONS["bare"]
ZAP_VARIANTS = ("stock", "bare", "decap")

# decoupling from VDD to VSS in the zaps: the specification's 100 pF, and 1 nF in the decap variant
DECOUPLING = {"decap": "1n"}
DEFAULT_DECOUPLING = "100p"

ZAPS = ["hbm_ps", "hbm_ns", "hbm_pd", "hbm_nd", "hbm_vdd"]
ZAP_TSTOP = 2e-6
RAMPS = {"ramp10_low": (10e-6, 0), "ramp10_follow": (10e-6, 1), "ramp1_low": (1e-6, 0), "ramp1_follow": (1e-6, 1)}
CAP_BIASES = [round(0.11 * index, 2) for index in range(13)]

# bounds of the specification
GATE_LIMIT_V = 2.85
VDD_LIMIT_V = 2.0
PAD_LIMIT_NA = 1000.0
VDD_LEAK_LIMIT_UA = 10.0
RAMP_LIMIT_UA = 100.0
EDGE_LIMIT_NS = 2.0
SIGNAL_LIMIT_UA = 100.0

# cross-check tolerances
SOURCE_TOLERANCE = 0.1
RAIL_LEAK_TOLERANCE = 0.05
RAMP_HAND_TOLERANCE = 0.2
TRIGGER_TOLERANCE = 0.02
SIGNAL_DC_TOLERANCE = 0.1
EDGE_STEP_TOLERANCE = 0.05
PEAK_STEP_TOLERANCE = 0.01
CAP_STEP_TOLERANCE = 0.05
STRESS_TOLERANCE_V = 0.002

ZAP_FIGURES = ["end_time", "protected_peak", "pad_peak", "rail_excursion", "source_peak", "trig_peak",
               "gate_vss_peak"]
FIGURES = {
    **{zap: ZAP_FIGURES for zap in ZAPS},
    "hbm_vdd": ZAP_FIGURES + ["edge_time"],
    "leak": ["pad_0v_25c", "pad_0v_125c", "vdd_0v_25c", "vdd_0v_125c", "rail_0v_25c", "rail_0v_125c",
             "pad_1v32_25c", "pad_1v32_125c"],
    "leak_rail": ["rail_25c", "rail_125c"],
    "ramp": ["end_time", "trig_peak", "trigb_dip", "clamps_peak"],
    "signal": ["end_time", "trig_peak", "local_peak", "trig_at_peak", "pad_at_peak", "clamps_peak"],
    "signal_dc": ["local_dc"],
    "cap": [],
    "cap_kit": [],
    "cap_step": ["end_time", "step_cap"],
    "short": ["short_peak", "short_rise"],
    "junction": ["fingers_6", "fingers_12", "fingers_24", "fingers_48", "fingers_24_double"],
    "trigger_rc": ["r_trigger", "c_trigger"],
}
TSTOP = {**{zap: ZAP_TSTOP for zap in ZAPS}, "signal": 8e-9, "cap_step": 30e-9}


class StudyError(Exception):
    pass


# devices and their terminals

def devices(candidate):
    """Every MOS of the macro as (name, type, drain, gate, source, bulk, channel vector)."""
    pad = {"local": ("pad_dev", "trig", "vss_dev", "vss_dev"),
           "vdd_to_pad": ("vdd_dev", "trig", "pad_dev", "vss_dev"),
           "pmos": ("pad_dev", "up_gate", "vdd_dev", "vdd_dev")}
    if not candidate["vdp_on"]:
        del pad["vdd_to_pad"]
    return stress.macro_devices(pad, ("vdd_dev", "vss_dev", "vss_dev", "vdd_dev", "vss_dev"))


def clamps(candidate):
    return stress.clamps(devices(candidate))


def saves_control(candidate):
    return stress.saves_control(devices(candidate))


def clamps_control(candidate):
    return stress.clamps_control(devices(candidate))


def terminal_nodes(candidate):
    return stress.terminal_nodes(devices(candidate))


def stress_control(candidate, waveform=None):
    return stress.stress_control(devices(candidate), waveform)


def stress_figures(candidate):
    return stress.stress_figures(devices(candidate))


def stress_summary(candidate, values):
    return stress.stress_summary(devices(candidate), values)


def waveform_stress(candidate, path):
    try:
        return stress.waveform_stress(devices(candidate), path)
    except stress.StressError as error:
        raise StudyError(str(error)) from None


# decks

def corner_deck(corner):
    setting = CORNERS[corner]
    return "\n".join([f"* corner {corner}", f".param vsupply={setting['vdd']}", *corner_libraries(setting), ""])


def candidate_deck(name, corner):
    candidate = CANDIDATES[name]
    setting = CORNERS[corner]
    plan = FLOORPLANS[candidate["plan"]]
    if plan is None:
        values = {"r_pad": 1e-3, "r_vdd": 1e-3, "r_vss": 1e-3, "r_rail": 1e-3, "r_route": 1e-3, "c_route": 0.0}
    else:
        values = wiring(plan, setting["res"], setting["temp"])
    lines_out = [f"* candidate {name}: {DESCRIPTIONS[name]}"]
    lines_out += [f".param {key}={value}" for key, value in candidate.items() if key != "plan"]
    lines_out += [f".param {key}={value:.6g}" for key, value in values.items()]
    return "\n".join(lines_out) + "\n"


def simulate(run):
    deck, corner, name, variant, extra = run
    candidate = CANDIDATES.get(name)
    label = "_".join(part for part in (deck, corner, name, variant) if part)
    folder = BUILD / label
    files = {"corner.inc": corner_deck(corner), "options.ctl": OPTIONS.get(variant, "")}
    source = deck
    if candidate is not None:
        files.update({"candidate.inc": candidate_deck(name, corner), "macro.spice": STUDY / "macro.spice",
                      "decouple.inc": f".param c_decouple={DECOUPLING.get(variant, DEFAULT_DECOUPLING)}\n",
                      "down.inc": DOWN[variant], "saves.ctl": saves_control(candidate),
                      "clamps.ctl": clamps_control(candidate), "stress.ctl": stress_control(candidate)})
    if deck.startswith("ramp"):
        ramp_time, follow = RAMPS[deck]
        files["ramp.inc"] = (f".param ramp_time={ramp_time:g} pads_follow={follow}\n"
                             f".csparam ramp_stop={ramp_time + 2e-6:g}\n")
        source = "ramp"
    if deck == "cap_kit":
        files["corner_hv.inc"] = f".lib cornerMOShv.lib {CORNERS[corner]['mos']}\n"
    if deck == "hbm_ps_waveform":
        files["stress.ctl"] = stress_control(candidate, "stress.txt")
        source = "hbm_ps"
    files.update(extra)

    start = time.monotonic()
    code, text = run_ngspice(folder, STUDY / f"{source}.cir", files)
    values, problems = read_log(source, code, text, candidate)
    print(f"  done {label}, {time.monotonic() - start:.1f} s: {'ok' if not problems else 'FAILED'}", flush=True)
    return run, values, problems, folder


def read_log(deck, code, text, candidate=None):
    """(figures, problems) of one run; a missing figure, a stall or a short sweep is a problem."""
    wanted = list(FIGURES[deck])
    if candidate is not None and deck in ZAPS:
        wanted += stress_figures(candidate)
    values, problems = read_figures(text, code, wanted, FAILURE_MARKS)
    if deck in TSTOP and "end_time" in values and values["end_time"] < TSTOP[deck] * 0.999:
        problems.append(f"stalled at {values['end_time'] * 1e9:.4g} ns of {TSTOP[deck] * 1e9:g} ns")
    if deck in ("cap", "cap_kit"):
        points = [(float(bias), float(value)) for bias, value in
                  re.findall(rf"^point ({NUMBER}) ({NUMBER})\s*$", text, re.MULTILINE)]
        if [bias for bias, _ in points] != CAP_BIASES:
            problems.append(f"{len(points)} of {len(CAP_BIASES)} capacitance points parsed")
        else:
            values["cap_0v"] = points[0][1]
            values["cap_max"] = max(value for _, value in points)
    if deck == "hbm_vdd" and values.get("edge_time", 0) >= 1.0:
        problems.append("the rail clamp never carried half the source current")
    return values, problems


# runs

def planned_runs():
    runs = [("short", "tt", None, None, {}), ("junction", "ss", None, None, {})]
    runs += [("cap_kit", corner, None, None, {}) for corner in CORNERS]
    for name in CANDIDATES:
        for corner in CORNERS:
            runs += [(zap, corner, name, variant, {}) for zap in ZAPS for variant in ZAP_VARIANTS]
            runs += [("leak", corner, name, "stock", {}), ("signal", corner, name, "stock", {}),
                     ("cap", corner, name, "stock", {})]
            runs += [(ramp, corner, name, "bare", {}) for ramp in RAMPS]
    runs += [("trigger_rc", corner, DRAWN, "stock", {}) for corner in CORNERS]
    runs += [("leak_rail", "ff_hot", DRAWN, "stock", {}), ("cap_step", "tt", DRAWN, "stock", {}),
             ("hbm_ps_waveform", "tt", DRAWN, "bare", {}), ("hbm_vdd", "tt", DRAWN, "fine", {})]
    return runs


def run_all(runs):
    # run the zaps first, because they take longest
    order = sorted(runs, key=lambda run: not run[0].startswith("hbm"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(simulate, order))


# report

def worst(results, deck, key, name, variant="stock"):
    """(largest value, its corner) of one figure over corners; None where a run failed."""
    found = []
    for corner in CORNERS:
        values = results.get((deck, corner, name, variant))
        if values is None or key not in values:
            return None
        found.append((values[key], corner))
    return max(found)


def table(title, results, deck, key, scale, unit, limit=None, variant="stock"):
    say(f"| {title}, {unit} | " + " | ".join(CORNERS) + " | worst |")
    say("|---|" + "---|" * (len(CORNERS) + 1))
    for name in CANDIDATES:
        cells = []
        for corner in CORNERS:
            values = results.get((deck, corner, name, variant))
            if values is None or key not in values:
                cells.append("FAILED")
                continue
            value = values[key] * scale
            cells.append(f"{value:.4g}" + (" over" if limit is not None and value > limit else ""))
        found = worst(results, deck, key, name, variant=variant)
        cells.append("FAILED" if found is None else f"{found[0] * scale:.4g} ({found[1]})")
        say(f"| {name} | " + " | ".join(cells) + " |")
    say()


def stress_rows(results, name):
    """(oxide, its device, zap and corner) and (off ratio, ...) over every bare zap and corner."""
    candidate = CANDIDATES[name]
    oxide = ratio = None
    for zap in ZAPS:
        for corner in CORNERS:
            values = results.get((zap, corner, name, "bare"))
            if values is None:
                return None, None
            gate, gate_device, off, off_device = stress_summary(candidate, values)
            oxide = max(oxide or (gate, "", "", ""), (gate, gate_device, zap, corner))
            ratio = max(ratio or (off, "", "", ""), (off, off_device, zap, corner))
    return oxide, ratio


def device_rows(results, name, device, kind):
    """(gate V, off ratio, driven drain-source V) of one MOS, each as (value, zap, corner), the largest
    over every bare zap and corner; None where a run failed."""
    gate = off = driven = None
    for zap in ZAPS:
        for corner in CORNERS:
            values = results.get((zap, corner, name, "bare"))
            if values is None:
                return None
            here, ratio, on = device_stress(values, device, kind)
            gate = max(gate or (here, zap, corner), (here, zap, corner))
            off = max(off or (ratio, zap, corner), (ratio, zap, corner))
            driven = max(driven or (on, zap, corner), (on, zap, corner))
    return gate, off, driven


def driven_peak(results, name):
    """(drain-source V, device, zap, corner) of the most strained driven MOS over every bare zap and corner;
    None where a run failed."""
    found = []
    for zap in ZAPS:
        for corner in CORNERS:
            values = results.get((zap, corner, name, "bare"))
            if values is None:
                return None
            found += [(values[f"{vector_name(device)}_on_vds"], device, zap, corner)
                      for device, *_ in devices(CANDIDATES[name])]
    return max(found)


def dantenna_shift(results, zap, name):
    """(stock less bare peak of the largest magnitude, count) over the corners where both finish."""
    deltas = [results[(zap, corner, name, "stock")]["protected_peak"]
              - results[(zap, corner, name, "bare")]["protected_peak"]
              for corner in CORNERS
              if (zap, corner, name, "stock") in results and (zap, corner, name, "bare") in results]
    return (max(deltas, key=abs) if deltas else None), len(deltas)


def binding(results, name):
    """(row, figure, bound, unit) of every binding row of one candidate; figure None where a run failed."""
    rows = []
    for zap in ZAPS:
        limit = VDD_LIMIT_V if zap == "hbm_vdd" else GATE_LIMIT_V
        found = worst(results, zap, "protected_peak", name, variant="bare")
        rows.append((zap, found and found[0], limit, "V"))
    oxide, ratio = stress_rows(results, name)
    rows.append(("hbm_oxide", oxide and oxide[0], GATE_LIMIT_V, "V"))
    rows.append(("hbm_off_bv", ratio and ratio[0], 1.0, ""))
    pads = [worst(results, "leak", f"pad_{state}_{temp}", name) for state in ("0v", "1v32") for temp in ("25c", "125c")]
    rows.append(("leak_pad", None if None in pads else max(pads)[0] * 1e9, PAD_LIMIT_NA, "nA"))
    supply = [worst(results, "leak", f"vdd_0v_{temp}", name) for temp in ("25c", "125c")]
    rows.append(("leak_vdd", None if None in supply else max(supply)[0] * 1e6, VDD_LEAK_LIMIT_UA, "uA"))
    ramps = [worst(results, ramp, "clamps_peak", name, variant="bare") for ramp in ("ramp10_low", "ramp10_follow")]
    rows.append(("ramp", None if None in ramps else max(ramps)[0] * 1e6, RAMP_LIMIT_UA, "uA"))
    edge = worst(results, "hbm_vdd", "edge_time", name, variant="bare")
    rows.append(("edge", edge and edge[0] * 1e9, EDGE_LIMIT_NS, "ns"))
    signal = worst(results, "signal", "local_peak", name)
    rows.append(("signal", signal and signal[0] * 1e6, SIGNAL_LIMIT_UA, "uA"))
    rows.append(("cap_ratio", cap_ratio(results, name), 1.0, ""))
    return rows


def stretch(results, name):
    """(row, figure, bound, unit) of the stretch rows that the study runs."""
    ramps = [worst(results, ramp, "clamps_peak", name, variant="bare") for ramp in ("ramp1_low", "ramp1_follow")]
    return [("ramp_fast", None if None in ramps else max(ramps)[0] * 1e6, RAMP_LIMIT_UA, "uA"),
            ("cap_ratio_goal", cap_ratio(results, name), 0.5, "")]


def cap_ratio(results, name):
    """Largest PADP capacitance over the kit pad's at the same corner, the largest over corners."""
    ratios = []
    for corner in CORNERS:
        ours = results.get(("cap", corner, name, "stock"))
        kit = results.get(("cap_kit", corner, None, None))
        if ours is None or kit is None:
            return None
        ratios.append(ours["cap_max"] / kit["cap_max"])
    return max(ratios)


def row_table(title, results, rows_of, names=CANDIDATES):
    """One line a candidate, one column a row, and the names of those that meet every row."""
    say(title)
    meeting = []
    for index, name in enumerate(names):
        rows = rows_of(results, name)
        if index == 0:
            header = [f"{row} ({limit:g} {unit})".replace(" )", ")") for row, _, limit, unit in rows]
            say("| Candidate | " + " | ".join(header) + " |")
            say("|---|" + "---|" * len(header))
        cells = ["FAILED" if value is None else f"{value:.4g}" + (" over" if value > limit else "")
                 for _, value, limit, _ in rows]
        if all(value is not None and value <= limit for _, value, limit, _ in rows):
            meeting.append(name)
        say(f"| {name} | " + " | ".join(cells) + " |")
    say()
    return meeting


def wiring_budget(limit, peak, current):
    """Series resistance that a path can still take: its margin over the zap's peak current."""
    if not current > 0:
        raise StudyError(f"the zap's peak current is {current}, not positive")
    return (limit - peak) / current


def agrees(ratio, tolerance):
    """True where a figure over its second calculation lies within the tolerance of 1."""
    return abs(ratio - 1) <= tolerance


def report_cross_checks(results, failures):
    say("## Cross-checks")
    say("Each kind of figure above is compared once with a hand calculation or a second run.")
    checks = []

    # compare the source with V over R
    short = results.get(("short", "tt", None, None))
    if short:
        ratio = short["short_peak"] / SHORT_NOMINAL_A
        checks.append(("HBM source peak into a short over 500 V / 1.5 kOhm", ratio, SOURCE_TOLERANCE))
        say(f"source.short_peak = {short['short_peak']:.4g} A, 10-90 % rise {short['short_rise'] * 1e9:.3g} ns")

    # compare the macro's rail clamp leakage with the device alone
    leak = results.get(("leak", "ff_hot", DRAWN, "stock"))
    alone = results.get(("leak_rail", "ff_hot", DRAWN, "stock"))
    if leak and alone:
        checks.append(("rail clamp leakage in the macro over the device alone, ff_hot 125 C",
                       leak["rail_0v_125c"] / alone["rail_125c"], RAIL_LEAK_TOLERANCE))

    # compare the trigger RC with the kit's model values, and the trigger on the slow ramp with slope times RC
    candidate = CANDIDATES[DRAWN]
    try:
        resistance, capacitance = trigger_hand(CORNERS["tt"], float(candidate["res_l"].rstrip("u")),
                                               float(candidate["cap_side"].rstrip("u")))
    except ModelError as error:
        failures.append(("trigger hand calculation", "tt", [str(error)], BUILD))
        resistance = capacitance = None
    alone = results.get(("trigger_rc", "tt", DRAWN, "stock"))
    if resistance and alone:
        say(f"trigger.tt: rsh_rppd and cap_carea give {resistance / 1e3:.2f} kOhm and {capacitance * 1e12:.3f} pF, "
            f"RC {resistance * capacitance * 1e6:.3f} us")
        checks.append(("rppd resistance, ngspice over the kit's sheet value, tt", alone["r_trigger"] / resistance,
                       TRIGGER_TOLERANCE))
        checks.append(("cap_cmim capacitance, ngspice over the kit's area value, tt", alone["c_trigger"] / capacitance,
                       TRIGGER_TOLERANCE))
    ramp = results.get(("ramp10_low", "tt", DRAWN, "bare"))
    if ramp and resistance:
        hand = 1.32 / 10e-6 * resistance * capacitance
        checks.append(("TRIG peak on the 10 us ramp over slope times RC from the kit's values, tt",
                       ramp["trig_peak"] / hand, RAMP_HAND_TOLERANCE))

    # compare the signal run's peak with a DC run at its gate and drain voltages
    signal = results.get(("signal", "tt", DRAWN, "stock"))
    direct = results.get(("signal_dc", "tt", DRAWN, "stock"))
    if signal and direct:
        checks.append(("local clamp channel peak over a DC run at the same gate and drain voltage, tt",
                       signal["local_peak"] / direct["local_dc"], SIGNAL_DC_TOLERANCE))

    # repeat the edge at half the time step
    edge = results.get(("hbm_vdd", "tt", DRAWN, "bare"))
    finer = results.get(("hbm_vdd", "tt", DRAWN, "fine"))
    if edge and finer:
        checks.append(("edge time of the VDD zap over a run at half the time step, tt",
                       edge["edge_time"] / finer["edge_time"], EDGE_STEP_TOLERANCE))
        checks.append(("VDD zap peak over a run at half the time step, tt",
                       edge["protected_peak"] / finer["protected_peak"], PEAK_STEP_TOLERANCE))

    # compare the 10 MHz admittance with charge over a 10 mV step
    cap = results.get(("cap", "tt", DRAWN, "stock"))
    step = results.get(("cap_step", "tt", DRAWN, "stock"))
    if cap and step:
        checks.append(("PADP capacitance at 0 V, 10 MHz admittance over charge over a 10 mV step, tt",
                       cap["cap_0v"] / step["step_cap"], CAP_STEP_TOLERANCE))

    # recompute one zap's stress table from its waveforms
    zap = results.get(("hbm_ps", "tt", DRAWN, "bare"))
    waveform = BUILD / f"hbm_ps_waveform_tt_{DRAWN}_bare" / "stress.txt"
    if zap and ("hbm_ps_waveform", "tt", DRAWN, "bare") in results:
        try:
            again = waveform_stress(CANDIDATES[DRAWN], waveform)
            first = stress_summary(CANDIDATES[DRAWN], zap)
            say(f"stress.ps.tt: ngspice {first[0]:.4g} V on {first[1]}, off ratio {first[2]:.4g} on {first[3]}; "
                f"waveform {again[0]:.4g} V on {again[1]}, off ratio {again[2]:.4g} on {again[3]}")
            checks.append(("PS zap oxide figure, ngspice over the waveform's, tt", first[0] / again[0],
                           STRESS_TOLERANCE_V / GATE_LIMIT_V))
            same = first[1] == again[1] and first[3] == again[3]
            if not same:
                failures.append(("stress cross-check", "tt", ["the two calculations name different devices"],
                                 waveform.parent))
        except StudyError as error:
            failures.append(("stress cross-check", "tt", [str(error)], waveform.parent))

    expected = 10
    for title, ratio, tolerance in checks:
        state = "within" if agrees(ratio, tolerance) else "OUTSIDE"
        say(f"- {title}: {ratio:.4f}, {state} {tolerance:.1%}")
        if state == "OUTSIDE":
            failures.append(("cross-check", title, [f"ratio {ratio:.4f}"], BUILD))
    if len(checks) != expected:
        say(f"- {expected - len(checks)} of {expected} cross-checks could not run (Failed runs)")
        failures.append(("cross-checks", "", [f"{expected - len(checks)} could not run"], BUILD))
    say()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/sizing/run.py",
                                     description="Sizing study of bc_rx_pair, every candidate at every corner")
    parser.parse_args(argv)
    if missing_tools(PAD_KIT_FILES):
        return 1

    # run the study, then the DC check at the signal run's peak
    runs = planned_runs()
    print(f"running {len(runs)} ngspice runs on {WORKERS} workers", flush=True)
    start = time.monotonic()
    outcomes = run_all(runs)
    results = {run[:4]: values for run, values, problems, _ in outcomes if not problems}
    signal = results.get(("signal", "tt", DRAWN, "stock"))
    if signal:
        point = f".param trig_at_peak={signal['trig_at_peak']:.6g} pad_at_peak={signal['pad_at_peak']:.6g}\n"
        outcomes += run_all([("signal_dc", "tt", DRAWN, "stock", {"signal_dc.inc": point})])
        results = {run[:4]: values for run, values, problems, _ in outcomes if not problems}
    print(f"all runs took {time.monotonic() - start:.0f} s", flush=True)
    failures = [(f"{run[0]} {run[2] or ''} {run[3] or ''}".strip(), run[1], problems, folder)
                for run, _, problems, folder in outcomes if problems]

    say("# Sizing study of bc_rx_pair, schematic netlists")
    say()
    say("Kit models at all five corners of the specification. Snapback is not modelled, so devices")
    say("conduct only by forward bias and by channel current. The dantenna model is fitted for")
    say("reverse bias only. HBM source 100 pF at 500 V, 2.5 uH and 1.5 kOhm, run for 2 us.")
    say("VDD has 100 pF to VSS in PS, NS and VDD zaps, and VSS has 100 pF to VDD in PD and ND zaps.")
    say("Peaks are taken on the receiver gate at the far end of the PAD route, against the node")
    say("that the zap grounds. The receiver is an sg13_lv_nmos pair of W 20 um, L 0.13 um.")
    say("Zap figures come from bare runs, without the dantenna, because the stock model stalls")
    say("some zaps. The table of stock over bare gives what the dantenna changes where both finish.")
    say("A figure marked over is past the bound of its row.")
    say()

    # describe the candidates and the wiring
    say("## Candidates")
    say("| Candidate | Devices | Floorplan |")
    say("|---|---|---|")
    for name, candidate in CANDIDATES.items():
        say(f"| {name} | {DESCRIPTIONS[name]} | {candidate['plan']} |")
    say()
    say("## Lumped wiring of the even floorplan")
    say("Each column: VDD and VSS straps of 32 um on Metal2 to Metal4 over 137 um with 400 Via1 cuts")
    say("at the device end and 400 Via2 cuts at the rail end, a stack from the bond pad to Metal1")
    say("with 70 cuts at TopVia2 and TopVia1 and 600 at each lower level, 1000 cuts at Via1 and Via2")
    say("from the rail clamp to the rails, and a 1 um Metal2 PAD route of 177 um.")
    say("Sheet and via values are the process specification's minimum, target and maximum for")
    say("bcs, typ and wcs, with the metal temperature coefficient. The route capacitance is the")
    say("Metal2 to Metal3 area term alone.")
    say("| Corner | r_pad, Ohm | r_vdd, Ohm | r_vss, Ohm | r_rail, Ohm | r_route, Ohm | c_route, fF |")
    say("|---|---|---|---|---|---|---|")
    for corner, setting in CORNERS.items():
        values = wiring(FLOORPLANS["even"], setting["res"], setting["temp"])
        say(f"| {corner} | {values['r_pad']:.4f} | {values['r_vdd']:.4f} | {values['r_vss']:.4f} | "
            f"{values['r_rail']:.4f} | {values['r_route']:.2f} | {values['c_route'] * 1e15:.2f} |")
    say()

    # summarise the binding and stretch rows
    names = list(CANDIDATES)
    passing = row_table("## Binding rows, worst over the five corners", results, binding)
    say(f"Candidates that meet every binding row: {', '.join(passing) or 'none'}")
    say()
    stretching = row_table("## Stretch rows, worst over the five corners", results, stretch)
    say(f"Candidates that meet every stretch row: {', '.join(stretching) or 'none'}")
    say()

    # detail the zaps
    say("## Zaps, peak on the receiver gate")
    for zap in ZAPS:
        limit = VDD_LIMIT_V if zap == "hbm_vdd" else GATE_LIMIT_V
        table(f"{zap} bare", results, zap, "protected_peak", 1, "V", limit, "bare")
    say("## Zaps, stock over bare where both finish")
    say("| Candidate | " + " | ".join(ZAPS) + " |")
    say("|---|" + "---|" * len(ZAPS))
    for name in names:
        cells = []
        for zap in ZAPS:
            shift, count = dantenna_shift(results, zap, name)
            cells.append("none finished" if shift is None else f"{shift * 1e3:+.1f} mV of {count}")
        say(f"| {name} | " + " | ".join(cells) + " |")
    say()
    say("## Zaps with 1 nF of decoupling beside 100 pF, worst over the five corners, V")
    say("| Candidate | " + " | ".join(f"{zap} {size}" for zap in ZAPS for size in ("100 pF", "1 nF")) + " |")
    say("|---|" + "---|" * (2 * len(ZAPS)))
    for name in names:
        cells = []
        for zap in ZAPS:
            limit = VDD_LIMIT_V if zap == "hbm_vdd" else GATE_LIMIT_V
            for variant in ("bare", "decap"):
                found = worst(results, zap, "protected_peak", name, variant=variant)
                cells.append("FAILED" if found is None else
                             f"{found[0]:.4g}{' over' if found[0] > limit else ''} ({found[1]})")
        say(f"| {name} | " + " | ".join(cells) + " |")
    say()
    say(f"## Wiring budget of {DRAWN}, each zap at its worst corner with 100 pF")
    say("The margin to the row's bound over the source's peak current at that corner: the series")
    say("resistance that the path can still take on top of the even floorplan's wiring.")
    say("| Zap | corner | peak, V | bound, V | margin, mV | source peak, A | budget, Ohm |")
    say("|---|---|---|---|---|---|---|")
    for zap in ZAPS:
        limit = VDD_LIMIT_V if zap == "hbm_vdd" else GATE_LIMIT_V
        found = worst(results, zap, "protected_peak", DRAWN, variant="bare")
        if found is None:
            say(f"| {zap} | FAILED | | | | | |")
            continue
        peak, corner = found
        current = results[(zap, corner, DRAWN, "bare")]["source_peak"]
        say(f"| {zap} | {corner} | {peak:.4g} | {limit:g} | {(limit - peak) * 1e3:.0f} | {current:.4g} | "
            f"{wiring_budget(limit, peak, current):.3f} |")
    say()
    table("PS, receiver gate to VSS", results, "hbm_ps", "gate_vss_peak", 1, "V", GATE_LIMIT_V, "bare")
    table("PD, receiver gate to VSS", results, "hbm_pd", "gate_vss_peak", 1, "V", GATE_LIMIT_V, "bare")
    table("ND, receiver gate to VSS", results, "hbm_nd", "gate_vss_peak", 1, "V", GATE_LIMIT_V, "bare")
    table("edge, VDD zap", results, "hbm_vdd", "edge_time", 1e9, "ns", EDGE_LIMIT_NS, "bare")

    # detail the stress on the macro's own devices
    say("## Stress on the macro's own MOS, over every bare zap and corner")
    say(f"Gate voltage to any terminal against {GATE_LIMIT_V} V. Drain-source voltage with the gate")
    say("below its least threshold (0.43 V N, 0.41 V P) over its least BVDSS (2.0 V N, 2.2 V P).")
    say("| Candidate | oxide, V | device, zap, corner | off ratio | device, zap, corner |")
    say("|---|---|---|---|---|")
    for name in names:
        oxide, ratio = stress_rows(results, name)
        if oxide is None:
            say(f"| {name} | FAILED | | FAILED | |")
            continue
        say(f"| {name} | {oxide[0]:.4g}{' over' if oxide[0] > GATE_LIMIT_V else ''} | "
            f"{oxide[1]}, {oxide[2]}, {oxide[3]} | {ratio[0]:.4g}{' over' if ratio[0] > 1 else ''} | "
            f"{ratio[1]}, {ratio[2]}, {ratio[3]} |")
    say()
    say(f"Every MOS of {DRAWN}, the worst over every bare zap and corner:")
    say("| Device | gate to any terminal, V | zap, corner | off drain-source over BVDSS | zap, corner | "
        "driven drain-source, V | zap, corner |")
    say("|---|---|---|---|---|---|---|")
    for device, kind, *_ in devices(CANDIDATES[DRAWN]):
        found = device_rows(results, DRAWN, device, kind)
        if found is None:
            say(f"| {device} | FAILED | | | | | |")
            continue
        gate, off, driven = found
        say(f"| {device} | {gate[0]:.4g} | {gate[1]}, {gate[2]} | {off[0]:.3f} | {off[1]}, {off[2]} | "
            f"{driven[0]:.4g} | {driven[1]}, {driven[2]} |")
    say()
    say("Largest drain-source voltage of a driven device, which BVDSS does not bound:")
    for name in names:
        found = driven_peak(results, name)
        if found is None:
            say(f"- {name}: FAILED")
            continue
        value, device, zap, corner = found
        say(f"- {name}: {value:.4g} V on {device}, {zap} at {corner}")
    say()

    # detail leakage, ramps, signal and capacitance
    say("## Leakage at 1.32 V")
    for state in ("0v", "1v32"):
        for temp in ("25c", "125c"):
            table(f"PADP, pads at {state}, {temp}", results, "leak", f"pad_{state}_{temp}", 1e9, "nA",
                  PAD_LIMIT_NA)
    for temp in ("25c", "125c"):
        table(f"VDD, pads at 0 V, {temp}", results, "leak", f"vdd_0v_{temp}", 1e6, "uA", VDD_LEAK_LIMIT_UA)
    say("## Supply ramps, summed channel current of every clamp on TRIG")
    for ramp in RAMPS:
        table(ramp, results, ramp, "clamps_peak", 1e6, "uA", RAMP_LIMIT_UA, "bare")
    table("TRIG peak, 10 us ramp, pads low", results, "ramp10_low", "trig_peak", 1e3, "mV", None, "bare")
    table("VDD less TRIGB, 1 us ramp, pads low", results, "ramp1_low", "trigb_dip", 1e3, "mV", None, "bare")
    say(f"## Trigger of {DRAWN} alone, rppd at DC and cap_cmim at 1 MHz")
    say("| Corner | R, kOhm | C, pF | RC, us |")
    say("|---|---|---|---|")
    for corner in CORNERS:
        values = results.get(("trigger_rc", corner, DRAWN, "stock"))
        if values is None:
            say(f"| {corner} | FAILED | FAILED | FAILED |")
            continue
        say(f"| {corner} | {values['r_trigger'] / 1e3:.2f} | {values['c_trigger'] * 1e12:.3f} | "
            f"{values['r_trigger'] * values['c_trigger'] * 1e6:.3f} |")
    say()
    say("## Receiver edge, 0.6 V differential step in 20 ps at 0.9 V")
    table("local clamp channel peak", results, "signal", "local_peak", 1e6, "uA", SIGNAL_LIMIT_UA)
    table("all clamps on TRIG, channel peak", results, "signal", "clamps_peak", 1e6, "uA")
    say("## PADP capacitance, 10 MHz admittance, 0 to 1.32 V, VDD on the corner supply")
    table("largest", results, "cap", "cap_max", 1e15, "fF")
    table("at 0 V", results, "cap", "cap_0v", 1e15, "fF")
    say("| sg13g2_IOPadAnalog, iovdd 3.3 V, fF | " + " | ".join(CORNERS) + " |")
    say("|---|" + "---|" * len(CORNERS))
    kit = [results.get(("cap_kit", corner, None, None)) for corner in CORNERS]
    say("| largest | " + " | ".join("FAILED" if values is None else f"{values['cap_max'] * 1e15:.4g}"
                                   for values in kit) + " |")
    say()
    say("| Largest capacitance over the kit pad's, same corner | " + " | ".join(CORNERS) + " |")
    say("|---|" + "---|" * len(CORNERS))
    for name in names:
        cells = []
        for corner, kit_values in zip(CORNERS, kit):
            values = results.get(("cap", corner, name, "stock"))
            cells.append("FAILED" if values is None or kit_values is None
                         else f"{values['cap_max'] / kit_values['cap_max']:.3f}")
        say(f"| {name} | " + " | ".join(cells) + " |")
    say()

    # show what sets the PMOS junction's forward current
    say("## PMOS drain junction forward, ss, PAD 2.7 V and VDD 1.5 V, gate on the well")
    say("W 120 um and L 0.18 um, with the drain area and perimeter of the 24-finger device")
    say("(22.8 pm2, 129.12 um) at every finger count, and twice both at 24 fingers.")
    junction = results.get(("junction", "ss", None, None))
    if junction is None:
        say("FAILED")
    else:
        say("| Fingers | 6 | 12 | 24 | 48 | 24, twice the area |")
        say("|---|---|---|---|---|---|")
        say("| current, mA | " + " | ".join(f"{junction[key] * 1e3:.4g}" for key in FIGURES["junction"]) + " |")
    say()

    report_cross_checks(results, failures)

    say("## Failed runs")
    for deck, corner, problems, folder in failures:
        say(f"- {deck} at {corner} FAILED ({'; '.join(problems)}), log in {folder.relative_to(ROOT)}")
    if not failures:
        say("none")

    RESULTS.write_text("Generated by study/sizing/run.py, do not edit.\n\n" + "\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
