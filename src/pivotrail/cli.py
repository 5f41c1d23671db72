"""The `pivotrail` command."""

import argparse
import sys
import time
from pathlib import Path

from .layout import generator, template

ROOT = generator.ROOT
BUILD = ROOT / "build"

HANDED_ON = ("access", "placement", "protocol", "energy-deck", "characterise", "specify", "compare", "steps")


def cell_names():
    return sorted(path.parent.name for path in generator.CELLS.glob("*/layout.py"))


def build(names, kit, cells=generator.CELLS, out=BUILD, rewrite=False):
    from .layout import gds, lef

    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{template.SITE}.lef").write_text(template.site_lef())
    for name in names:
        start = time.time()
        layout = generator.build(name, kit, cells, rewrite)
        path = gds.write(layout, out / "gds" / f"{name}.gds")
        lef.write(path, name, cells / name / f"{name}.v", out / "lef" / f"{name}.lef")
        how = "routes reused" if layout.reused else "routed afresh"
        print(f"{name}: {layout.width / 1000:g} x {layout.height / 1000:g} um, "
              f"{len(layout.shapes)} shapes, {how}, {time.time() - start:.1f} s")


def draw_template(sites, png):
    from .layout import gds, picture
    from .layout.geometry import Layout

    layout = Layout("pvr_template", sites * template.SITE_WIDTH, template.HEIGHT)
    template.draw(layout)
    path = gds.write(layout, BUILD / "gds" / "pvr_template.gds")
    picture.render(path, "pvr_template", png)
    print(f"wrote {path.relative_to(ROOT)} and {Path(png).relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pivotrail")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="GDS and LEF of the cells")
    making.add_argument("cells", nargs="*", help="default: every cell with a layout generator")
    making.add_argument("--kit", default="ihp-sg13g2")
    routing = commands.add_parser("route", help="route cells afresh and rewrite their routes.json")
    routing.add_argument("cells", nargs="*", help="default: every cell with a layout generator")
    routing.add_argument("--kit", default="ihp-sg13g2")
    empty = commands.add_parser("template", help="GDS and PNG of an empty template cell")
    empty.add_argument("--sites", type=int, default=4)
    empty.add_argument("--png", default="doc/template.png")
    counting = commands.add_parser("access", help="count pin access points in GDS files")
    counting.add_argument("rest", nargs=argparse.REMAINDER)
    placing = commands.add_parser("placement", help="rails under the double-height cells of a routed DEF")
    placing.add_argument("rest", nargs=argparse.REMAINDER)
    protocol = commands.add_parser("protocol", help="run the protocol bench on a netlist")
    protocol.add_argument("rest", nargs=argparse.REMAINDER)
    energy = commands.add_parser("energy-deck", help="write the energy bench of a cell for signoff")
    energy.add_argument("rest", nargs=argparse.REMAINDER)
    characterising = commands.add_parser("characterise", help="Liberty of the characterised cells at tt and ss from ngspice")
    characterising.add_argument("rest", nargs=argparse.REMAINDER)
    specifying = commands.add_parser("specify", help="Verilog views with specify delays from the tt Liberty")
    specifying.add_argument("rest", nargs=argparse.REMAINDER)
    comparing = commands.add_parser("compare", help="doc/comparison.rst from the energy values of the sign-off runs")
    comparing.add_argument("rest", nargs=argparse.REMAINDER)
    stepping = commands.add_parser("steps", help="energy benches of the gates at several step lengths")
    stepping.add_argument("rest", nargs=argparse.REMAINDER)
    walking = commands.add_parser("vectors", help="the sign-off [[cell]] entries that walk each cell's protocol")
    walking.add_argument("cells", nargs="*", help="default: every characterised cell")

    # Hand these commands their arguments before argparse sees them. Its REMAINDER refuses a first
    # word that starts with a dash, as in `characterise --workers 4`.
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in HANDED_ON:
        arguments = parser.parse_args(argv[:1])
        arguments.rest = argv[1:]
    else:
        arguments = parser.parse_args(argv)

    if arguments.command == "build":
        build(arguments.cells or cell_names(), arguments.kit)
    elif arguments.command == "route":
        build(arguments.cells or cell_names(), arguments.kit, rewrite=True)
    elif arguments.command == "template":
        draw_template(arguments.sites, ROOT / arguments.png)
    elif arguments.command == "access":
        from .layout import access
        return access.main(arguments.rest, prog="pivotrail access")
    elif arguments.command == "placement":
        from .layout import placement
        return placement.main(arguments.rest, prog="pivotrail placement")
    elif arguments.command == "protocol":
        from .simulation import protocol as bench
        return bench.main(arguments.rest, prog="pivotrail protocol")
    elif arguments.command == "energy-deck":
        from .simulation import energy
        return energy.deck_main(arguments.rest, prog="pivotrail energy-deck")
    elif arguments.command == "characterise":
        from .simulation import libraries
        return libraries.main(arguments.rest, prog="pivotrail characterise")
    elif arguments.command == "specify":
        from .views import verilog
        return verilog.main(arguments.rest, prog="pivotrail specify")
    elif arguments.command == "compare":
        from .views import compare
        return compare.main(arguments.rest, prog="pivotrail compare")
    elif arguments.command == "steps":
        from .simulation import steps
        return steps.main(arguments.rest, prog="pivotrail steps")
    elif arguments.command == "vectors":
        from .simulation import characterise
        unknown = [name for name in arguments.cells if name not in characterise.GATES]
        if unknown:
            parser.error(f"no protocol is known for {', '.join(unknown)}")
        print("\n\n".join(characterise.vectors_toml(characterise.GATES[name], f"build/verilog/{name}.v")
                          for name in arguments.cells or characterise.GATES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
