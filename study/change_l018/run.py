#!/usr/bin/env python3
# Gated PMOS length study runner

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ngspice_common import (CORNERS, FAILURE_MARKS, NUMBER, SHORT_NOMINAL_A, UP_WIDTH_UM,  # noqa: E402
                            corner_libraries, lines, missing_tools, read_figures, run_ngspice, say)

STUDY = Path(__file__).resolve().parent
NETLIST = STUDY.parent / "review2" / "pair.spice"
BUILD = STUDY.parents[1] / "build" / "study" / "change_l018"
RESULTS = STUDY / "results.txt"
WORKERS = 3

LENGTHS = ["0.13u", "0.18u"]
ZAPS = ["hbm_ps", "hbm_pd", "hbm_nd", "hbm_ns"]
COOL = ["tt", "ff", "ss_cold"]
HOT = ["ss", "ff_hot"]

# down diode variants of the zap decks
# The stock dantenna stalls the PS, PD and ND zaps at 125 C, so the hot figures come from the bare
# variant, and the cool corners run both to show what leaving it out changes.
DOWN = {
    "stock": ".subckt down_diode anode cathode\nxdiode anode cathode dantenna w=2u l=2u\n.ends down_diode\n",
    "bare": ".subckt down_diode anode cathode\n.ends down_diode\n",
}
ZAP_TSTOP = 2e-6

RUNS = [(deck, corner, length, "stock") for deck in ZAPS for corner in COOL for length in LENGTHS]
RUNS += [(deck, corner, length, "bare") for deck in ZAPS for corner in CORNERS for length in LENGTHS]
RUNS += [("hbm_ps", corner, "0.18u", "stock") for corner in HOT]
RUNS += [(deck, "ss", "0.18u", "stock") for deck in ZAPS[1:]]
RUNS += [("leak", corner, length, "stock") for corner in CORNERS for length in LENGTHS]
RUNS += [("cap", corner, length, "stock") for corner in ("tt", "ss", "ff") for length in LENGTHS]
RUNS += [("signal", corner, length, "stock") for corner in ("tt", "ss", "ss_cold") for length in LENGTHS]

FIGURES = {
    "hbm_ps": ["end_time", "pad_peak", "pad_peak_time", "vdd_peak", "vdd_end", "vdd_at_pad_peak", "up_vsd",
               "padn_vds", "up_current", "up_channel", "up_channel_at_peak", "clamp_current",
               "clamp_current_at_peak", "rail_current", "source_peak"],
    "hbm_pd": ["end_time", "pad_peak", "pad_peak_time", "vss_peak", "clamp_vds", "up_current", "up_channel",
               "up_channel_at_peak", "clamp_current", "rail_current", "source_peak"],
    "hbm_nd": ["end_time", "pad_peak", "vss_peak", "rail_vds", "up_current", "clamp_current", "rail_current",
               "source_peak"],
    "hbm_ns": ["end_time", "pad_peak", "up_vds", "up_current", "clamp_current", "source_peak"],
    "leak": ["pad_0v_25c", "pad_0v_125c", "up_0v_25c", "up_0v_125c", "vdd_0v_25c", "vdd_0v_125c",
             "pad_1v32_25c", "pad_1v32_125c", "up_1v32_125c"],
    "cap": [],
    "signal": ["up_channel_high", "up_current_high", "clamp_channel_peak"],
}
CAP_POINTS = 13

GATE_LIMIT_V = 2.85
BV_LIMIT_V = 2.0
PAD_LIMIT_NA = 1000.0
VDD_LIMIT_UA = 10.0


def corner_deck(corner, length, variant):
    setting = CORNERS[corner]
    return "\n".join([
        f"* corner {corner}, gated PMOS L {length}, {variant} down diode",
        ".option method=gear" if corner in HOT and variant == "stock" else "",
        f".param up_length={length}",
        f".param vsupply={setting['vdd']}",
        *corner_libraries(setting),
        "",
    ])


