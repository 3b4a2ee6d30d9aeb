#!/usr/bin/env python3
# Trigger bench figures

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "sizing"))
sys.path.insert(0, str(ROOT / "bench"))
from bench_figures import BenchError, positive, read_figures  # noqa: E402
from cmim_hand import hand_parts  # noqa: E402
from kit_files import corner_value, models_folder  # noqa: E402
from trigger import trigger_resistance  # noqa: E402

RPPD_BARS = 10
RPPD_BAR_LENGTH_UM = 31.97


def rppd_section(res):
    """The cornerRES.lib section of a corner's res setting; a corner without one is typical."""
    setting = (res or "").strip().lower()
    if setting in ("", "none", "typ"):
        return "res_typ"
    if setting in ("bcs", "wcs"):
        return f"res_{setting}"
    raise BenchError(f"unknown res setting '{res}'")


def rppd_hand_kohm(res, temp_c, folder=None):
    """The trigger resistor by hand: every bar with its own two heads."""
    path = (folder or models_folder()) / "cornerRES.lib"
    section = rppd_section(res)
    sheet = corner_value(path, section, "rsh_rppd")
    if not sheet > 0:
        raise BenchError(f"{path}: rsh_rppd is {sheet:g} ohm in section {section}, and a sheet resistance is positive")
    return RPPD_BARS * trigger_resistance(sheet, RPPD_BAR_LENGTH_UM, temp_c) / 1e3


def rppd_results(figures, hand_kohm):
    simulated = positive(figures, "rppd_res_kohm")
    return [f"rppd_hand_kohm = {hand_kohm:.6g}", f"rppd_res_ratio = {simulated / hand_kohm:.6g}"]


def cmim_results(figures, device, wiring):
    simulated = positive(figures, "cmim_cap_ff")
    device_ff, wiring_ff = device * 1e15, wiring * 1e15
    if not device_ff > 0:
        raise BenchError(f"the hand calculation gives {device_ff:g} fF of MIM")
    expected = device_ff + wiring_ff
    return [
        f"cmim_wiring_ff = {wiring_ff:.6g}",
        f"cmim_hand_ff = {expected:.6g}",
        f"cmim_cap_ratio = {simulated / expected:.6g}",
    ]


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_NETLIST", "SIGNOFF_CAP")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        res = os.environ.get("SIGNOFF_RES", "")
        cap = os.environ["SIGNOFF_CAP"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        print(f"trigger_post: res {res or 'typ'} and capacitors {cap} at {temp_c:g} C, {run_dir}", file=sys.stderr)

        figures = read_figures(run_dir / "run.log")
        lines = rppd_results(figures, rppd_hand_kohm(res, temp_c))
        device, wiring = hand_parts(Path(os.environ["SIGNOFF_NETLIST"]), cap)
        lines += cmim_results(figures, device, wiring)
    except (BenchError, ValueError) as error:
        print(f"trigger_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
