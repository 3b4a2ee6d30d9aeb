#!/usr/bin/env python3
# Ramp bench figures

import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent / "study" / "sizing"))
from bench_figures import BenchError, finished, not_negative, positive, post_main  # noqa: E402
from trigger import ModelError, trigger_hand  # noqa: E402

# trigger pieces of the rail clamp's schematic, in series and in parallel
RESISTOR_BARS = 10
BAR_LENGTH_UM = 31.97
CAPACITOR_PLATES = 2
PLATE_SIDE_UM = 36.5


def trigger_rc(environment, folder=None):
    """(R, C) of the drawn trigger at the run's corner from the kit's values."""
    setting = {"res": f"res_{environment['SIGNOFF_RES']}", "cap": f"cap_{environment['SIGNOFF_CAP']}",
               "temp": float(environment["SIGNOFF_TEMP"])}
    try:
        bar, plate = trigger_hand(setting, BAR_LENGTH_UM, PLATE_SIDE_UM, folder)
    except ModelError as error:
        raise BenchError(f"trigger hand calculation: {error}") from None
    return RESISTOR_BARS * bar, CAPACITOR_PLATES * plate


def results(figures, resistance, capacitance):
    lines = []

    # check both runs and their peaks
    for prefix in ("", "fast_"):
        finished(figures, "us", prefix)
        for name in ("clamp_ua", "rail_vdd_ua"):
            not_negative(figures, f"{prefix}{name}")
        positive(figures, f"{prefix}trig_peak_v")

    # compare the slow ramp's TRIG peak with slope times RC
    slope = 1e6 * positive(figures, "slope_v_per_us")
    hand = slope * resistance * capacitance
    trig = positive(figures, "trig_peak_v")
    print(f"ramp_post: R {resistance / 1e3:.2f} kOhm, C {capacitance * 1e12:.3f} pF, "
          f"RC {resistance * capacitance * 1e6:.3f} us", file=sys.stderr)
    lines.append(f"trig_hand_v = {hand:.6g}")
    lines.append(f"trig_ratio = {trig / hand:.6g}")
    return lines


def main():
    def run(figures, environment):
        resistance, capacitance = trigger_rc(environment)
        return results(figures, resistance, capacitance)
    return post_main("ramp_post", run)


if __name__ == "__main__":
    sys.exit(main())