def read_log(deck, code, text):
    """(figures, problems) of one run, with stalls and capacitance points checked."""
    values, problems = read_figures(text, code, FIGURES[deck], FAILURE_MARKS)
    if "end_time" in values and values["end_time"] < ZAP_TSTOP * 0.999:
        problems.append(f"stalled at {values['end_time'] * 1e9:.3g} ns of {ZAP_TSTOP * 1e9:g} ns")
    if deck == "cap":
        points = [(float(bias), float(pad), float(up)) for bias, pad, up in
                  re.findall(rf"^point ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text, re.MULTILINE)]
        biases = [bias for bias, _, _ in points]
        if len(points) != CAP_POINTS:
            problems.append(f"{len(points)} of {CAP_POINTS} capacitance points parsed")
        elif biases[0] != 0 or any(later <= earlier for earlier, later in zip(biases, biases[1:])):
            problems.append(f"the capacitance points are not a rising sweep from 0 V: {biases}")
        else:
            values["pad_cap_0v"] = points[0][1]
            values["up_cap_0v"] = points[0][2]
            values["pad_cap_max"] = max(pad for _, pad, _ in points)
            values["up_cap_max"] = max(up for _, _, up in points)
    return values, problems


def simulate(deck, corner, length, variant):
    folder = BUILD / f"{deck}_{corner}_l{length[2:-1]}_{variant}"
    start = time.monotonic()
    code, text = run_ngspice(folder, STUDY / f"{deck}.cir", {
        "pair.spice": NETLIST,
        "corner.inc": corner_deck(corner, length, variant),
        "down.inc": DOWN[variant],
    })

    values, problems = read_log(deck, code, text)
    took = time.monotonic() - start
    print(f"  done {deck} at {corner}, L {length}, {variant}, {took:.1f} s: "
          f"{'ok' if not problems else 'FAILED'}", flush=True)
    return deck, corner, length, variant, values, problems, folder


def row(name, unit, scale, results, deck, key, limit=None, variants=("stock",), corners=None):
    corners = corners or list(CORNERS)
    say(f"| {name} | " + " | ".join(corners) + " |")
    say("|---|" + "---|" * len(corners))
    for variant in variants:
        for length in LENGTHS:
            cells = []
            for corner in corners:
                if (deck, corner, length, variant) not in PLANNED:
                    cells.append("not run")
                    continue
                values = results.get((deck, corner, length, variant))
                if values is None or key not in values:
                    cells.append("FAILED")
                    continue
                value = values[key] * scale
                mark = " over" if limit is not None and value > limit else ""
                cells.append(f"{value:.4g}{mark}")
            label = f"L {length[:-1]} um" + (f", {variant}" if len(variants) > 1 else "")
            say(f"| {label}, {unit} | " + " | ".join(cells) + " |")
    say()


PLANNED = set(RUNS)
BOTH = ("stock", "bare")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/change_l018/run.py",
                                     description="Gated PMOS of bc_rx_pair at L 0.13 um and L 0.18 um")
    parser.parse_args(argv)
    if missing_tools():
        return 1

    # run every deck, longest first
    order = sorted(RUNS, key=lambda run: (run[0] not in ZAPS, run[1] not in HOT))
    print(f"running {len(order)} ngspice runs on {WORKERS} workers", flush=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda run: simulate(*run), order))
    print(f"all runs took {time.monotonic() - start:.0f} s", flush=True)
    results = {(deck, corner, length, variant): values
               for deck, corner, length, variant, values, problems, _ in outcomes if not problems}
    failures = [(deck, corner, length, variant, problems, folder)
                for deck, corner, length, variant, _, problems, folder in outcomes if problems]

    say("# Gated PMOS at L 0.13 um and L 0.18 um, bc_rx_pair schematic")
    say()
    say("Schematic netlists with the kit's models and no wiring, so every margin is optimistic.")
    say("Snapback is not modelled, so devices conduct only by forward bias and by channel current.")
    say("Sizing as the second review study (its pair netlist), gated PMOS 12 x W 10 um.")
    say("HBM source 100 pF at 500 V, 2.5 uH and 1.5 kOhm, run for 2 us in 20000 steps.")
    say("Stock zap runs carry the 2 x 2 um dantenna on each pad. Bare runs leave it out, because")
    say("the stock model stalls the PS, PD and ND zaps at 125 C even with the gear method (see")
    say("Failed runs). Its forward model carries under 1 mA, so the cool corners, which run both,")
    say("show what leaving it out changes. At 125 C the stock model runs at L 0.18 um only.")
    say("A figure marked over is past the bound named above its table.")
    say()

    # report the zaps
    say("## PS zap, VDD on 100 pF to VSS")
    say(f"Bound: receiver gate {GATE_LIMIT_V} V.")
    row("PADP peak", "V", 1, results, "hbm_ps", "pad_peak", GATE_LIMIT_V, BOTH)
    say(f"Bound: BVDSSN013 {BV_LIMIT_V} V. The local clamp's drain-source voltage is the PADP peak.")
    row("VDD peak", "V", 1, results, "hbm_ps", "vdd_peak", BV_LIMIT_V, BOTH)
    row("PADN PMOS drain-source peak", "V", 1, results, "hbm_ps", "padn_vds", BV_LIMIT_V, BOTH)
    row("VDD at 2 us", "V", 1, results, "hbm_ps", "vdd_end", None, BOTH)
    row("VDD at the PADP peak", "V", 1, results, "hbm_ps", "vdd_at_pad_peak", None, BOTH)
    row("PADP PMOS source-drain peak", "V", 1, results, "hbm_ps", "up_vsd", None, BOTH)
    row("PADP PMOS current peak", "mA", 1e3, results, "hbm_ps", "up_current", None, BOTH)
    row("PADP PMOS channel current at the PADP peak", "mA", 1e3, results, "hbm_ps", "up_channel_at_peak",
        None, BOTH)
    row("local clamp current at the PADP peak", "mA", 1e3, results, "hbm_ps", "clamp_current_at_peak",
        None, BOTH)
    row("rail clamp current peak", "mA", 1e3, results, "hbm_ps", "rail_current", None, BOTH)
    row("source current peak", "A", 1, results, "hbm_ps", "source_peak", None, BOTH)

    say("## PD zap, VDD grounded, VSS on 100 pF to VDD")
    say(f"Bound: receiver gate {GATE_LIMIT_V} V, local clamp {BV_LIMIT_V} V.")
    row("PADP peak", "V", 1, results, "hbm_pd", "pad_peak", GATE_LIMIT_V, BOTH)
    row("local clamp drain-source peak", "V", 1, results, "hbm_pd", "clamp_vds", BV_LIMIT_V, BOTH)
    row("PADP peak time", "ns", 1e9, results, "hbm_pd", "pad_peak_time", None, BOTH)
    row("VSS excursion", "V", 1, results, "hbm_pd", "vss_peak", None, BOTH)
    row("PADP PMOS current peak", "mA", 1e3, results, "hbm_pd", "up_current", None, BOTH)
    row("PADP PMOS channel current at the PADP peak", "mA", 1e3, results, "hbm_pd", "up_channel_at_peak",
        None, BOTH)
    row("local clamp current peak", "mA", 1e3, results, "hbm_pd", "clamp_current", None, BOTH)
    row("source current peak", "A", 1, results, "hbm_pd", "source_peak", None, BOTH)

    say("## ND zap, VDD grounded, VSS on 100 pF to VDD")
    say(f"Bound: receiver gate {GATE_LIMIT_V} V (magnitude), rail clamp {BV_LIMIT_V} V.")
    say("The PADP PMOS's drain-source voltage is the PADP peak, and PADP less VSS is the difference")
    say("of the first and third tables.")
    row("PADP peak below VDD", "V", 1, results, "hbm_nd", "pad_peak", GATE_LIMIT_V, BOTH)
    row("rail clamp drain-source peak", "V", 1, results, "hbm_nd", "rail_vds", BV_LIMIT_V, BOTH)
    row("VSS excursion", "V", 1, results, "hbm_nd", "vss_peak", None, BOTH)
    row("PADP PMOS current peak", "mA", 1e3, results, "hbm_nd", "up_current", None, BOTH)
    row("local clamp current peak", "mA", 1e3, results, "hbm_nd", "clamp_current", None, BOTH)
    row("rail clamp current peak", "mA", 1e3, results, "hbm_nd", "rail_current", None, BOTH)

    say("## NS zap, VDD on 100 pF to VSS")
    say(f"Bound: receiver gate {GATE_LIMIT_V} V (magnitude).")
    row("PADP peak below VSS", "V", 1, results, "hbm_ns", "pad_peak", GATE_LIMIT_V, BOTH)
    row("PADP PMOS drain-source peak", "V", 1, results, "hbm_ns", "up_vds", None, BOTH)
    row("PADP PMOS current peak", "mA", 1e3, results, "hbm_ns", "up_current", None, BOTH)
    row("local clamp current peak", "mA", 1e3, results, "hbm_ns", "clamp_current", None, BOTH)

    # report leakage
    say("## Leakage at VDD 1.32 V")
    say(f"Bounds: pad {PAD_LIMIT_NA:g} nA, VDD {VDD_LIMIT_UA:g} uA with both pads low.")
    row("PADP at 0 V, 25 C", "nA", 1e9, results, "leak", "pad_0v_25c", PAD_LIMIT_NA)
    row("PADP at 0 V, 125 C", "nA", 1e9, results, "leak", "pad_0v_125c", PAD_LIMIT_NA)
    row("PADP at 1.32 V, 25 C", "nA", 1e9, results, "leak", "pad_1v32_25c", PAD_LIMIT_NA)
    row("PADP at 1.32 V, 125 C", "nA", 1e9, results, "leak", "pad_1v32_125c", PAD_LIMIT_NA)
    row("PMOS per um, PAD 0 V, 125 C", "nA/um", 1e9 / UP_WIDTH_UM, results, "leak", "up_0v_125c")
    row("VDD, pads at 0 V, 25 C", "uA", 1e6, results, "leak", "vdd_0v_25c", VDD_LIMIT_UA)
    row("VDD, pads at 0 V, 125 C", "uA", 1e6, results, "leak", "vdd_0v_125c", VDD_LIMIT_UA)

    # report capacitance
    say("## Pad capacitance, 10 MHz admittance, PAD 0 to 1.32 V, VDD on the corner supply")
    say("One pad's PMOS, local clamp and dantenna, with no metal.")
    corners = ["tt", "ss", "ff"]
    row("PADP at 0 V", "fF", 1e15, results, "cap", "pad_cap_0v", corners=corners)
    row("PADP largest", "fF", 1e15, results, "cap", "pad_cap_max", corners=corners)
    row("PMOS at 0 V", "fF", 1e15, results, "cap", "up_cap_0v", corners=corners)
    row("PMOS largest", "fF", 1e15, results, "cap", "up_cap_max", corners=corners)

    # report the receiver edge
    say("## Receiver edge, PADP 0.6 to 1.2 V in 20 ps, VDD on the corner supply")
    corners = ["tt", "ss", "ss_cold"]
    row("PMOS channel current, PADP at 1.2 V", "nA", 1e9, results, "signal", "up_channel_high",
        corners=corners)
    row("PMOS terminal current, PADP at 1.2 V", "nA", 1e9, results, "signal", "up_current_high",
        corners=corners)
    row("local clamp channel current peak", "uA", 1e6, results, "signal", "clamp_channel_peak", 100,
        corners=corners)

    # check the source
    say("## Source check")
    off = [f"{deck} {corner} L {length} {variant}"
           for (deck, corner, length, variant), values in sorted(results.items())
           if "source_peak" in values and abs(values["source_peak"] / SHORT_NOMINAL_A - 1) > 0.1]
    say(f"source peaks off 0.333 A by more than 10 %: {', '.join(off) or 'none'}")
    say()

    say("## Failed runs")
    for deck, corner, length, variant, problems, folder in failures:
        say(f"{deck} at {corner}, L {length}, {variant} FAILED ({'; '.join(problems)}), "
            f"log in {folder.relative_to(STUDY.parents[1])}")
    if not failures:
        say("none")

    RESULTS.write_text("Generated by study/change_l018/run.py, do not edit.\n\n" + "\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
