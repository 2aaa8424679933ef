"""The copy of a hand-written schematic that lclayout reads.

lclayout takes a device as NMOS only when its model name starts with n, reads
neither ng nor m, and never folds a device. The copy therefore turns each
sg13_hv subcircuit call into MOSFET lines with the models nmos_hv and pmos_hv,
one line for every finger. LVS still compares against the untouched schematic.
"""

import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_hv_nmos": "nmos_hv", "sg13_hv_pmos": "pmos_hv"}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int = 1
    m: int = 1


def parse_value(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    number, suffix = match.groups()
    return float(number) * (_SCALE[suffix] if suffix else 1.0)


def _logical_lines(text: str) -> list:
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def read_subckt(path: Path, cell: str, allow_empty: bool = False):
    """Return the port list and devices of one subcircuit. Only a fill cell may hold no device."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such schematic")
    ports, devices, inside = None, [], False
    for number, line in _logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if keyword[0] != "x":
            raise NetlistError(f"{path}:{number}: only sg13_hv subcircuit calls are allowed, found '{words[0]}'")
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) != 5:
            raise NetlistError(f"{path}:{number}: a device needs four nodes and a model")
        drain, gate, source, bulk, model = positional
        if model not in MODELS:
            raise NetlistError(f"{path}:{number}: model '{model}' is not one of {', '.join(MODELS)}")
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{path}:{number}: {words[0]} has no {key}")
        ng = int(parse_value(params.get("ng", "1")))
        m = int(parse_value(params.get("m", "1")))
        if ng < 1 or m < 1:
            raise NetlistError(f"{path}:{number}: ng and m must be at least 1")
        devices.append(Device(words[0], drain, gate, source, bulk, model,
                              parse_value(params["w"]), parse_value(params["l"]), ng, m))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit named {cell}")
    if not devices and not allow_empty:
        raise NetlistError(f"{path}: subcircuit {cell} holds no device")
    return ports, devices


def _um(value: float) -> str:
    return f"{round(value * 1e6, 4):g}u"


def lclayout_copy(schematic: Path, cell: str) -> str:
    """The text of the copy for one cell."""
    ports, devices = read_subckt(schematic, cell)
    lines = [f"* lclayout input made from {Path(schematic).name} by senslice.layout.lcinput",
             f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        copies = device.ng * device.m
        finger_width = device.w / device.ng
        for index in range(copies):
            name = "M" + device.name[1:] + (f"_f{index}" if copies > 1 else "")
            lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{MODELS[device.model]} W={_um(finger_width)} L={_um(device.l)}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write_copy(schematic: Path, cell: str, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lclayout_copy(schematic, cell))
    return out
