#!/usr/bin/env python3
# Second review study runner

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ngspice_common import (CORNERS, KIT, NUMBER, SHORT_NOMINAL_A, UP_WIDTH_UM, corner_libraries, lines,  # noqa: E402
                            missing_tools, read_figures, run_ngspice, say)

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
BUILD = ROOT / "build" / "study" / "review2"
RESULTS = STUDY / "results.txt"
WORKERS = 3
RING_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"


# gate length of the gated PMOS as planned, and as the finger cells now draw it
PLAN_LENGTH = "0.13u"
FIXED_LENGTH = "0.18u"

RUNS = [("hbm_ps", corner, PLAN_LENGTH) for corner in ("tt", "ss_cold")]
RUNS += [("leak", corner, PLAN_LENGTH) for corner in CORNERS]
RUNS += [("ramp", corner, PLAN_LENGTH) for corner in ("tt", "ff_hot")]
RUNS += [("hbm_ps", corner, FIXED_LENGTH) for corner in ("tt", "ss_cold")]
RUNS += [("leak", "ff_hot", FIXED_LENGTH), ("ramp", "ff_hot", FIXED_LENGTH)]

FIGURES = {
    "hbm_ps": ["end_time", "pad_peak", "padn_peak", "vdd_peak", "vdd_peak_time", "vdd_at_pad_peak", "vdd_end",
               "trig_peak", "up_p_vds", "up_n_vds", "clamp_p_current", "up_p_current",
               "rail_current", "short_peak", "short_rise"],
    "leak": ["pad_0v_25c", "pad_0v_125c", "up_0v_25c", "up_0v_125c", "vdd_0v_25c", "vdd_0v_125c",
             "pad_1v32_25c", "pad_1v32_125c", "clamp_1v32_25c", "clamp_1v32_125c",
             "diode_1v32_25c", "diode_1v32_125c"],
    "ramp": ["end_time", "rail_peak", "local_peak", "total_peak", "trig_peak", "pad_lag"],
}

FAILURE_MARKS = ["Timestep too small", "simulation(s) aborted", "no such vector", "failed!",
                 "fatal error", "Error:", "could not", "not found"]


BV_LIMIT = 2.0
PAD_LIMIT_NA = 1000.0
VDD_LIMIT_UA = 10.0
RAMP_LIMIT_UA = 100.0

# typical trigger of the architecture: rppd 162.5 kOhm, cap_cmim 4.0 pF, 1.32 V in 10 us
TRIGGER_RC_S = 162.5e3 * 4.0e-12
RAMP_SLOPE_V_PER_S = 1.32 / 10e-6
HAND_TOLERANCE = 0.2


def figure(name, value, unit=""):
    say(f"{name} = {value:.4g} {unit}".rstrip())


def corner_deck(corner, length):
    setting = CORNERS[corner]
    return "\n".join([
        f"* corner {corner}",
        f".param up_length={length}",
        *corner_libraries(setting),
        "",
    ])


# transient length of each deck, to tell a finished run from one stopped by its point limit
TSTOP = {"hbm_ps": 2e-6, "ramp": 12e-6}


def read_log(deck, code, text):
    """(figures, problems) of one ngspice run; any problem fails the run."""
    values, problems = read_figures(text, code, FIGURES[deck], FAILURE_MARKS)
    if deck in TSTOP and "end_time" in values and values["end_time"] < TSTOP[deck] * 0.999:
        problems.append(f"stalled at {values['end_time'] * 1e9:.3g} ns of {TSTOP[deck] * 1e9:g} ns")
    return values, problems


def case1_state(peaks):
    """Held where the local clamp's drain passes BVDSS at every corner run."""
    over = [peak for peak in peaks if peak > BV_LIMIT]
    return "held" if over and len(over) == len(peaks) else "partly" if over else "wrong"


