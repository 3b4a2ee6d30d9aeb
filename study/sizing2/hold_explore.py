#!/usr/bin/env python3
# Hold stage exploration

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY.parent))
sys.path.insert(0, str(STUDY))
import hold  # noqa: E402
from ngspice_common import CORNERS, corner_libraries, missing_tools, read_figures, run_ngspice  # noqa: E402

ROOT = STUDY.parents[1]
BUILD = ROOT / "build" / "study" / "sizing2_hold"
ZAP_DECK = STUDY.parent / "sizing" / "hbm_ps.cir"
WORKERS = 3

# drawn sizing with the kit's own junction geometry and 1 mOhm in every port
DRAWN = {"local_w": "50u", "local_ng": 5, "vdp_w": "30u", "vdp_ng": 3,
         "up_w": "120u", "up_l": "0.18u", "up_ng": 24, "rail_w": "500u", "rail_ng": 50,
         "cap_side": "51.6u", "res_l": "319.7u",
         "r_pad": 0.2219, "r_vdd": 0.2984, "r_vss": 0.2984, "r_rail": 0.04, "r_route": 24.61, "c_route": "14.51f"}
for device in ("local", "vdp", "up", "rail"):
    DRAWN.update({f"{device}_{junction}": 0 for junction in ("ad", "pd", "as", "ps")})
    DRAWN.update({f"r_{device}_{port}": 1e-3 for port in ("drain", "source", "bulk")})

THRESHOLD_V = {"n": 0.43, "p": 0.41}
BVDSS_V = {"n": 2.0, "p": 2.2}
ZAP_STOP = 2e-6
RAMP_VOLTS = 1.32
LATCH_VOLTS = (1.32, 1.45)
RAMP_TIMES = (10e-6, 1e-6)


def macro_devices(name):
    """Every MOS of the macro and its hold stage, as (name, type, drain, gate, source, bulk)."""
    found = []
    for pad in ("xpadp", "xpadn"):
        node = f"xmacro.{pad}"
        found.append((f"{node}.xclamp", "n", f"{node}.clamp_drain", "trig", f"{node}.local_s", f"{node}.local_b"))
        found.append((f"{node}.xvdp", "n", f"{node}.vdp_drain", "trig", f"{node}.vdp_s", f"{node}.vdp_b"))
        found.append((f"{node}.xup", "p", f"{node}.up_drain", "trigb", f"{node}.up_s", f"{node}.up_b"))
    rail = hold.RAIL
    found.append((f"{rail}.xclamp", "n", f"{rail}.drain", "trig", f"{rail}.rail_s", f"{rail}.rail_b"))
    found.append((f"{rail}.xinvp", "p", "trigb", "trig", f"{rail}.vdd_dev", f"{rail}.vdd_dev"))
    found.append((f"{rail}.xinvn", "n", "trigb", "trig", f"{rail}.vss_dev", f"{rail}.vss_dev"))
    return found + hold.hold_devices(name)


def label(device):
    return device.replace(".", "_")


def stress_control(name):
    """Off drain-source voltage of every MOS, and the first time TRIG is low again after 50 ns."""
    parts = [".control"]
    for device, kind, drain, gate, source, _ in macro_devices(name):
        tag = label(device)
        d, g, s = (f"v({node})" for node in (drain, gate, source))
        parts.append(f"let {tag}_vds = abs({d} - {s})")
        if kind == "n":
            parts.append(f"let {tag}_drive = {g} - ({d} + {s} - {tag}_vds) / 2")
        else:
            parts.append(f"let {tag}_drive = ({d} + {s} + {tag}_vds) / 2 - {g}")
        parts.append(f"let {tag}_off = vecmax({tag}_vds * ({tag}_drive lt {THRESHOLD_V[kind]}))")
        parts.append(f'echo "figure {tag}_off $&{tag}_off"')
    parts += ["let late = (v(trig) lt 0.43) * (time gt 50n)",
              "let trig_release = vecmin(time * late + (1 - late))",
              'echo "figure trig_release $&trig_release"',
              "let padp_late = v(padp)[length(time) - 1]",
              'echo "figure padp_late $&padp_late"', ".endc"]
    return "\n".join(parts) + "\n"


def clamps_control():
    """Summed channel current of the clamps on TRIG."""
    channels = ["@n.xmacro.xrail.xclamp.nsg13_lv_nmos[ids]"]
    channels += [f"@n.xmacro.{pad}.{device}.nsg13_lv_nmos[ids]" for pad in ("xpadp", "xpadn")
                 for device in ("xclamp", "xvdp")]
    total = " + ".join(f"abs({channel})" for channel in channels)
    return (".control\n"
            f"let clamps = {total}\n"
            "let clamps_peak = vecmax(clamps)\n"
            'echo "figure clamps_peak $&clamps_peak"\n'
            ".endc\n"), ".control\nsave all " + " ".join(channels) + "\n.endc\n"


def corner_text(corner):
    setting = CORNERS[corner]
    return "\n".join([f"* corner {corner}", f".param vsupply={setting['vdd']}", *corner_libraries(setting), ""])


def candidate_text(name):
    values = dict(DRAWN, **hold.hold_params(name))
    return f"* drawn sizing, hold stage {name}\n" + "".join(f".param {key}={value}\n" for key, value in values.items())


