# Kit file reading

import os
import re
from pathlib import Path

from bench_figures import BenchError

MODEL_FOLDER = Path("ihp-sg13g2/libs.tech/ngspice/models")
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$")
PAIR = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s'=]+)")


def models_folder(root=None):
    root = root if root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's model files cannot be found")
    return Path(root) / MODEL_FOLDER


def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if not suffix:
        return value
    for name, scale in SCALES:
        if suffix.startswith(name):
            return value * scale
    raise BenchError(f"{where}: '{text}' has an unknown scale factor")


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return text_lines(text, path)


def text_lines(text, where):
    """(line number, text) of each logical line: continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"{where}:{number}: a continuation line opens the file")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def number_or_none(text):
    """A SPICE number with an optional scale suffix, or None where it is not one."""
    try:
        return spice_number(text, "")
    except BenchError:
        return None


def read_pairs(text, where, numbers=True):
    pairs = {}
    position = 0
    text = text.strip()
    while text[position:].strip():
        match = PAIR.match(text, position)
        if not match:
            raise BenchError(f"{where}: cannot read '{text[position:].strip()[:60]}'")
        name, value = match.group(1).lower(), match.group(2)
        if numbers and not value.startswith("'"):
            spice_number(value, where)
        pairs[name] = value
        position = match.end()
    return pairs


def product(name, text, where):
    """A number or a product of numbers, as the kit's corner sections give them (0.9*1.5E-15)."""
    value = 1.0
    for factor in text.split("*"):
        if not NUMBER.match(factor.strip()):
            raise BenchError(f"{where}: {name} = {text} is not a number or a product of numbers")
        value *= spice_number(factor, where)
    return value


def read_section(path, section):
    """{name: value} of the .param lines in one .LIB section of a kit corner file."""
    section = section.lower()
    params = {}
    inside = False
    for number, line in logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if inside and keyword == ".lib" and len(tokens) == 2:
            raise BenchError(f"{path}:{number}: section {tokens[1]} opens before section {section} has its .ENDL")
        if keyword == ".lib" and len(tokens) == 2 and tokens[1].lower() == section:
            inside = True
        elif inside and keyword == ".endl":
            if len(tokens) > 1 and tokens[1].lower() != section:
                raise BenchError(f"{path}:{number}: .ENDL {tokens[1]} closes section {section}")
            return params
        elif inside and keyword == ".param":
            where = f"{path}:{number}"
            for name, text in read_pairs(line[len(tokens[0]):], where, numbers=False).items():
                if name in params:
                    raise BenchError(f"{where}: 2 values of {name} in section {section}, expected 1")
                params[name] = product(name, text, where)
    if inside:
        raise BenchError(f"{path}: section {section} has no .ENDL")
    raise BenchError(f"{path}: section {section} not found")


def corner_value(path, section, name):
    params = read_section(path, section)
    if name not in params:
        raise BenchError(f"{path}: 0 values of {name} in section {section}, expected 1")
    return params[name]
