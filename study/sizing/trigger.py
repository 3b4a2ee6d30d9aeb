# Trigger RC from the kit's model values

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
from bench_figures import BenchError  # noqa: E402
from kit_files import corner_value, models_folder  # noqa: E402

# geometry and temperature terms of the kit's rppd and cap_cmim (resistors_mod.lib, capacitors_mod.lib):
# the rppd subcircuit widens the bar by 6 nm (weff) and its r3_cmc model by 6 nm more (xw)
RPPD_WIDTH_BIAS_M = 2 * 0.006e-6
RPPD_HEAD_OHM_M = 35e-6
RPPD_WIDTH_M = 0.5e-6
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
NOMINAL_C = 27.0
CMIM_PERIMETER_F_PER_UM = 40e-18


class ModelError(Exception):
    pass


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
    try:
        folder = folder or models_folder()
        sheet = corner_value(folder / "cornerRES.lib", setting["res"], "rsh_rppd")
        area = corner_value(folder / "cornerCAP.lib", setting["cap"], "cap_carea")
    except BenchError as error:
        raise ModelError(str(error)) from None
    return trigger_resistance(sheet, length_um, setting["temp"]), trigger_capacitance(area, side_um)
