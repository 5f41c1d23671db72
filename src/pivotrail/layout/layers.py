"""GDS layers that pivot-rail draws, by the kit's layer names."""

import ast
import importlib.util
from pathlib import Path

# our own copy, used when ihp-gdsfactory is not installed
FALLBACK = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# our names against the attribute names of ihp-gdsfactory's LayerMapIHP
KIT_NAMES = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "Metal1": "Metal1drawing",
    "Metal1.pin": "Metal1pin",
    "Metal1.text": "Metal1text",
    "Via1": "Via1drawing",
    "Metal2": "Metal2drawing",
    "Metal2.pin": "Metal2pin",
    "Metal2.text": "Metal2text",
    "pSD": "pSDdrawing",
    "NWell": "NWelldrawing",
    "prBoundary": "prBoundaryboundary",
}


def kit_map_file():
    """ihp-gdsfactory's tech.py, or None when the package is not installed."""
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        return None
    path = Path(list(spec.submodule_search_locations)[0]) / "tech.py"
    return path if path.exists() else None


def read_kit_map(path):
    """The (layer, datatype) pairs of class LayerMapIHP, read without importing the package.

    Importing ihp-gdsfactory takes about 25 s, because it builds every PCell library on import,
    so its layer map is parsed from the source instead.
    """
    tree = ast.parse(Path(path).read_text())
    for node in tree.body:
        if isinstance(node, ast.ClassDef) and node.name == "LayerMapIHP":
            found = {}
            for item in node.body:
                if isinstance(item, ast.AnnAssign) and isinstance(item.target, ast.Name) and item.value is not None:
                    value = ast.literal_eval(item.value)
                    if isinstance(value, tuple) and len(value) == 2:
                        found[item.target.id] = value
            return found
    raise ValueError(f"{path} has no class LayerMapIHP")


def kit_layers():
    """Our layers as ihp-gdsfactory numbers them; raises KeyError for a name it lacks."""
    path = kit_map_file()
    if path is None:
        raise FileNotFoundError("ihp-gdsfactory is not installed")
    found = read_kit_map(path)
    return {ours: tuple(found[theirs]) for ours, theirs in KIT_NAMES.items()}


def layers():
    """The layer map in use: the kit package's when installed, else our fallback."""
    try:
        return kit_layers()
    except FileNotFoundError:
        return dict(FALLBACK)


LAYERS = layers()
