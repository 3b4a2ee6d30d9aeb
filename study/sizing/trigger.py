# Trigger RC from the kit's model values

import os
import re
from pathlib import Path

# geometry and temperature terms of the kit's rppd and cap_cmim (resistors_mod.lib, capacitors_mod.lib):
# the rppd subcircuit widens the bar by 6 nm (weff) and its r3_cmc model by 6 nm more (xw)
RPPD_WIDTH_BIAS_M = 2 * 0.006e-6
RPPD_HEAD_OHM_M = 35e-6
RPPD_WIDTH_M = 0.5e-6
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
NOMINAL_C = 27.0
CMIM_PERIMETER_F_PER_UM = 40e-18

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    pass


def models_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def section_parameter(text, section, name):
    """The value of `.param name = expression` inside `.LIB section`; a product of numbers only."""
    match = re.search(rf"^\.LIB {re.escape(section)}\s*$(.*?)^\.ENDL {re.escape(section)}\s*$",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ModelError(f"section {section} not found")
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", match.group(1),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ModelError(f"{len(found)} values of {name} in section {section}, expected 1")

    # multiply the factors of a product such as 0.9*1.5E-15
    value = 1.0
    for factor in found[0].split("*"):
        if not re.fullmatch(NUMBER, factor):
            raise ModelError(f"{name} in section {section} is not a product of numbers: {found[0]}")
        value *= float(factor)
    return value


def trigger_resistance(sheet_ohm, length_um, temp_c=NOMINAL_C):
    """rppd of width 0.5 um: sheet over the biased width with its temperature terms, and a head at each end."""
    length = length_um * 1e-6
    rise = temp_c - NOMINAL_C
    body = sheet_ohm * length / (RPPD_WIDTH_M + RPPD_WIDTH_BIAS_M) * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)
    return body + 2 * RPPD_HEAD_OHM_M / RPPD_WIDTH_M


def trigger_capacitance(area_f_per_um2, side_um):
    """Square cap_cmim: area term and perimeter term."""
    return area_f_per_um2 * side_um ** 2 + CMIM_PERIMETER_F_PER_UM * 4 * side_um


def trigger_hand(setting, length_um, side_um, folder=None):
    """(R, C) of the trigger at one corner from the kit's corner values of rsh_rppd and cap_carea."""
    folder = folder or models_folder()
    try:
        resistors = (folder / "cornerRES.lib").read_text()
        capacitors = (folder / "cornerCAP.lib").read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's corner files: {error}") from None
    sheet = section_parameter(resistors, setting["res"], "rsh_rppd")
    area = section_parameter(capacitors, setting["cap"], "cap_carea")
    return trigger_resistance(sheet, length_um, setting["temp"]), trigger_capacitance(area, side_um)
