#!/usr/bin/env python3
# MIM capacitance by hand

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_figures import BenchError  # noqa: E402
from finger_hand import device_of, evaluate, read_cells, wiring_cap  # noqa: E402
from kit_files import NUMBER, logical_lines, models_folder, read_pairs, read_section  # noqa: E402

CELL = "bc_test_cap_cmim"
CAP_CORNERS = ("typ", "bcs", "wcs")


def value_of(text, names, where):
    """A number, or a name or expression of the corner's parameters."""
    text = text.strip()
    if not text.startswith("'") and not NUMBER.match(text):
        text = f"'{text}'"
    return evaluate(text, names, where)


def read_core(path):
    """The pairs of the cmim_core model card, values left as text."""
    for number, line in logical_lines(path):
        tokens = line.replace("(", " ( ").split()
        if len(tokens) >= 3 and tokens[0].lower() == ".model" and tokens[1].lower() == "cmim_core":
            body = line[line.index(tokens[2]) + len(tokens[2]):].strip()
            return read_pairs(body.strip("()"), f"{path}:{number}", numbers=False), f"{path}:{number}"
    raise BenchError(f"{path}: no model cmim_core")


class Kit:
    def __init__(self, root, corner):
        folder = models_folder(root)
        if corner not in CAP_CORNERS:
            raise BenchError(f"capacitor corner '{corner}' is none of {', '.join(CAP_CORNERS)}")
        self.corner = read_section(folder / "cornerCAP.lib", f"cap_{corner}")
        self.core = read_core(folder / "capacitors_mod.lib")

    def per_area_and_edge(self):
        """(F per um2, F per um) of the cmim_core model at this corner."""
        pairs, where = self.core
        for name in ("cj", "cjsw"):
            if name not in pairs:
                raise BenchError(f"{where}: cmim_core has no {name}")
        return value_of(pairs["cj"], self.corner, where), value_of(pairs["cjsw"], self.corner, where)


def cmim_cap(kit, params, where):
    """cap_carea * w * l + CJSW * 2 (w + l), with w and l in um."""
    for name in ("w", "l"):
        if name not in params:
            raise BenchError(f"{where}: the cap_cmim has no {name}")
    width_um = evaluate(params["w"], {}, where) * 1e6
    length_um = evaluate(params["l"], {}, where) * 1e6
    count = evaluate(params.get("m", "1"), {}, where)
    area, edge = kit.per_area_and_edge()
    return count * (area * width_um * length_um + edge * 2 * (width_um + length_um))


def hand_parts(netlist, corner, root=None):
    """(device, wiring) capacitance in farads at the top plate of bc_test_cap_cmim, every other node at AC ground."""
    kit = Kit(root, corner)
    cells = read_cells(netlist)
    if CELL not in cells:
        raise BenchError(f"{netlist} holds no {CELL}")
    ports, lines = cells[CELL]
    if not ports:
        raise BenchError(f"{netlist}: {CELL} has no ports")
    plus = ports[0]
    device = wiring = 0.0
    count = 0
    for number, line in lines:
        where = f"{netlist}:{number}"
        if line[0].lower() == "c":
            wiring += wiring_cap(line, plus, where)
            continue
        found = device_of(line, where)
        if found is None:
            continue
        model, params = found
        if model != "cap_cmim":
            raise BenchError(f"{where}: {model} is beyond this hand calculation")
        device += cmim_cap(kit, params, where)
        count += 1
    if count == 0:
        raise BenchError(f"{netlist}: {CELL} holds no cap_cmim")
    return device, wiring


def main():
    parser = argparse.ArgumentParser(description="Hand capacitance of bc_test_cap_cmim at its top plate")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cap", default="typ", choices=CAP_CORNERS)
    args = parser.parse_args()
    try:
        device, wiring = hand_parts(args.netlist, args.cap)
    except BenchError as error:
        print(f"cmim_hand: {error}", file=sys.stderr)
        return 1
    print(f"cmim_device_ff = {device * 1e15:.6g}")
    print(f"cmim_wiring_ff = {wiring * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
