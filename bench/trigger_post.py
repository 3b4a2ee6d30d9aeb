#!/usr/bin/env python3
# Trigger bench figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cmim_hand import hand_parts  # noqa: E402
from finger_hand import HandError  # noqa: E402
from finger_post import capacitance, read_figures  # noqa: E402


def cmim_results(figures, device, wiring):
    simulated = capacitance(figures, "cmim_cap_ff")
    device_ff, wiring_ff = device * 1e15, wiring * 1e15
    if not device_ff > 0:
        raise HandError(f"the hand calculation gives {device_ff:g} fF of MIM")
    expected = device_ff + wiring_ff
    return [
        f"cmim_wiring_ff = {wiring_ff:.6g}",
        f"cmim_hand_ff = {expected:.6g}",
        f"cmim_cap_ratio = {simulated / expected:.6g}",
    ]


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_CAP") if not os.environ.get(name)]
        if missing:
            raise HandError(f"{', '.join(missing)} not set")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CAP"]
        print(f"trigger_post: capacitors at {corner}, {run_dir}", file=sys.stderr)

        figures = read_figures(run_dir / "run.log")
        device, wiring = hand_parts(Path(os.environ["SIGNOFF_NETLIST"]), corner)
        lines = cmim_results(figures, device, wiring)
    except (HandError, ValueError) as error:
        print(f"trigger_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