def worst_pmos_leak(results, corners):
    """Largest gated PMOS leakage with its pad low, in nA per um, over corners and temperatures."""
    return max(results[("leak", corner)][f"up_0v_{temp}"] * 1e9 / UP_WIDTH_UM
               for corner in corners for temp in ("25c", "125c"))


def case3_state(worst_per_um):
    return "held" if worst_per_um > PAD_LIMIT_NA / UP_WIDTH_UM else "wrong"


def case4_state(rail, total):
    added = total / rail - 1
    over = total * 1e6 > RAMP_LIMIT_UA
    return "held" if added > 0.1 and over else "partly" if added > 0.1 or over else "wrong"


def simulate(deck, corner, length):
    folder = BUILD / (f"{deck}_{corner}" + ("" if length == PLAN_LENGTH else "_fixed"))
    code, text = run_ngspice(folder, STUDY / f"{deck}.cir", {
        "pair.spice": STUDY / "pair.spice",
        "corner.inc": corner_deck(corner, length),
    })

    values, problems = read_log(deck, code, text)
    print(f"  done {deck} at {corner}, L {length}: {'ok' if not problems else 'FAILED'}", flush=True)
    return deck, corner, length, values, problems, folder


def read_macro(path, macro):
    text = path.read_text()
    match = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        return None
    body = match.group(1)
    size = re.search(rf"SIZE ({NUMBER}) BY ({NUMBER})", body)
    shapes = []
    pins = []
    owner = None
    layer = None
    for raw in body.splitlines():
        line = raw.strip()
        if line.startswith("PIN "):
            owner = line.split()[1]
            pins.append(owner)
        elif line == "OBS":
            owner = "OBS"
        elif line.startswith("END ") and owner not in (None, "OBS") and line.split()[1] == owner:
            owner = None
        elif line.startswith("LAYER "):
            layer = line.split()[1]
        elif line.startswith("RECT ") and owner:
            x0, y0, x1, y1 = (float(value) for value in re.findall(NUMBER, line)[:4])
            shapes.append((owner, layer, x0, y0, x1, y1))
    return float(size.group(1)), float(size.group(2)), pins, shapes


