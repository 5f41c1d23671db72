"""Hand-written cell schematics: the only source of topology and device sizes."""

import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
LENGTH = 130
WIDTH_GRID = 10
MIN_WIDTH = 150
KITS = ("ihp-sg13g2",)

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: int  # total, nm
    length: int
    fingers: int

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def finger_width(self):
        return self.width // self.fingers

    def sides(self):
        return {self.drain, self.source}


@dataclass
class Schematic:
    name: str
    ports: list
    devices: dict
    path: Path

    def device(self, name):
        if name not in self.devices:
            raise SchematicError(f"{self.name}: no device {name} in {self.path.name}")
        return self.devices[name]


def check_kit(kit):
    if kit not in KITS:
        raise SchematicError(f"kit {kit!r} is not supported; pivot-rail draws for {', '.join(KITS)} only")


def metres(text, device):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([munp]?)", text.lower())
    if not match:
        raise SchematicError(f"{device}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def nanometres(text, device):
    value = metres(text, device) * 1e9
    if abs(value - round(value)) > 1e-6:
        raise SchematicError(f"{device}: {text} is not a whole number of nanometres")
    return int(round(value))


def lines(text):
    """Logical lines with comments removed and '+' continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(path, kit="ihp-sg13g2"):
    """The single subcircuit of a schematic file, with every device checked against the rules we draw to."""
    check_kit(kit)
    path = Path(path)
    if not path.exists():
        raise SchematicError(f"no schematic at {path}")
    name, ports, devices = None, None, {}
    for line in lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise SchematicError(f"{path.name}: more than one .subckt")
            name, ports = words[1], words[2:]
        elif head.startswith(".ends"):
            continue
        elif head.startswith("x"):
            if name is None:
                raise SchematicError(f"{path.name}: device {words[0]} outside a .subckt")
            device = parse_device(words)
            if device.name in devices:
                raise SchematicError(f"{path.name}: device {device.name} appears twice")
            devices[device.name] = device
        elif head.startswith("."):
            continue
        else:
            raise SchematicError(f"{path.name}: unexpected line {line!r}")
    if name is None:
        raise SchematicError(f"{path.name}: no .subckt")
    if not devices:
        raise SchematicError(f"{path.name}: {name} has no devices")
    return Schematic(name, ports, devices, path)


def parse_device(words):
    label = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) != 5:
        raise SchematicError(f"{label}: expected drain gate source bulk model, found {' '.join(positional)}")
    drain, gate, source, bulk, model = positional
    if model not in MODELS:
        raise SchematicError(f"{label}: model {model!r} is not one of {', '.join(MODELS)}")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{label}: no {key}")
    width = nanometres(params["w"], label)
    length = nanometres(params["l"], label)
    fingers = int(params.get("ng", "1"))
    if fingers < 1:
        raise SchematicError(f"{label}: ng must be at least 1")
    if length != LENGTH:
        raise SchematicError(f"{label}: l = {length} nm, but every device is drawn at {LENGTH} nm")
    if width % fingers or (width // fingers) % WIDTH_GRID:
        raise SchematicError(f"{label}: finger width {width / fingers:g} nm is off the {WIDTH_GRID} nm grid")
    if width // fingers < MIN_WIDTH:
        raise SchematicError(f"{label}: finger width {width // fingers} nm is below {MIN_WIDTH} nm")
    if "m" in params and params["m"] != "1":
        raise SchematicError(f"{label}: m must be 1; give fingers with ng")
    return Device(label[1:] if label[0] in "xX" else label, drain, gate, source, bulk, model, width, length, fingers)
