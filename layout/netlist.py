"""Flat device list of a SPICE subcircuit"""
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_PASSIVE = {"rppd": "rppd", "cap_cmim": "cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    params: dict
    path: tuple = ()
    extra: dict = field(default_factory=dict)

    @property
    def w(self):
        return self.params["w"]

    @property
    def l(self):
        return self.params["l"]

    @property
    def ng(self):
        return int(self.params.get("ng", 1))

    @property
    def m(self):
        return int(self.params.get("m", 1))


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value


def read_lines(path, seen=None):
    """Logical lines of a file and its .include files, continuations joined."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
            continue
        if text.lower().startswith(".include"):
            name = text.split(None, 1)[1].strip().strip("'\"")
            lines += read_lines(path.parent / name, seen)
            continue
        lines.append(text.strip())
    return lines


def subcircuits(path):
    found, current = {}, None
    for line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return found


def flatten(path, top):
    """Every kit device under subcircuit top, with hierarchical names and top-level nets."""
    library = subcircuits(path)
    if top not in library:
        raise KeyError(f"no subcircuit {top} in {path}")
    devices = []

    def walk(name, mapping, prefix):
        for words in library[name]["lines"]:
            if not words[0].lower().startswith("x"):
                raise ValueError(f"unexpected element {words[0]} in {name}")
            pins = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, pins = pins[-1], pins[:-1]
            nets = [mapping.get(pin, "/".join(prefix + (pin,))) for pin in pins]
            path_here = prefix + (words[0],)
            if model in library:
                ports = library[model]["ports"]
                if len(ports) != len(nets):
                    raise ValueError(f"{words[0]}: {len(nets)} pins for {len(ports)} ports of {model}")
                walk(model, dict(zip(ports, nets)), path_here)
            elif model in KIT_MOS:
                values = {key: number(value) for key, value in params.items()}
                devices.append(Device("/".join(path_here), KIT_MOS[model], dict(zip("dgsb", nets)), values, prefix))
            elif model in KIT_PASSIVE:
                values = {key: number(value) for key, value in params.items()}
                roles = ("p", "n", "b") if model == "rppd" else ("p", "n")
                devices.append(Device("/".join(path_here), KIT_PASSIVE[model], dict(zip(roles, nets)), values, prefix))
            else:
                raise ValueError(f"unknown model {model} for {words[0]}")

    ports = library[top]["ports"]
    walk(top, {port: port for port in ports}, ())
    return ports, devices
