# Study runner helpers

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# kit sections, temperature and supply of the specification's corners
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "dio": "dio_tt", "temp": 25, "vdd": 1.2},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "dio": "dio_ss", "temp": 125, "vdd": 1.08},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "dio": "dio_ff", "temp": -40, "vdd": 1.32},
    "ff_hot": {"mos": "mos_ff", "res": "res_wcs", "cap": "cap_wcs", "dio": "dio_ff", "temp": 125, "vdd": 1.32},
    "ss_cold": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_bcs", "dio": "dio_ss", "temp": -40, "vdd": 1.08},
}

# kit files that every study deck reads, under the kit's folder
NGSPICE = "libs.tech/ngspice"
KIT_FILES = [
    f"{NGSPICE}/.spiceinit",
    *(f"{NGSPICE}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
    *(f"{NGSPICE}/models/{name}.lib" for name in ("cornerMOSlv", "sg13g2_moslv_mod", "cornerRES", "resistors_mod",
                                                  "cornerCAP", "capacitors_mod", "cornerDIO", "diodes",
                                                  "sg13g2_esd", "sg13g2_dschottky_nbl1_mod")),
]

# gated PMOS on each pad, and the HBM source's ideal peak into a short
UP_WIDTH_UM = 120.0
SHORT_NOMINAL_A = 500.0 / 1500.0

# log lines of a run that failed, though ngspice -b may exit 0 after an aborted analysis
FAILURE_MARKS = ["Timestep too small", "interrupted", "simulation(s) aborted", "no such vector", "failed!",
                 "fatal error", "Error:", "error:", "could not", "not found", "no such variable"]

lines = []


def say(text=""):
    """Prints a line of the report and keeps it for the results file."""
    print(text, flush=True)
    lines.append(text)


def read_figures(text, code, wanted, marks):
    """(figures, problems) of one batch run that echoes 'figure NAME VALUE' lines; any problem fails the run."""
    problems = []
    if code != 0:
        problems.append(f"ngspice exit code {code}")

    # ngspice -b exits 0 after an aborted analysis, so its log is searched too
    for mark in marks:
        if mark in text:
            problems.append(f"log contains '{mark}'")

    values = {}
    for match in re.finditer(rf"^figure (\w+) ({NUMBER})\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    for name in wanted:
        if name not in values:
            problems.append(f"figure {name} missing or unparsable")
    return values, problems


def corner_libraries(setting):
    """The kit's corner sections and temperature of one corner, as deck lines."""
    return [
        f".lib cornerMOSlv.lib {setting['mos']}",
        f".lib cornerRES.lib {setting['res']}",
        f".lib cornerCAP.lib {setting['cap']}",
        f".lib cornerDIO.lib {setting['dio']}",
        f".temp {setting['temp']}",
    ]


def run_ngspice(folder, deck, files):
    """Runs one single-threaded ngspice on `deck` in a fresh folder; returns (exit code, log text).

    `files` maps a name in the folder to a source path or to the text to write there."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # lay out the run folder
    kit_root = Path(os.environ["PDK_ROOT"])
    shutil.copy(kit_root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    shutil.copy(deck, folder / deck.name)
    for name, content in files.items():
        if isinstance(content, Path):
            shutil.copy(content, folder / name)
        else:
            (folder / name).write_text(content)

    # run it on one thread
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    return code, (folder / "ngspice.log").read_text(errors="replace")


def missing_kit_files(extra=()):
    """Problems with PDK_ROOT or with the kit files a study reads, each naming the path."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return ["PDK_ROOT is not set"]
    kit = Path(root) / KIT
    if not kit.is_dir():
        return [f"no {KIT} kit under PDK_ROOT {root} (missing folder {kit})"]
    return [f"kit file {kit / name} is missing" for name in [*KIT_FILES, *extra] if not (kit / name).is_file()]


def missing_tools(kit_files=()):
    """Prints and returns what a study needs and this machine lacks; `kit_files` are the study's own."""
    missing = missing_kit_files(kit_files)
    if shutil.which("ngspice") is None:
        missing.append("ngspice is not on PATH")
    for line in missing:
        print(line, file=sys.stderr)
    return missing
