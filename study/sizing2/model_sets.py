# Second junction model set

import math
import re
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY.parent))
sys.path.insert(0, str(STUDY.parents[1] / "bench"))
from bench_figures import BenchError  # noqa: E402
from finger_hand import DIODE_BOLTZ as BOLTZMANN, DIODE_CHARGE as CHARGE, KELVIN  # noqa: E402
from finger_hand import REFTEMP as REFERENCE_KELVIN  # noqa: E402
from kit_files import models_folder, number_or_none as spice_number, text_lines  # noqa: E402
from ngspice_common import NUMBER  # noqa: E402

CORNER_FILE = "cornerMOSlv.lib"
MOD_FILE = "sg13g2_moslv_mod.lib"
PARM_FILE = "sg13g2_moslv_parm.lib"
ESD_FILE = "sg13g2_esd.lib"

# names of the written copies, unlike the kit's own so that no search path can mistake them
WRITTEN_PARM = "moslv_parm_nojuncap.lib"
WRITTEN_MOD = "moslv_mod_nojuncap.lib"
WRITTEN_ESD = "esd_rs0.lib"

# layout constants of sg13_lv_nmos and sg13_lv_pmos in the kit's subcircuits, um
Z1_UM = 0.34
Z2_UM = 0.38
WMIN_UM = 0.15

# ESD diode models and the kit's 2 kV device, the reference of the perimeter scaling
ESD_MODELS = {"p": "diodevdd_mod", "n": "diodevss_mod"}
SERIES_MODELS = {"p": "diodevdd_rs0", "n": "diodevss_rs0"}
REFERENCE_AREA_UM2 = 35.0
REFERENCE_PERIMETER_UM = 58.08

# guard limit and bias
GUARD_LIMIT_A = 1e-6
GUARD_VOLTS = 1.0

# relative agreement of the hand forward current with ngspice's
HAND_TOLERANCE = 1e-3

GMIN = 1e-12


class ModelError(Exception):
    pass


def kit_models():
    """Folder of the kit's ngspice models."""
    try:
        return models_folder()
    except BenchError as error:
        raise ModelError(str(error)) from None


def read_kit_file(name):
    path = kit_models() / name
    if not path.is_file():
        raise ModelError(f"kit file {path} is missing")
    return path, path.read_text()


# model cards

def join_cards(text):
    """Logical lines of a netlist: continuations joined, comments dropped."""
    try:
        return [line for _, line in text_lines(text, "model text")]
    except BenchError as error:
        raise ModelError(str(error)) from None


def parameter_pairs(text, where):
    """(name, value) pairs of 'name = value' text; a quoted value may hold spaces."""
    pairs = []
    pattern = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s'=()]+)\s*")
    position = 0
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            raise ModelError(f"{where}: cannot parse '{text[position:position + 40].strip()}'")
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    return pairs


def parse_cards(text, where="model text"):
    """{model: {parameter: value text}} of every .model card in text."""
    models = {}
    for line in join_cards(text):
        if not line.lower().startswith(".model"):
            continue
        fields = line.split(None, 3)
        if len(fields) < 3:
            raise ModelError(f"{where}: garbled .model line '{line[:60]}'")
        name = fields[1].lower()
        body = fields[3] if len(fields) > 3 else ""
        body = body.strip()
        if body.startswith("(") and body.endswith(")"):
            body = body[1:-1]
        parameters = {}
        for parameter, value in parameter_pairs(body, f"{where}, model {name}"):
            if parameter in parameters:
                raise ModelError(f"{where}, model {name}: {parameter} is given twice")
            parameters[parameter] = value
        models[name] = parameters
    return models


def card_differences(kit_text, written_text):
    """(model, parameter, kit value, written value) of every parameter that differs; None where absent."""
    kit = parse_cards(kit_text, "kit card")
    written = parse_cards(written_text, "written card")
    differences = []
    for model in sorted(set(kit) | set(written)):
        kit_parameters = kit.get(model, {})
        written_parameters = written.get(model, {})
        for name in sorted(set(kit_parameters) | set(written_parameters)):
            before = kit_parameters.get(name)
            after = written_parameters.get(name)
            if before != after:
                differences.append((model, name, before, after))
    return differences


def zero_junctions(text, where):
    """The parameter card with swjuncap 0 on every model; a model without swjuncap fails."""
    models = parse_cards(text, where)
    if not models:
        raise ModelError(f"{where} holds no .model card")
    lacking = [name for name, parameters in models.items() if "swjuncap" not in parameters]
    if lacking:
        raise ModelError(f"{where} has no swjuncap on model(s) {', '.join(lacking)}")

    # replace the value only, so that the rest of every line stays as the kit wrote it
    written, count = re.subn(r"(?i)(\bswjuncap\s*=\s*)([^\s']+)", r"\g<1>0.0", text)
    if count != len(models):
        raise ModelError(f"{where}: found {count} swjuncap values for {len(models)} models")
    return written