def run_files(name, corner):
    clamps, saves = clamps_control()
    return {"corner.inc": corner_text(corner), "candidate.inc": candidate_text(name),
            "macro.spice": STUDY / "macro.spice", "down.inc": ".subckt down_diode anode cathode\n.ends down_diode\n",
            "stripes.inc": "", "pad_junctions.inc": "", "rail_junctions.inc": "", "hold.inc": hold.hold_text(name),
            "saves.ctl": saves, "clamps.ctl": clamps}


def simulate(run):
    deck, name, corner, setting = run
    tag = f"{deck}_{name}_{corner}_{setting:g}"
    files = run_files(name, corner)
    start = time.monotonic()
    if deck == "hbm_ps":
        files.update({"decouple.inc": ".param c_decouple=100p\n", "stress.ctl": stress_control(name),
                      "options.ctl": ".control\noption method=gear\nlet zap_steps = 20000\nlet zap_limit = 40000\n"
                                     ".endc\n", "saves.ctl": ""})
        code, text = run_ngspice(BUILD / tag, ZAP_DECK, files)
        wanted = ["end_time", "protected_peak", "trig_release", "padp_late"]
        wanted += [f"{label(device)}_off" for device, *_ in macro_devices(name)]
        values, problems = read_figures(text, code, wanted, hold.FAILURE_MARKS)
        if values.get("end_time", 0) < ZAP_STOP * 0.999:
            problems.append("stalled")
    elif deck == "latch":
        files["latch.inc"] = hold.latch_settings(setting)
        code, text = run_ngspice(BUILD / tag, STUDY / "latch.cir", files)
        values, problems = hold.read_log("latch", code, text, hold.LATCH_STOP_S)
    else:
        files["hold_ramp.inc"] = hold.ramp_settings(RAMP_VOLTS, setting)
        code, text = run_ngspice(BUILD / tag, STUDY / "hold_ramp.cir", files)
        values, problems = hold.read_log("hold_ramp", code, text, setting + hold.AFTER_RAMP_S)
        if "clamps_peak" not in values:
            problems.append("figure clamps_peak missing")
    print(f"  done {tag}, {time.monotonic() - start:.1f} s: {'ok' if not problems else 'FAILED ' + '; '.join(problems)}",
          flush=True)
    return run, values, problems


def off_ratio(name, values):
    """(largest off ratio, its device, the local clamp's off ratio) of one zap."""
    ratios = [(values[f"{label(device)}_off"] / BVDSS_V[kind], device) for device, kind, *_ in macro_devices(name)]
    local = max(values[f"{label(f'xmacro.{pad}.xclamp')}_off"] for pad in ("xpadp", "xpadn")) / BVDSS_V["n"]
    return (*max(ratios), local)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Explore the trigger's hold stages on the drawn sizing")
    parser.add_argument("--holds", nargs="*", default=list(hold.HOLDS))
    parser.add_argument("--decks", nargs="*", default=["hbm_ps", "latch", "hold_ramp"])
    arguments = parser.parse_args(argv)
    if missing_tools():
        return 1

    # plan the runs, the zaps first because they take longest
    runs = []
    for name in arguments.holds:
        hold.hold(name)
        if "hbm_ps" in arguments.decks:
            runs += [("hbm_ps", name, corner, 0) for corner in ("ss_cold", "ss")]
        if "latch" in arguments.decks:
            runs += [("latch", name, corner, volts) for corner in CORNERS for volts in LATCH_VOLTS]
        if "hold_ramp" in arguments.decks:
            runs += [("hold_ramp", name, corner, ramp) for corner in CORNERS for ramp in RAMP_TIMES]
    print(f"running {len(runs)} ngspice runs on {WORKERS} workers", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(simulate, runs))
    results = {run: values for run, values, problems in outcomes if not problems}

    # report each deck
    print("\nPS zap: protected peak, largest off ratio and its device, local clamp's off ratio, TRIG low again")
    for run, values in results.items():
        if run[0] == "hbm_ps":
            ratio, device, local = off_ratio(run[1], values)
            print(f"{run[1]:18} {run[2]:8} {values['protected_peak']:.4g} V  {ratio:.4f} {device:28} {local:.4f}  "
                  f"{values['trig_release'] * 1e9:.0f} ns  PADP at 2 us {values['padp_late']:.3f} V")
    print("\nlatch: TRIG at 20 us, supply at 20 us, release time, verdict")
    for run, values in results.items():
        if run[0] == "latch":
            verdict = hold.latched(values) or "released"
            print(f"{run[1]:18} {run[2]:8} {run[3]:.2f} V  {values['trig_end']:.4g} V  "
                  f"{values['supply_end'] * 1e6:.4g} uA  {values['release_time'] * 1e9:.4g} ns  {verdict}")
    print("\nramp to 1.32 V: supply and TRIG 5 us after it, clamps' channel peak during it")
    for run, values in results.items():
        if run[0] == "hold_ramp":
            print(f"{run[1]:18} {run[2]:8} {run[3] * 1e6:g} us  {values['supply_after'] * 1e6:.4g} uA  "
                  f"{values['trig_after']:.4g} V  {values['clamps_peak'] * 1e6:.4g} uA")
    failures = [(run, problems) for run, _, problems in outcomes if problems]
    print("\nfailed runs:" if failures else "\nno failed runs")
    for run, problems in failures:
        print(f"- {run}: {'; '.join(problems)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