def report_lef():
    say("## Case 2: pad ring rails in the sg13g2_io LEF")
    say("No simulation. Every PIN and OBS shape of the analog pad and of one filler, with its y range.")
    main_lef = Path(os.environ["PDK_ROOT"]) / KIT / RING_LEF
    supplies = ["iovdd", "iovss", "vdd", "vss"]
    carried = {}
    for macro in ("sg13g2_IOPadAnalog", "sg13g2_Filler200"):
        parsed = read_macro(main_lef, macro)
        if parsed is None:
            say(f"lef.{macro} = missing")
            return False, None
        width, height, pins, shapes = parsed
        say(f"lef.{macro}.size = {width:g} x {height:g} um")
        for owner in pins + ["OBS"]:
            layers = {}
            for shape_owner, layer, x0, y0, x1, y1 in shapes:
                if shape_owner == owner:
                    layers.setdefault(layer, []).append((x0, y0, x1, y1))
            for layer, rectangles in layers.items():
                spans = " ".join(f"y {y0:g}-{y1:g} (x {x0:g}-{x1:g})"
                                 for x0, y0, x1, y1 in sorted(rectangles, key=lambda r: r[1]))
                say(f"lef.{macro}.{owner}.{layer} = {spans} um")
        for supply in supplies:
            if not any(owner == supply for owner, *_ in shapes):
                say(f"lef.{macro}.{supply} = no shapes read")
                return False, None
            full = sorted({layer for owner, layer, x0, _, x1, _ in shapes
                           if owner == supply and x0 <= 0.0 and x1 >= width})
            carried[(macro, supply)] = full
            say(f"lef.{macro}.{supply}.edge_to_edge_layers = {len(full)} ({' '.join(full) or 'none'})")

    # compare the no-tracks view
    other = main_lef.with_name("sg13g2_io_notracks.lef")
    if other.exists():
        parsed = read_macro(other, "sg13g2_IOPadAnalog")
        if parsed:
            count = sum(1 for owner, *_ in parsed[3] if owner in supplies)
            say(f"lef.notracks.sg13g2_IOPadAnalog.supply_shapes = {count} (pins declared without ports)")

    by_abutment = all(carried[(macro, supply)] for macro in ("sg13g2_IOPadAnalog", "sg13g2_Filler200")
                      for supply in supplies)
    return True, by_abutment


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/review2/run.py",
                                     description="Second review study of bc_rx_pair, cases 1 to 4")
    parser.parse_args(argv)
    if missing_tools([RING_LEF]):
        return 1

    # run every deck
    print(f"running {len(RUNS)} ngspice runs on {WORKERS} workers", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda run: simulate(*run), RUNS))
    results = {(deck, corner): values for deck, corner, length, values, _, _ in outcomes if length == PLAN_LENGTH}
    fixed = {(deck, corner): values for deck, corner, length, values, _, _ in outcomes if length == FIXED_LENGTH}
    failures = [(f"{deck} L {length}", corner, problems, folder)
                for deck, corner, length, _, problems, folder in outcomes if problems]
    failed = {(deck, corner) for deck, corner, length, _, problems, _ in outcomes if problems and length == PLAN_LENGTH}
    failed_fix = [(deck, corner) for deck, corner, length, _, problems, _ in outcomes if problems and length == FIXED_LENGTH]

    def usable(deck, corners):
        return all((deck, corner) not in failed for corner in corners)

    say("# Second review study, bc_rx_pair schematic")
    say()
    say("Schematic netlists with the kit's models, no wiring, so every margin is optimistic.")
    say("The dantenna model is fitted for reverse bias only, and snapback is not modelled,")
    say("so devices conduct only by forward bias and by channel current.")
    say("Sizing: rail clamp sg13_lv_nmos W 500 um L 0.13 um ng 50, cap_cmim 51.6 x 51.6 um,")
    say("rppd 0.5 x 319.7 um, local clamp sg13_lv_nmos W 50 um L 0.13 um ng 5,")
    say("gated sg13_lv_pmos 12 fingers of W 10 um L 0.13 um as planned, dantenna 2 x 2 um on each pad.")
    say()
    verdicts = []

    # report the PS zap
    say("## Case 1: drain-source voltage during a 500 V PS zap on PADP")
    say("Source: 100 pF at 500 V, 2.5 uH, 1.5 kOhm. VDD unpowered with 100 pF to VSS, PADN open.")
    corners = ["tt", "ss_cold"]
    if usable("hbm_ps", corners):
        over = []
        for corner in corners:
            values = results[("hbm_ps", corner)]
            prefix = f"hbm_ps.{corner}"
            figure(f"{prefix}.short_peak", values["short_peak"], "A")
            figure(f"{prefix}.short_rise_10_90", values["short_rise"] * 1e9, "ns")
            figure(f"{prefix}.padp_peak", values["pad_peak"], "V")
            figure(f"{prefix}.vdd_peak", values["vdd_peak"], "V")
            figure(f"{prefix}.vdd_peak_time", values["vdd_peak_time"] * 1e9, "ns")
            figure(f"{prefix}.vdd_at_padp_peak", values["vdd_at_pad_peak"], "V")
            figure(f"{prefix}.vdd_at_2us", values["vdd_end"], "V")
            figure(f"{prefix}.trig_peak", values["trig_peak"], "V")
            figure(f"{prefix}.local_clamp_p_current_peak", values["clamp_p_current"] * 1e3, "mA")
            figure(f"{prefix}.pmos_p_current_peak", values["up_p_current"] * 1e3, "mA")
            figure(f"{prefix}.rail_clamp_current_peak", values["rail_current"] * 1e3, "mA")
            drain_source = {
                "local_clamp_p": values["pad_peak"],
                "local_clamp_n": values["padn_peak"],
                "rail_clamp": values["vdd_peak"],
                "pmos_p": values["up_p_vds"],
                "pmos_n": values["up_n_vds"],
            }
            for device, voltage in drain_source.items():
                mark = "over" if voltage > BV_LIMIT else "under"
                say(f"{prefix}.{device}.vds_peak = {voltage:.4g} V ({mark} {BV_LIMIT} V)")
                if voltage > BV_LIMIT:
                    over.append(f"{device} at {corner}")
            if abs(values["short_peak"] / SHORT_NOMINAL_A - 1) > 0.1:
                say(f"{prefix}.source = short-circuit peak off 0.333 A by more than 10 %")
        state = case1_state([results[("hbm_ps", corner)]["pad_peak"] for corner in corners])
        verdicts.append(f"case 1: {state}, over {BV_LIMIT} V: {', '.join(over) or 'none'}")
    else:
        verdicts.append("case 1: FAILED, a run did not complete")
    say()

    # report the pad ring rails
    read, by_abutment = report_lef()
    if not read:
        verdicts.append("case 2: FAILED, LEF macro missing")
    elif by_abutment:
        verdicts.append("case 2: held, iovdd, iovss, vdd and vss run edge to edge and pass by abutment, "
                        "and the macro's planned ports carry none of iovdd and iovss")
    else:
        verdicts.append("case 2: wrong, some ring supply does not run edge to edge")
    say()

    # report leakage
    say("## Case 3: leakage at VDD 1.32 V")
    say("PADP and PADN forced together, TRIG held by the rppd, figures for PADP.")
    leak_corners = list(CORNERS)
    leak_ok = usable("leak", leak_corners)
    over_pad = []
    over_vdd = []
    for corner in leak_corners:
        if ("leak", corner) in failed:
            continue
        values = results[("leak", corner)]
        prefix = f"leak.{corner}"
        for temp in ("25c", "125c"):
            up_per_um = values[f"up_0v_{temp}"] * 1e9 / UP_WIDTH_UM
            figure(f"{prefix}.pad_0v_{temp}", values[f"pad_0v_{temp}"] * 1e9, "nA")
            figure(f"{prefix}.pmos_0v_{temp}", up_per_um, "nA/um")
            figure(f"{prefix}.pad_1v32_{temp}", values[f"pad_1v32_{temp}"] * 1e9, "nA")
            figure(f"{prefix}.local_clamp_1v32_{temp}", values[f"clamp_1v32_{temp}"] * 1e9, "nA")
            figure(f"{prefix}.dantenna_1v32_{temp}", values[f"diode_1v32_{temp}"] * 1e9, "nA")
            figure(f"{prefix}.vdd_pads_0v_{temp}", values[f"vdd_0v_{temp}"] * 1e6, "uA")
            for state in ("0v", "1v32"):
                if values[f"pad_{state}_{temp}"] * 1e9 > PAD_LIMIT_NA:
                    over_pad.append(f"{corner} {temp} PAD {state}")
            if values[f"vdd_0v_{temp}"] * 1e6 > VDD_LIMIT_UA:
                over_vdd.append(f"{corner} {temp}")
    if leak_ok:
        worst_up = worst_pmos_leak(results, leak_corners)
        state = case3_state(worst_up)
        verdicts.append(f"case 3: {state}, worst PMOS {worst_up:.3g} nA/um; pad over 1 uA: "
                        f"{', '.join(over_pad) or 'none'}; VDD over 10 uA: {', '.join(over_vdd) or 'none'}")
    else:
        verdicts.append("case 3: FAILED, a run did not complete")
    say()

    # report the supply ramp
    say("## Case 4: clamp channel current on a 0 to 1.32 V VDD ramp in 10 us")
    say("Each pad is pulled up to VDD by its gated PMOS and 1 kOhm. The dantennas are left out")
    say("of this bench, and case 3 gives their reverse leakage at 1.32 V.")
    ramp_corners = ["tt", "ff_hot"]
    if usable("ramp", ramp_corners):
        for corner in ramp_corners:
            values = results[("ramp", corner)]
            prefix = f"ramp.{corner}"
            figure(f"{prefix}.rail_clamp_peak", values["rail_peak"] * 1e6, "uA")
            figure(f"{prefix}.local_clamp_peak", values["local_peak"] * 1e6, "uA")
            figure(f"{prefix}.all_clamps_peak", values["total_peak"] * 1e6, "uA")
            figure(f"{prefix}.trig_peak", values["trig_peak"] * 1e3, "mV")
            figure(f"{prefix}.pad_lag_peak", values["pad_lag"] * 1e3, "mV")

        # compare the typical trigger with slope times RC
        hand = RAMP_SLOPE_V_PER_S * TRIGGER_RC_S
        simulated = results[("ramp", "tt")]["trig_peak"]
        figure("ramp.tt.trig_hand", hand * 1e3, "mV")
        if abs(simulated / hand - 1) > HAND_TOLERANCE:
            say(f"ramp.tt.trig_check = FAILED, {simulated * 1e3:.4g} mV is not within "
                f"{HAND_TOLERANCE:.0%} of slope times RC")
            failures.append(("ramp hand check", "tt", ["trigger off the hand figure"], BUILD))
        else:
            say(f"ramp.tt.trig_check = within {HAND_TOLERANCE:.0%} of slope times RC")
        hot = results[("ramp", "ff_hot")]
        added = hot["total_peak"] / hot["rail_peak"] - 1
        state = case4_state(hot["rail_peak"], hot["total_peak"])
        verdicts.append(f"case 4: {state}, at ff_hot the local clamps add {added * 100:.0f} % and the sum is "
                        f"{hot['total_peak'] * 1e6:.1f} uA against {RAMP_LIMIT_UA:g} uA "
                        f"(claimed 85 and 102 uA)")
    else:
        verdicts.append("case 4: FAILED, a run did not complete")
    say()

    # report the longer PMOS channel of the finger cells
    say(f"## Case 3 fix: gated PMOS at L {FIXED_LENGTH[:-1]} um")
    say("The same decks with the finger cells' gate length, where the PMOS conducts in a PS zap")
    say("and leaks with the pad low.")
    if not failed_fix:
        for corner in ("tt", "ss_cold"):
            values = fixed[("hbm_ps", corner)]
            prefix = f"fixed.hbm_ps.{corner}"
            figure(f"{prefix}.padp_peak", values["pad_peak"], "V")
            figure(f"{prefix}.vdd_peak", values["vdd_peak"], "V")
            figure(f"{prefix}.pmos_p_current_peak", values["up_p_current"] * 1e3, "mA")
            figure(f"{prefix}.local_clamp_p_current_peak", values["clamp_p_current"] * 1e3, "mA")
        values = fixed[("leak", "ff_hot")]
        figure("fixed.leak.ff_hot.pmos_0v_125c", values["up_0v_125c"] * 1e9 / UP_WIDTH_UM, "nA/um")
        figure("fixed.leak.ff_hot.pad_0v_125c", values["pad_0v_125c"] * 1e9, "nA")
        figure("fixed.leak.ff_hot.vdd_pads_0v_125c", values["vdd_0v_125c"] * 1e6, "uA")
        figure("fixed.ramp.ff_hot.all_clamps_peak", fixed[("ramp", "ff_hot")]["total_peak"] * 1e6, "uA")
    else:
        say("fixed = FAILED, a run did not complete")
    say()

    # print the verdicts
    say("## Verdicts")
    for verdict in verdicts:
        say(verdict)
    for deck, corner, problems, folder in failures:
        say(f"run {deck} at {corner} FAILED ({'; '.join(problems)}), log in {folder.relative_to(ROOT)}")

    RESULTS.write_text("Generated by study/review2/run.py, do not edit.\n\n" + "\n".join(lines) + "\n")
    return 1 if failures or not read else 0


if __name__ == "__main__":
    sys.exit(main())
