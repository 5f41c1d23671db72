"""Rail positions of the double-height cells and rail wire lengths in a routed block's DEF."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

STATEMENT = re.compile(r"(?s)-\s+(\S+)\s+(\S+)(.*?);")
PLACED = re.compile(r"\+\s*(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\w+)")
FOLLOWPIN = re.compile(r"(?:ROUTED|NEW)\s+Metal1\s+(\d+)\s*\+\s*SHAPE\s+FOLLOWPIN\s*"
                       r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(\*|-?\d+)\s*\)")
POINT = re.compile(r"\(\s*(\*|-?\d+)\s+(\*|-?\d+)(?:\s+-?\d+)?\s*\)")


class PlacementError(Exception):
    """A DEF or LEF that cannot be judged."""


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    x: int
    y: int
    orient: str


def section(text, name, path):
    found = re.search(rf"(?ms)^{name}\s+\d+\s*;(.*?)^END {name}", text)
    if not found:
        raise PlacementError(f"{path} has no {name} section")
    return found[1]


def read_def(path):
    """(database units per um, instances, {net: [(y, x0, x1)] of Metal1 followpins}, {net: routed length})."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"DEF {path} not found")
    text = path.read_text(errors="replace")
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    if not units:
        raise PlacementError(f"{path} gives no UNITS DISTANCE MICRONS")

    instances = []
    for name, master, rest in STATEMENT.findall(section(text, "COMPONENTS", path)):
        placed = PLACED.search(rest)
        if not placed:
            raise PlacementError(f"{path}: component {name} is not placed")
        instances.append(Instance(name, master, int(placed[1]), int(placed[2]), placed[3]))

    rails = {}
    for net, _, rest in STATEMENT.findall(section(text, "SPECIALNETS", path)):
        for width, x0, y0, x1, y1 in FOLLOWPIN.findall(rest):
            if y1 not in ("*", y0):
                raise PlacementError(f"{path}: followpin of {net} at y = {y0} is not horizontal")
            rails.setdefault(net, []).append((int(y0), min(int(x0), int(x1)), max(int(x0), int(x1))))

    lengths = {}
    for net, _, rest in STATEMENT.findall(section(text, "NETS", path)):
        total = 0
        for wire in re.split(r"\b(?:ROUTED|NEW)\b", rest)[1:]:
            previous = None
            for x, y in POINT.findall(wire.split("RECT")[0]):
                if previous is not None:
                    x = previous[0] if x == "*" else int(x)
                    y = previous[1] if y == "*" else int(y)
                    total += abs(x - previous[0]) + abs(y - previous[1])
                elif "*" in (x, y):
                    raise PlacementError(f"{path}: net {net} starts a wire at ({x} {y})")
                previous = (int(x), int(y))
        lengths[net] = total
    return int(units[1]), instances, rails, lengths


def read_sizes(lefs):
    """{macro: (width, height) in um} from LEF files."""
    sizes = {}
    for lef in lefs:
        lef = Path(lef)
        if not lef.is_file():
            raise PlacementError(f"LEF {lef} not found")
        for name, body in re.findall(r"(?ms)^MACRO\s+(\S+)(.*?)^END\s+\1", lef.read_text()):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
            if not size:
                raise PlacementError(f"{lef}: MACRO {name} has no SIZE")
            sizes[name] = (float(size[1]), float(size[2]))
    if not sizes:
        raise PlacementError("no MACRO in the LEF files given")
    return sizes


def rail_at(rails, y, x0, x1):
    """The net whose Metal1 followpin runs at y under the whole span x0 to x1, or None."""
    nets = [net for net, shapes in rails.items()
            if any(at == y and low <= x0 and x1 <= high for at, low, high in shapes)]
    if len(nets) > 1:
        raise PlacementError(f"followpins of {' and '.join(nets)} both run at y = {y}")
    return nets[0] if nets else None


def judge(units, instances, rails, sizes):
    """Rows (instance, master, x, y, orient, rails found, ok) for every double-height instance."""
    if "VDD" not in rails or "VSS" not in rails:
        raise PlacementError("the DEF has no Metal1 followpins of both VDD and VSS")
    rows = []
    for instance in instances:
        if instance.master not in sizes:
            continue
        width, height = (round(value * units) for value in sizes[instance.master])
        x0, x1 = instance.x, instance.x + width
        found = [rail_at(rails, instance.y + height * k // 2, x0, x1) for k in range(3)]
        rows.append((instance, found, found == ["VSS", "VDD", "VSS"]))
    if not rows:
        raise PlacementError("no instance of the double-height cells is placed in the DEF")
    return rows


def report(units, rows, lengths, pairs):
    lines = ["| instance | cell | x (um) | y (um) | orientation | rails at bottom, middle, top | on VSS-VDD-VSS |",
             "|---|---|---:|---:|---|---|---|"]
    for instance, found, ok in rows:
        lines.append(f"| {instance.name} | {instance.master} | {instance.x / units:g} | {instance.y / units:g} | "
                     f"{instance.orient} | {', '.join(net or 'none' for net in found)} | {'yes' if ok else 'no'} |")
    if pairs:
        lines += ["", "| rail pair | true rail (um) | false rail (um) | false over true |", "|---|---:|---:|---:|"]
        for true, false in pairs:
            if true not in lengths or false not in lengths:
                raise PlacementError(f"the DEF routes no net {true if true not in lengths else false}")
            ratio = f"{lengths[false] / lengths[true]:.2f}" if lengths[true] else "no true wire"
            lines.append(f"| {true}, {false} | {lengths[true] / units:.2f} | {lengths[false] / units:.2f} | {ratio} |")
    return "\n".join(lines)


def main(argv=None, prog="python -m pivotrail.layout.placement"):
    parser = argparse.ArgumentParser(prog=prog, description="Check that every double-height cell of a routed "
                                     "block sits on VSS, VDD and VSS Metal1 followpins, and print the routed "
                                     "lengths of dual-rail pairs.")
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files of the double-height cells")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("TRUE", "FALSE"),
                        help="a dual-rail net pair whose routed lengths are compared")
    args = parser.parse_args(argv)
    try:
        units, instances, rails, lengths = read_def(args.def_file)
        rows = judge(units, instances, rails, read_sizes(args.lef))
        print(report(units, rows, lengths, args.pair))
    except PlacementError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    misplaced = sum(not ok for _, _, ok in rows)
    print()
    print(f"misplaced = {misplaced}")
    return 1 if misplaced else 0


if __name__ == "__main__":
    sys.exit(main())
