#!/usr/bin/env python3
# Ramp bench figures

import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent / "study" / "sizing"))
from bench_figures import BenchError, figure, finished, flowing, not_negative, positive, post_main, worst  # noqa: E402
from trigger import ModelError, trigger_hand  # noqa: E402

# trigger pieces of the rail clamp's schematic, in series and in parallel
RESISTOR_BARS = 10
BAR_LENGTH_UM = 31.97
CAPACITOR_PLATES = 2
PLATE_SIDE_UM = 36.5

# runs of each ramp and the clamps on TRIG, as the deck names them
PAD_STATES = {"low": "at 0 V", "follow": "following VDD"}
CLAMPS = ("rail_clamp", "padp_clamp", "padn_clamp", "padp_vdd_clamp", "padn_vdd_clamp")
PAD_CLAMPS = CLAMPS[1:]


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

    # check every run and take the pad state with the larger sum
    for speed in ("", "fast_"):
        peaks = {}
        for state in PAD_STATES:
            run = f"{speed}{state}_"
            finished(figures, "us", run)

            # check each clamp's peak
            # In each pad state one kind of pad clamp has no voltage across it, so its
            # peak can be exactly 0. The rail clamp always has VDD across it.
            for name in PAD_CLAMPS:
                not_negative(figures, f"{run}{name}_ua")
            for name in ("rail_clamp", "rail_vdd"):
                flowing(figures, f"{run}{name}_ua")
            positive(figures, f"{run}trig_peak_v")
            peaks[state] = flowing(figures, f"{run}clamp_ua")
        state, peak = worst(peaks)
        clamps = ", ".join(f"{name} {figure(figures, f'{speed}{state}_{name}_ua'):.4g}" for name in CLAMPS)
        print(f"ramp_post: {speed}clamp_ua {peak:.4g} uA with the pads {PAD_STATES[state]} ({clamps})",
              file=sys.stderr)
        lines.append(f"{speed}clamp_ua = {peak:.6g}")
        lines.append(f"{speed}clamp_pads_follow = {int(state == 'follow')}")

    # compare the slow ramp's TRIG peak with slope times RC, pads at 0 V
    slope = 1e6 * positive(figures, "low_slope_v_per_us")
    hand = slope * resistance * capacitance
    trig = positive(figures, "low_trig_peak_v")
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
