#!/usr/bin/env python3
# Leak bench figures

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_figures import BenchError, flowing, positive, post_main, worst  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "buslessclamp.limits.toml"
VDD_FIGURE = "leak.vdd_ua"
PADS = ("padp", "padn")
PAD_STATES = {"low": "0 V", "high": "VDD"}
SUM_TOLERANCE = 1e-3


def vdd_limit_ua(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the limits in {path}: {error}") from None
    limits = [row.get("max") for row in rows if row.get("figure") == VDD_FIGURE and not row.get("stretch")]
    if len(limits) != 1 or not isinstance(limits[0], (int, float)) or not limits[0] > 0:
        raise BenchError(f"expected one positive max on {VDD_FIGURE} in {path}, found {limits}")
    return float(limits[0])


def results(figures, limit_ua):
    total = flowing(figures, "vdd_ua")
    rail = flowing(figures, "rail_vdd_ua")
    pads = {pad: flowing(figures, f"{pad}_vdd_ua") for pad in PADS}
    replica = positive(figures, "replica_ua")

    # check that the metered branches carry the whole supply current
    metered = rail + sum(pads.values())
    if abs(metered - total) > SUM_TOLERANCE * total:
        raise BenchError(f"the rail clamp and the pads draw {metered:g} uA of the {total:g} uA on VDD, "
                         "so a branch of the deck has no meter")

    # take the worse pad
    pad, pad_ua = worst(pads)
    print(f"leak_post: worse pad {pad}, {pad_ua:.4g} uA", file=sys.stderr)

    # take the larger PADP leakage of its two states
    leakage = {state: flowing(figures, f"pad_{state}_na") for state in PAD_STATES}
    state, pad_na = worst(leakage)
    print(f"leak_post: PADP leaks more at {PAD_STATES[state]}, {pad_na:.4g} nA", file=sys.stderr)

    return [f"pad_na = {pad_na:.6g}",
            f"pad_high_worse = {int(state == 'high')}",
            f"pad_vdd_ua = {pad_ua:.6g}",
            f"rail_share = {rail / limit_ua:.6g}",
            f"rail_ratio = {rail / replica:.6g}"]


if __name__ == "__main__":
    sys.exit(post_main("leak_post", lambda figures, environment: results(figures, vdd_limit_ua())))
