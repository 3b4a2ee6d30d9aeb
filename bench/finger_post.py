#!/usr/bin/env python3
# Finger bench figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_figures import BenchError, flowing, positive, read_figures  # noqa: E402
from finger_hand import CELLS, hand_parts, pad_junctions  # noqa: E402

SCHEMATICS = Path(__file__).resolve().parents[1] / "cells"
MULTI_FINGER = ("bc_pad_clamp", "bc_vdd_pad_clamp", "bc_up_diode_x24")

DOWN = ("bc_down_diode_s", "bc_down_diode_l")
UP = ("bc_up_diode_s", "bc_up_diode_l")


def results(figures, hand, drawn=None, junctions=None):
    lines = []

    # take the worst leakage of each kind
    down = max(flowing(figures, f"{cell}_leak_na") for cell in DOWN)
    up = max(flowing(figures, f"{cell}_leak_na_per_um") for cell in UP)
    lines.append(f"down_diode_leak_na = {down:.6g}")
    lines.append(f"up_diode_leak_na_per_um = {up:.6g}")

    # compare simulated with hand capacitance
    for cell in CELLS:
        simulated = positive(figures, f"{cell}_cap_ff")
        device, wiring = (part * 1e15 for part in hand[cell])
        expected = device + wiring
        if not device > 0:
            raise BenchError(f"the hand calculation gives {device:g} fF of device for {cell}")
        lines.append(f"{cell}_wiring_ff = {wiring:.6g}")
        lines.append(f"{cell}_hand_ff = {expected:.6g}")
        lines.append(f"{cell}_cap_ratio = {simulated / expected:.6g}")

    # compare the extracted junctions with those that the schematic's W and ng give
    # The hand figure above takes its areas from the same extracted netlist that is simulated,
    # so it cannot see a drain drawn twice as large. These ratios can.
    for cell, (area, perimeter) in (drawn or {}).items():
        extracted_area, extracted_perimeter = junctions[cell]
        lines.append(f"{cell}_drawn_area_ratio = {extracted_area / area:.6g}")
        lines.append(f"{cell}_drawn_perimeter_ratio = {extracted_perimeter / perimeter:.6g}")
    return lines


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        process = os.environ["SIGNOFF_PROCESS"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        print(f"finger_post: {process} at {temp_c:g} C, {run_dir}", file=sys.stderr)

        figures = read_figures(run_dir / "run.log")
        hand = hand_parts([Path(os.environ["SIGNOFF_NETLIST"])], process, temp_c)
        drawn = pad_junctions([SCHEMATICS / f"{cell}.spice" for cell in MULTI_FINGER], MULTI_FINGER)
        junctions = pad_junctions([Path(os.environ["SIGNOFF_NETLIST"])], MULTI_FINGER)
        lines = results(figures, hand, drawn, junctions)
    except (BenchError, ValueError) as error:
        print(f"finger_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
