# Stress table of a zap

from pathlib import Path

# thresholds and breakdown of the process specification's LV NMOS and PMOS tables
THRESHOLD_V = {"n": 0.43, "p": 0.41}
BVDSS_V = {"n": 2.0, "p": 2.2}


class StressError(Exception):
    pass


def macro_devices(pad, rail):
    """Every MOS of a study's macro as (name, type, drain, gate, source, bulk, channel vector).

    `pad` maps local, vdd_to_pad and pmos to (drain, gate, source, bulk) inside pad_column, a
    name of "trig" or "trigb" being the macro's own net; a device left out is not in the macro.
    `rail` gives the rail clamp's (drain, source, bulk) and its supplies (vdd, vss) inside
    rail_clamp."""
    found = []
    for column in ("xpadp", "xpadn"):
        node = f"xmacro.{column}"
        for name, kind, instance in (("local", "n", "xclamp"), ("vdd_to_pad", "n", "xvdp"), ("pmos", "p", None)):
            if name not in pad:
                continue
            terminals = [net if net in ("trig", "trigb") else f"{node}.{net}" for net in pad[name]]
            channel = f"@n.{node}.{instance}.nsg13_lv_nmos[ids]" if instance else None
            found.append((f"{column}.{name}", kind, *terminals, channel))
    base = "xmacro.xrail"
    drain, source, bulk, vdd, vss = (f"{base}.{net}" for net in rail)
    found.append(("rail", "n", drain, "trig", source, bulk, f"@n.{base}.xclamp.nsg13_lv_nmos[ids]"))
    found.append(("inverter_p", "p", "trigb", "trig", vdd, vdd, None))
    found.append(("inverter_n", "n", "trigb", "trig", vss, vss, None))
    return found


def clamps(found):
    """(name, channel vector) of every clamp whose gate is TRIG."""
    return [(name, channel) for name, _, _, gate, _, _, channel in found
            if gate == "trig" and channel is not None]


def vector_name(name):
    return name.replace(".", "_")


def saves_control(found):
    channels = " ".join(channel for _, channel in clamps(found))
    return f".control\nsave all {channels}\n.endc\n"


def clamps_control(found):
    """Summed channel current of the clamps on TRIG, and each one's peak."""
    parts = [".control"]
    terms = []
    for name, channel in clamps(found):
        label = vector_name(name)
        parts.append(f"let {label}_channel = abs({channel})")
        parts.append(f"let {label}_channel_peak = vecmax({label}_channel)")
        parts.append(f'echo "figure {label}_channel_peak $&{label}_channel_peak"')
        terms.append(f"{label}_channel")
    parts.append(f"let clamps_peak = vecmax({' + '.join(terms)})")
    parts.append('echo "figure clamps_peak $&clamps_peak"')
    parts.append(".endc")
    return "\n".join(parts) + "\n"


def terminal_nodes(found):
    """Every node that a MOS terminal of the macro sits on, sorted."""
    return sorted({node for entry in found for node in entry[2:6]})


def stress_control(found, waveform=None):
    """Largest gate voltages, and drain-source voltages with the gate off and on, of every MOS."""
    parts = [".control"]
    for name, kind, drain, gate, source, bulk, _ in found:
        label = vector_name(name)
        d, g, s, b = (f"v({node})" for node in (drain, gate, source, bulk))
        parts.append(f"* {name}")
        parts.append(f"let {label}_gs = vecmax(abs({g} - {s}))")
        parts.append(f"let {label}_gd = vecmax(abs({g} - {d}))")
        parts.append(f"let {label}_gb = vecmax(abs({g} - {b}))")
        parts.append(f"let {label}_vds = abs({d} - {s})")

        # The conducting terminal is the lower one of an NMOS and the higher one of a PMOS.
        if kind == "n":
            parts.append(f"let {label}_drive = {g} - ({d} + {s} - {label}_vds) / 2")
        else:
            parts.append(f"let {label}_drive = ({d} + {s} + {label}_vds) / 2 - {g}")
        parts.append(f"let {label}_off = {label}_drive lt {THRESHOLD_V[kind]}")
        parts.append(f"let {label}_off_vds = vecmax({label}_vds * {label}_off)")
        parts.append(f"let {label}_on_vds = vecmax({label}_vds * (1 - {label}_off))")
        for figure in ("gs", "gd", "gb", "off_vds", "on_vds"):
            parts.append(f'echo "figure {label}_{figure} $&{label}_{figure}"')
    if waveform:
        parts.append(f"wrdata {waveform} " + " ".join(f"v({node})" for node in terminal_nodes(found)))
    parts.append(".endc")
    return "\n".join(parts) + "\n"


def stress_figures(found):
    return [f"{vector_name(name)}_{figure}" for name, *_ in found
            for figure in ("gs", "gd", "gb", "off_vds", "on_vds")]


def device_stress(values, name, kind):
    """(largest gate voltage, off drain-source over BVDSS, driven drain-source) of one MOS in one zap."""
    label = vector_name(name)
    gate = max(values[f"{label}_{figure}"] for figure in ("gs", "gd", "gb"))
    return gate, values[f"{label}_off_vds"] / BVDSS_V[kind], values[f"{label}_on_vds"]


def stress_summary(found, values):
    """(oxide V, its device, off ratio, its device) of one zap, the largest of each."""
    oxide, oxide_device = -1.0, None
    ratio, ratio_device = -1.0, None
    for name, kind, *_ in found:
        gate, off, _ = device_stress(values, name, kind)
        if gate > oxide:
            oxide, oxide_device = gate, name
        if off > ratio:
            ratio, ratio_device = off, name
    return oxide, oxide_device, ratio, ratio_device


def waveform_stress(found, path):
    """The same summary from a wrdata file, computed here instead of in ngspice."""
    nodes = terminal_nodes(found)
    rows = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        fields = text.split()
        if len(fields) != 2 * len(nodes):
            raise StressError(f"{path} line {number}: {len(fields)} columns, expected {2 * len(nodes)}")
        try:
            rows.append([float(fields[2 * index + 1]) for index in range(len(nodes))])
        except ValueError:
            raise StressError(f"{path} line {number}: not a number") from None
    if not rows:
        raise StressError(f"{path} holds no points")
    column = {node: index for index, node in enumerate(nodes)}
    values = {}
    for name, kind, drain, gate, source, bulk, _ in found:
        label = vector_name(name)
        peaks = {"gs": 0.0, "gd": 0.0, "gb": 0.0, "off_vds": 0.0, "on_vds": 0.0}
        for row in rows:
            d, g, s, b = (row[column[node]] for node in (drain, gate, source, bulk))
            peaks["gs"] = max(peaks["gs"], abs(g - s))
            peaks["gd"] = max(peaks["gd"], abs(g - d))
            peaks["gb"] = max(peaks["gb"], abs(g - b))
            drive = g - min(d, s) if kind == "n" else max(d, s) - g
            key = "off_vds" if drive < THRESHOLD_V[kind] else "on_vds"
            peaks[key] = max(peaks[key], abs(d - s))
        values.update({f"{label}_{figure}": value for figure, value in peaks.items()})
    return stress_summary(found, values)
