"""The energy of every input transition of a finished energy bench, as a table of the value
before by the value after."""

import argparse
import sys
from pathlib import Path

from . import energy
from .protocol import ProtocolError


def code(value, names):
    """The value's number, with the first input as the most significant bit."""
    return sum(value[name] << (len(names) - 1 - index) for index, name in enumerate(names))


def matrix(values, energies, names):
    """{(before, after): energy} of each measured cycle. values holds the warm-up value first, so
    cycle k moves from values[k - 1] to values[k]. Every ordered pair must occur exactly once."""
    if len(values) != len(energies) + 1:
        raise energy.EnergyError(f"{len(energies)} energies for a sequence of {len(values) - 1} cycles")
    found = {}
    for before, after, value in zip(values, values[1:], energies):
        key = (code(before, names), code(after, names))
        if key in found:
            raise energy.EnergyError(f"the transition {key[0]} to {key[1]} occurs twice")
        found[key] = value
    size = 2 ** len(names)
    missing = [(one, other) for one in range(size) for other in range(size) if (one, other) not in found]
    if missing:
        raise energy.EnergyError(f"the transition {missing[0][0]} to {missing[0][1]} never occurs")
    return found


def report(result, names, title):
    """Markdown: the table of the equal copy's energies (fJ) and its figures."""
    equal = result.copies[0]
    table = matrix(result.bench.values, equal.energies, names)
    size = 2 ** len(names)
    label = "".join(names)
    width = len(names)
    lines = [f"Energy per cycle of {title} (fJ), equal loads, {label} before (rows) and after (columns):", "",
             "| before \\ after | " + " | ".join(f"{after:0{width}b}" for after in range(size)) + " |",
             "|---|" + "---:|" * size]
    for before in range(size):
        row = [f"{table[before, after] * 1e15:.3f}" for after in range(size)]
        lines.append(f"| {before:0{width}b} | " + " | ".join(row) + " |")
    figures = result.figures()
    lines += ["", "| figure | value |", "|---|---:|"]
    lines += [f"| {name} | {figures[name]:.4g} |" for name in figures]
    return "\n".join(lines) + "\n"


def main(argv=None, prog="python -m pivotrail.simulation.transitions"):
    parser = argparse.ArgumentParser(prog=prog, description="Print the transition table of a "
                                     "finished energy bench run (run.sp, run.log and energy.dat).")
    parser.add_argument("run_dir")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="the cell")
    args = parser.parse_args(argv)
    try:
        result = energy.analyse(Path(args.run_dir), args.vdd, "run.sp", "run.log")
        if not result.bench.subckt:
            raise energy.EnergyError("the capacitor bench has no input transitions")
        text = report(result, result.bench.inputs, args.title)
    except ProtocolError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
