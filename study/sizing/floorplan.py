# Lumped wiring of the floorplan

# Values of the process specification: sheet resistance, contact and via resistance,
# temperature coefficient and area capacitance tables (minimum, target, maximum).
SHEET_MOHM = {
    "Metal2": (73, 88, 103),
    "Metal3": (73, 88, 103),
    "Metal4": (73, 88, 103),
}
CUT_OHM = {
    "Cont": (8, 17, 22),
    "Via1": (5, 9, 20),
    "Via2": (5, 9, 20),
    "Via3": (5, 9, 20),
    "Via4": (5, 9, 20),
    "TopVia1": (1, 2.2, 4),
    "TopVia2": (0.5, 1.1, 2.2),
}
METAL_TC1_PER_K = {"Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6}
CAMET2_3_AF_PER_UM2 = (54, 68, 82)

# wiring corner of each resistor corner
SPREAD = {"res_bcs": 0, "res_typ": 1, "res_wcs": 2}

# Floorplan of one 80 um column (architecture, Cells). The pad's devices sit at the outer
# edge and the ring's vdd and vss are reached only from y 140 um, so each strap runs 137 um
# on Metal2 to Metal4 in parallel.
STRAP_LAYERS = ("Metal2", "Metal3", "Metal4")
STRAP_LENGTH_UM = 137.0
PAD_STACK = ("TopVia2", "TopVia1", "Via4", "Via3", "Via2", "Via1")
RAIL_STACK = ("Via1", "Via2")

# PAD's TopMetal1 and TopMetal2 stop below the iovss rail, which starts 7 um from the outer
# edge, so TopVia2 fits two rows of 35 cuts across the 70 um pad pin at its 1.96 um pitch.
# Those two levels have a count of their own.
TOP_LEVELS = ("TopVia2", "TopVia1")
ROUTE_LENGTH_UM = 177.0
ROUTE_WIDTH_UM = 1.0


class FloorplanError(Exception):
    pass


def sheet_ohm(layer, spread, temp):
    """Sheet resistance of one metal at a wiring corner and temperature."""
    value = SHEET_MOHM[layer][spread] * 1e-3
    return value * (1 + METAL_TC1_PER_K[layer] * (temp - 25))


def strap_ohm(width_um, cuts, spread, temp):
    """Strap from the devices to a ring rail: layers in parallel, Via1 at the device end.

    Each ring rail lies on one layer of the strap, so the other layers change level at the
    rail end. One more level of the same cut count is taken in series for that, which
    overstates it, because the rail's own layer needs no cut."""
    if width_um <= 0 or cuts <= 0:
        raise FloorplanError(f"strap of width {width_um} um with {cuts} cuts")
    conductance = sum(width_um / (STRAP_LENGTH_UM * sheet_ohm(layer, spread, temp)) for layer in STRAP_LAYERS)
    return 1 / conductance + (CUT_OHM["Via1"][spread] + CUT_OHM["Via2"][spread]) / cuts


def stack_ohm(levels, cuts, spread):
    """Via stack; `cuts` is one count for every level, or a count for each level by name."""
    counts = cuts if isinstance(cuts, dict) else {level: cuts for level in levels}
    total = 0.0
    for level in levels:
        if counts.get(level, 0) <= 0:
            raise FloorplanError(f"via stack with {counts.get(level, 0)} cuts at {level}")
        total += CUT_OHM[level][spread] / counts[level]
    return total


def wiring(plan, res_corner, temp):
    """Lumped resistances and route capacitance of one floorplan, as deck parameters."""
    if res_corner not in SPREAD:
        raise FloorplanError(f"unknown resistor corner {res_corner}")
    spread = SPREAD[res_corner]
    route_ohm = ROUTE_LENGTH_UM / ROUTE_WIDTH_UM * sheet_ohm("Metal2", spread, temp)
    route_farad = CAMET2_3_AF_PER_UM2[spread] * 1e-18 * ROUTE_LENGTH_UM * ROUTE_WIDTH_UM
    return {
        "r_pad": stack_ohm(PAD_STACK, dict({level: plan["pad_cuts"] for level in PAD_STACK},
                                          **{level: plan["top_cuts"] for level in TOP_LEVELS}), spread),
        "r_vdd": strap_ohm(plan["vdd_strap_um"], plan["strap_cuts"], spread, temp),
        "r_vss": strap_ohm(plan["vss_strap_um"], plan["strap_cuts"], spread, temp),
        "r_rail": stack_ohm(RAIL_STACK, plan["rail_cuts"], spread),
        "r_route": route_ohm,
        "c_route": route_farad,
    }
