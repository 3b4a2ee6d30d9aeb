# Bench figure reading

import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP")


class BenchError(Exception):
    pass


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the deck's output {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures


def figure(figures, name):
    if name not in figures:
        raise BenchError(f"the deck printed no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise BenchError(f"the deck's {name} is '{figures[name]}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"the deck's {name} is {value}")
    return value


def positive(figures, name):
    value = figure(figures, name)
    if not value > 0:
        raise BenchError(f"{name} is {value:g}, and only a positive value makes sense here")
    return value


def not_negative(figures, name):
    value = figure(figures, name)
    if value < 0:
        raise BenchError(f"{name} is {value:g}, so the current flows the wrong way and the bench is wrong")
    return value


def flowing(figures, name):
    """A current that the bench's bias drives, so that exactly 0 means the deck measured nothing."""
    value = not_negative(figures, name)
    if value == 0:
        raise BenchError(f"{name} is 0, but the bias drives a current here, so the deck measured nothing")
    return value


def worst(values):
    """(name, value) of the largest value."""
    if not values:
        raise BenchError("no values to compare")
    return max(values.items(), key=lambda item: item[1])


def finished(figures, unit, prefix=""):
    """End time of a run, which fails when ngspice stopped it at its point limit before its stop time."""
    stop = positive(figures, f"{prefix}stop_{unit}")
    end = figure(figures, f"{prefix}end_{unit}")
    if end < stop * (1 - 1e-6):
        run = f"{prefix.rstrip('_')} run".strip()
        raise BenchError(f"the {run} stopped at {end:g} {unit}, short of its {stop:g} {unit}, "
                         "so it reached its point limit")
    return end


def post_main(name, results):
    """Reads the run's output, prints the figures that `results` gives, and exits 1 on any error."""
    try:
        missing = [variable for variable in ENVIRONMENT if not os.environ.get(variable)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        print(f"{name}: {os.environ['SIGNOFF_PROCESS']} at {os.environ['SIGNOFF_TEMP']} C, {run_dir}",
              file=sys.stderr)
        lines = results(read_figures(run_dir / "run.log"), os.environ)
    except (BenchError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