def point_includes(text, name, target, where):
    """Text with every '.include name' line pointed at target; at least one must exist."""
    pattern = re.compile(rf"(?im)^([ \t]*\.include[ \t]+)[\"']?{re.escape(name)}[\"']?[ \t]*\r?$")
    written, count = pattern.subn(lambda match: f"{match.group(1)}{target}", text)
    if count == 0:
        raise ModelError(f"{where} has no '.include {name}' line")
    return written


def library_section(text, section, where):
    """Lines of one .LIB section of a corner file."""
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text)
    if not match:
        raise ModelError(f"{where} has no section {section}")
    return match.group(1)


def write_card(folder, setting):
    """Writes the MOS card without PSP junctions into folder; returns the deck lines that load it.

    ngspice resolves a copied file's relative includes to the kit's own files, which gives the
    junctions back without a word, so every include of a written copy is an absolute path.
    Zeroing AD and PD on the instances is no substitute, because the junction keeps its
    gate-edge part, and the guard's PMOS then still carries 2.4 mA at 1 V at ss.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    section = setting["mos"]

    # read the kit's three files first, so that a missing one writes nothing
    corner_path, corner_text = read_kit_file(CORNER_FILE)
    mod_path, mod_text = read_kit_file(MOD_FILE)
    parm_path, parm_text = read_kit_file(PARM_FILE)
    body = library_section(corner_text, section, corner_path)

    # keep the section's parameters and point its one include at the mod copy
    kept = []
    for line in body.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".include"):
            if stripped.split()[-1].strip("\"'") != MOD_FILE:
                raise ModelError(f"{corner_path} section {section} includes {stripped.split()[-1]}, "
                                 f"not {MOD_FILE} alone")
            kept.append(f".include {folder / WRITTEN_MOD}")
        elif stripped and not stripped.startswith("*"):
            if not stripped.lower().startswith(".param"):
                raise ModelError(f"{corner_path} section {section}: unexpected line '{stripped}'")
            kept.append(stripped)
    if not any(line.startswith(".include") for line in kept):
        raise ModelError(f"{corner_path} section {section} does not include {MOD_FILE}")

    # write the three copies
    parm = zero_junctions(parm_text, parm_path)
    mod = point_includes(mod_text, PARM_FILE, folder / WRITTEN_PARM, mod_path)
    corner = f"* {section} of the kit's MOS corner file without PSP junctions\n" + "\n".join(kept) + "\n"
    (folder / WRITTEN_PARM).write_text(parm)
    (folder / WRITTEN_MOD).write_text(mod)
    corner_name = f"{section}_nojuncap.lib"
    (folder / corner_name).write_text(corner)
    return [f".include {folder / corner_name}"]


# junction geometry

def mos_geometry(w_um, ng):
    """Kit default AD, AS (um^2) and PD, PS (um) of an lv MOS, as its subcircuit computes them for as=0."""
    if w_um <= 0 or ng < 1 or int(ng) != ng:
        raise ValueError(f"no MOS geometry for w {w_um} um and ng {ng}")
    finger = max(w_um / ng, WMIN_UM)
    if ng % 2:
        half = (ng - 1) / 2
        area = finger * (Z1_UM + half * Z2_UM)
        perimeter = 2 * (finger * (half + 1) + Z1_UM + half * Z2_UM)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    inner = max(ng - 2, 0) / 2
    return {"ad": finger * Z2_UM / 2 * ng,
            "as": finger * (2 * Z1_UM + inner * Z2_UM),
            "pd": (finger + Z2_UM) * ng,
            "ps": 2 * (finger * (2 + inner) + 2 * Z1_UM + inner * Z2_UM)}


def drain_stripes(ng):
    """Widths of the drain stripes in um: internal ones z2, and an odd ng's outer one z1."""
    if ng % 2:
        return [Z1_UM] + [Z2_UM] * ((ng - 1) // 2)

    # the kit counts an even ng's drains as half of ng stripes, each of width z2
    return [Z2_UM] * (ng // 2)


def stretched_drain(geometry, w_um, ng, drain_um):
    """Geometry with every drain stripe widened to drain_um, so more area without more channel."""
    stripes = drain_stripes(ng)
    if drain_um < max(stripes):
        raise ValueError(f"drain {drain_um} um is narrower than a drawn stripe of {max(stripes)} um")
    finger = max(w_um / ng, WMIN_UM)
    growth = sum(drain_um - width for width in stripes)
    stretched = dict(geometry)
    stretched["ad"] = geometry["ad"] + finger * growth
    stretched["pd"] = geometry["pd"] + 2 * growth
    return stretched


# ESD diode lines

def esd_path():
    path = kit_models() / ESD_FILE
    if not path.is_file():
        raise ModelError(f"kit file {path} is missing")
    return path


def esd_include(scaling="area", folder=None):
    """The top-level deck line that loads the ESD diode models of a scaling."""
    if scaling == "area":
        return f".include {esd_path()}"
    if scaling == "perimeter":
        return f".include {write_esd_copy(folder)}"
    raise ValueError(f"unknown scaling {scaling}")


def write_esd_copy(folder):
    """The two diode models of the kit with rs 0, written into folder under names of their own.

    The kit's cornerDIO sections load sg13g2_esd.lib already, and a second card under the same
    name would leave it to ngspice which one a diode takes."""
    if folder is None:
        raise ValueError("the perimeter scaling needs a folder for its model copy")
    path, text = read_kit_file(ESD_FILE)
    written = []
    for kind, model in ESD_MODELS.items():
        cards = [line for line in join_cards(text) if re.match(rf"(?i)^\.model\s+{model}\s", line)]
        if len(cards) != 1:
            raise ModelError(f"{path}: {len(cards)} .MODEL cards named {model}, expected one")
        card, count = re.subn(rf"(?i)(\brs\s*=\s*){NUMBER}", r"\g<1>0", cards[0])
        if count != 1:
            raise ModelError(f"{path}: no single rs on model {model}")
        written.append(re.sub(rf"(?i)^\.model\s+{model}\b", f".model {SERIES_MODELS[kind]}", card))
    target = Path(folder).resolve() / WRITTEN_ESD
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {ESD_FILE} diodes with rs 0, for a series resistance of their own\n" + "\n".join(written)
                      + "\n")
    return target


def junction_lines(entries, scaling, folder=None):
    """Netlist lines of ESD diodes in place of PSP junctions.

    entries are (name, kind "p" or "n", anode, cathode, area um^2, perimeter um). The perimeter
    scaling needs esd_include("perimeter", folder) at the deck's top level."""
    if scaling not in ("area", "perimeter"):
        raise ValueError(f"unknown scaling {scaling}")
    if scaling == "perimeter":
        write_esd_copy(folder)
        resistances = {kind: read_model(model, esd_path())["rs"] for kind, model in ESD_MODELS.items()}

    lines = []
    for name, kind, anode, cathode, area, perimeter in entries:
        if kind not in ESD_MODELS:
            raise ValueError(f"junction {name}: kind {kind!r} is neither 'p' nor 'n'")
        if not area > 0 or not perimeter > 0:
            raise ValueError(f"junction {name}: area {area} um^2 and perimeter {perimeter} um must be positive")
        model = ESD_MODELS[kind]
        if scaling == "area":
            lines.append(f"d{name} {anode} {cathode} {model} area={area:.6g} pj={perimeter:.6g}")
            continue

        # scale the series resistance with perimeter, equal to the kit's at its 2 kV device
        resistance = resistances[kind] * (REFERENCE_PERIMETER_UM / REFERENCE_AREA_UM2) / perimeter
        inner = f"{name}_series"
        lines.append(f"r{name} {anode} {inner} {resistance:.6g}")
        lines.append(f"d{name} {inner} {cathode} {SERIES_MODELS[kind]} area={area:.6g} pj={perimeter:.6g}")
    return lines


# guard against the kit's junctions

def guard_lines():
    """Netlist and control text of the guard; the control block must come before a deck's own."""
    return "\n".join([
        "* guard: the drawn up diode's drain 1 V forward into its well",
        "* The gate sits 1 V above the drain, because the drain is the channel's source here. With",
        "* the gate at the drain's potential the channel leaks 28 uA at ff and 125 C, and with the",
        "* gate at 0 V it carries about 13 mA at ss.",
        "xguard guard_drain guard_gate guard_source guard_bulk sg13_lv_pmos w=120u l=0.18u ng=24",
        f"vguard_drain guard_drain guard_source {GUARD_VOLTS}",
        f"vguard_gate guard_gate 0 {2 * GUARD_VOLTS}",
        "vguard_source guard_source 0 0",
        "vguard_bulk guard_bulk 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "let guard_current = -i(vguard_drain)",
        'echo "figure guard_current $&guard_current"',
        ".endc",
        "",
    ])


def guard_problems(values):
    """Problems of the guard figure; any one fails the run."""
    value = values.get("guard_current")
    if value is None:
        return ["figure guard_current is missing, so the junction set is unknown"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        return [f"figure guard_current {value!r} is not a number"]
    if abs(value) >= GUARD_LIMIT_A:
        return [f"figure guard_current {value:.4g} A is not below {GUARD_LIMIT_A:g} A, "
                f"so the PSP junctions are still in the card"]
    return []


# hand forward current

def read_model(name, path):
    """{parameter: value} of one diode .MODEL card of sg13g2_esd.lib."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file {path} is missing")
    cards = [line for line in join_cards(path.read_text())
             if re.match(rf"(?i)^\.model\s+{re.escape(name)}\s", line)]
    if len(cards) != 1:
        raise ModelError(f"{path}: {len(cards)} .MODEL cards named {name}, expected one")
    match = re.match(rf"(?i)^\.model\s+{re.escape(name)}\s+d\s*\((.*)\)\s*$", cards[0])
    if not match:
        raise ModelError(f"{path}: model {name} is not a diode card '.MODEL {name} D ( ... )'")
    model = {}
    for parameter, value in parameter_pairs(match.group(1), f"{path}, model {name}"):
        number = spice_number(value)
        if number is None:
            raise ModelError(f"{path}, model {name}: {parameter} = {value} is not a number")
        model[parameter] = number
    for required in ("is", "n", "rs"):
        if required not in model:
            raise ModelError(f"{path}, model {name}: {required} is missing")
    return model


def junction_potential(model, kelvin):
    """VJ at a temperature, as ngspice's level-1 diode adjusts it (tlevc 0)."""
    nominal = model.get("tnom", 27.0) + KELVIN

    def gap(temperature):
        return 1.16 - 7.02e-4 * temperature ** 2 / (temperature + 1108)

    def shift(temperature):
        thermal = BOLTZMANN * temperature / CHARGE
        ratio = temperature / REFERENCE_KELVIN
        argument = -gap(temperature) / (2 * BOLTZMANN * temperature) + 1.1150877 / (2 * BOLTZMANN * REFERENCE_KELVIN)
        return -2 * thermal * (1.5 * math.log(ratio) + CHARGE * argument)

    base = (model.get("vj", 1.0) - shift(nominal)) / (nominal / REFERENCE_KELVIN)
    return shift(kelvin) + kelvin / REFERENCE_KELVIN * base


def junction_current(model, area_um2, kelvin, junction_volts):
    """Current of the intrinsic junction at a forward bias, before the series resistance."""
    nominal = model.get("tnom", 27.0) + KELVIN
    thermal = BOLTZMANN * kelvin / CHARGE
    emission = model["n"]
    gap = model.get("eg", 1.11)
    exponent = model.get("xti", 3.0)
    rise = kelvin / nominal - 1

    # saturation current at temperature, scaled by area
    saturation = model["is"] * area_um2 * math.exp(rise * gap / (emission * thermal)
                                                   + exponent / emission * math.log(kelvin / nominal))
    current = saturation * math.expm1(junction_volts / (emission * thermal))

    # Add the recombination current with its generation factor, as ngspice's diode does when
    # ISR is given (its source, DIOload, forward bottom current).
    if "isr" in model:
        recombination_emission = model.get("nr", 2.0)
        recombination = model["isr"] * area_um2 * math.exp(
            rise * gap / (recombination_emission * thermal)
            + exponent / recombination_emission * math.log(kelvin / nominal))
        potential = junction_potential(model, kelvin)
        generation = ((1 - junction_volts / potential) ** 2 + 0.005) ** (model.get("m", 0.5) / 2)
        current += recombination * math.expm1(junction_volts / (recombination_emission * thermal)) * generation

    # Apply high injection as ngspice does (DIOload, forward limit): the bottom current,
    # recombination included, is divided by 1 + sqrt(I / (IKF * area)).
    if model.get("ikf", 0) > 0 and current > 1e-18:
        current /= 1 + math.sqrt(current / (model["ikf"] * area_um2))
    return current + GMIN * junction_volts


def forward_current(model, area_um2, temp_c, volts):
    """Terminal current of one ESD diode at a forward bias across its anode and cathode."""
    if not area_um2 > 0:
        raise ValueError(f"area {area_um2} um^2 must be positive")
    if not volts > 0:
        raise ValueError(f"forward bias {volts} V must be positive")
    kelvin = temp_c + KELVIN
    resistance = model["rs"] / area_um2

    # bisect the junction voltage so that it and the series drop add up to the bias
    low, high = 0.0, volts
    for _ in range(200):
        middle = (low + high) / 2
        if middle + junction_current(model, area_um2, kelvin, middle) * resistance > volts:
            high = middle
        else:
            low = middle
    return junction_current(model, area_um2, kelvin, (low + high) / 2)
