#!/usr/bin/env python3
# Edge bench figures

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_figures import BenchError, figure, positive, post_main  # noqa: E402


def results(figures):
    stop_ns = positive(figures, "stop_ns")
    end_ns = positive(figures, "end_ns")
    positive(figures, "source_peak_a")

    # refuse a crossing at or before the zap's start
    # The source current rises from 0 through the HBM inductor, so the clamp cannot carry
    # half of it at time 0, and a crossing there means that the deck compared nothing.
    edge_ns = 1e9 * figure(figures, "edge_s")
    if edge_ns < 0:
        raise BenchError(f"edge_s is {edge_ns:g} ns, before the zap")
    if edge_ns == 0:
        raise BenchError("edge_s is 0 ns, the zap's start, where the source carries no current yet")

    # accept a crossing before any stop
    if edge_ns <= end_ns:
        return [f"on_ns = {edge_ns:.6g}"]

    # report a complete run without a crossing at its stop time, which misses the row
    if end_ns < stop_ns * (1 - 1e-6):
        raise BenchError(f"the run stopped at {end_ns:g} ns, short of its {stop_ns:g} ns, "
                         "before the rail clamp carried half the source current")
    print(f"edge_post: the rail clamp never carried half the source current in {end_ns:g} ns, "
          "so on_ns is given as the run's end", file=sys.stderr)
    return [f"on_ns = {end_ns:.6g}"]


if __name__ == "__main__":
    sys.exit(post_main("edge_post", lambda figures, environment: results(figures)))
